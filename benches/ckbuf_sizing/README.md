# adslice_ckbuf_4 sizing bench

## 1. Scope

This bench sized the two inverter stages of the first adslice_ckbuf_4 (X = A) so that the rise and fall delays from A to X agree at tt_025C_1v80 and ss_100C_1v60. It simulates the schematic only, with no layout parasitics, at the middle point of the kit's Liberty tables for sky130_fd_sc_hd__clkbuf_4. That design was balanced at the middle load only, and sections 2 to 9 describe it. The cell drawn today was sized with the load sweep of section 10.

## 2. Conditions

The input is a straight ramp whose 20% to 80% time equals the table transition of 0.1224745 ns, which makes the full ramp 0.2041 ns. X drives 0.0160823 pF. Delays run from A at 50% to X at 50%, and the mismatch is 100 |rise − fall| / ((rise + fall) / 2). The models come from the combined sky130.lib.spice of the kit. Each device carries drain and source areas for 0.29 um contacted strips, shared between neighbouring fingers in stage 2, because the models give no junction capacitance without them.

The two corners are set as in the following table.

| Corner | Model section | Supply | Temperature |
| --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

## 3. Chosen sizes

The chosen design keeps the kit's first stage and narrows both devices of the second stage. All gates are 0.15 um long.

| Stage | Device | Model | Fingers | Width per finger |
| --- | --- | --- | --- | --- |
| 1 | pull-up | sky130_fd_pr__pfet_01v8_hvt | 1 | 1.00 um |
| 1 | pull-down | sky130_fd_pr__nfet_01v8 | 1 | 0.42 um |
| 2 | pull-up | sky130_fd_pr__pfet_01v8_hvt | 4 | 0.70 um |
| 2 | pull-down | sky130_fd_pr__special_nfet_01v8 | 4 | 0.39 um |

## 4. Results

The figures in sections 2 to 7 are those of results.md in this folder, which the run of section 8 writes. The layout figures of section 9 are not held there.

The chosen design gives the delays below, with the kit's sizes run in the same decks for comparison. A negative mismatch means that X falls later than it rises.

| Design | Corner | Rise | Fall | Mismatch |
| --- | --- | --- | --- | --- |
| chosen | tt_025C_1v80 | 153.4 ps | 156.6 ps | −2.06% |
| chosen | ss_100C_1v60 | 222.9 ps | 223.4 ps | −0.21% |
| kit sizes | tt_025C_1v80 | 150.2 ps | 177.3 ps | −16.58% |
| kit sizes | ss_100C_1v60 | 219.9 ps | 243.6 ps | −10.24% |

The stage delays of the chosen design split as in the next table. X rises through the stage 1 fall and the stage 2 rise, and X falls through the stage 1 rise and the stage 2 fall. Output transitions are 20% to 80% times.

| Corner | Stage 1 fall | Stage 2 rise | Stage 1 rise | Stage 2 fall | X rise transition | X fall transition |
| --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 72.9 ps | 80.4 ps | 106.2 ps | 50.4 ps | 71.8 ps | 39.4 ps |
| ss_100C_1v60 | 103.8 ps | 119.1 ps | 126.7 ps | 96.6 ps | 103.2 ps | 67.7 ps |

The input capacitance of A, taken from the charge the source delivers over each edge, is 1.71 fF at tt_025C_1v80 and 1.67 fF at ss_100C_1v60. The gate area is 0.213 um². Both equal the kit's sizes, since stage 1 is unchanged.

## 5. Runners-up

The check decks also hold the designs in the following table. The first two are the next best within the stage 2 window of section 6. The third has the widest stage 2 pull-up outside that window that stays under 1% at both corners.

| wn1 | wp1 | wn2 | wp2 | tt rise / fall | tt mismatch | ss rise / fall | ss mismatch | tt X rise transition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 1.00 | 0.40 | 0.70 | 154.0 / 157.6 ps | −2.33% | 224.0 / 223.7 ps | +0.14% | 71.9 ps |
| 0.42 | 1.00 | 0.38 | 0.70 | 152.7 / 156.7 ps | −2.55% | 221.8 / 224.2 ps | −1.09% | 71.7 ps |
| 0.42 | 1.00 | 0.37 | 0.66 | 153.7 / 154.7 ps | −0.60% | 223.6 / 221.9 ps | +0.74% | 75.1 ps |

## 6. Selection

With plain nfet_01v8 pull-downs in stage 2 the coarse grid reaches no better than about 4% at the worse corner. The stage 1 pull-up is capped at 1.00 um by the template and dominates the fall path, and the hvt pfet slows less than the nfets from tt to ss, so a design balanced at tt falls early at ss. The special_nfet_01v8 pull-down is stronger than nfet_01v8 at tt and weaker at ss. At Vgs = Vds = VDD the drive decks of the bench gave 198 uA for a 0.40 um special_nfet_01v8 against 185 uA for a 0.42 um nfet_01v8 at tt, and 94 uA against 100 uA at ss. In stage 2 it slows the fall path at ss only and cancels most of the shift between corners.

Balance improves further as the stage 2 pull-up narrows, at the cost of output drive. The ranking therefore keeps stage 2 near the kit's drive 4, with a pull-up of at least 0.70 um per finger and a pull-down of at most 0.48 um. Within that window it takes the smallest worst-corner mismatch, and designs within 0.5 points of the best are decided by the smaller input capacitance. No design with a smaller stage 1 stays under 4% in the window, so the chosen input capacitance equals the kit's.

Outside the window, the lowest input capacitance under 1% in the fine grid is 1.60 fF, at wn1 0.42, wp1 0.90, wn2 0.37 and wp2 0.60. It gives −0.52% at tt_025C_1v80 and +0.87% at ss_100C_1v60, with an X rise transition 46% longer than that of the kit's sizes.

## 7. Cautions

The stage 1 pull-down sits on the boundary between the two nfet models. At 0.415 um it becomes a special_nfet_01v8, and the tt mismatch in the edge decks with wn2 at 0.40 um moved from −2.3% to −5.4%. The layout must draw it at 0.42 um.

The chosen stage 2 pull-down of 0.39 um is the edge between the two special_nfet_01v8 bins. Runs at 0.389 um and 0.391 um gave −2.11% and −2.02% at tt, so the edge is smooth here. The 0.40 um runner-up avoids it at a cost of 0.27 points.

Schematic figures do not carry over to the kit's Liberty. For the kit's own sizes the Liberty gives 176.2 ps rise and 190.0 ps fall at tt_025C_1v80 and 365.5 ps and 371.2 ps at ss_100C_1v60, well off the bench values in section 4. Both pairs are the middle of their corner's tables. The ss_100C_1v60 tables have a grid of their own, so that pair lies at 0.2236 ns and 0.0236 pF rather than at the bench's point. The extracted layout of adslice_ckbuf_4 needs the same two corners run again.

## 8. Rerun

The full sweep runs from the repository root with `python3 benches/ckbuf_sizing/sweep.py`. It took 11.6 minutes with three ngspice processes of one thread each in the run that wrote results.md, and `--skip-coarse` leaves out the coarse grid and its figure in results.md. Decks, logs and CSV tables go to build/runs/ckbuf_sizing/, with the check decks, which hold the chosen design, the runners-up and the kit's sizes, in its check/ folder. The decks of the model edges and the drive currents go to its edges/ and drive/ folders. Each runs alone with `ngspice -b`, and the figures above come from them and from the kit's Liberty.

The run ends by writing results.md, a generated file that is committed with the bench. The Liberty reader and the results file have short tests, run with `python3 -m unittest discover -s benches/ckbuf_sizing`.

## 9. Layout

The first layout of adslice_ckbuf_4 drew the design of sections 3 to 7, balanced at the middle load. Its extracted netlist gave a mismatch of 2.28% at tt_025C_1v80 and 1.06% at ss_100C_1v60 in the clock_balance bench of `signoff run signoff/adslice.toml`, against 2.06% and 0.21% for the schematic here. Sign-off runs ngspice with `set ngbehavior=hsa`, while this bench runs it in its default mode, which moved the ss fall delay of the extracted cell by 0.5 ps. An earlier layout with wn1 0.55, wp1 1.00, wn2 0.625 and wp2 0.65 um gave 2.83% and 2.92% after extraction, with a larger input capacitance, and was replaced. None of these layout figures is held in results.md. The first two come from `signoff run signoff/adslice.toml`, which the run of section 8 does not include, and the earlier layout has since been replaced.

## 10. Balance over every load

`sweep_loads.py` sizes the cell so that rise and fall delay agree at every load of the tables (0.5 to 517 fF) at the middle input transition, at both corners. Each design runs as seven copies, one for each load, in decks of 84 copies with one ngspice thread each and at most two processes. Every run folder has a `.spiceinit` that sets `ngbehavior=hsa`, and a deck whose log is complete is not run again. The copies carry the wiring capacitance of the drawn cell from its extraction, because without it the light loads read about four points low. `results_loads.md` holds the figures of the last run, and a run from empty folders takes about 15 minutes on two cores.

The earlier design is balanced at the middle load only. Its output pull-up is weak, and on this bench its mismatch at 517 fF is 61.5% at tt. The new output stage has pull-up fingers with no pull-down beneath them, so that the pull-up can be about twice as strong as the pull-down for the same number of sites.

The balance must also hold at both corners. The nfets slow down more than the hvt pfets from tt to ss, and the gap narrows as the nfet widens and the pfet narrows. The script runs each device alone at Vgs = VDD and Vds = VDD / 2 and lists the ratio of its ss to tt current in the results. special_nfet_01v8 has the lowest ratio of all, so the special pull-downs of the earlier design are dropped. At light loads the input stage sets the delay, so its pull-up is made of five 0.42 um fingers and its pull-down is a 0.49 um nfet_01v8, at the cost of input capacitance. At heavy loads the output stage sets it, and the two 0.65 um pull-downs are matched by six pull-ups of about 0.7 um.

The coarse grid crosses five input stages with four output stages. The fine grid varies the input pull-down and the output pull-ups around the best design of each output finger count. The last steps were taken on the extracted layout with the clock_balance bench, which was run with the input pull-down at 0.46, 0.51 and 0.49 um and the output pull-ups at 0.73, 0.74 and 0.735 um. The script runs the drawn design beside its own grid. It gives the drawn design 2.69% at tt and 2.64% at ss against 2.68% and 2.61% from sign-off's bench on the extracted layout.

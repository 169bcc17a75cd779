# pulse_sizing

This bench sizes adslice_plsgen_1 and adslice_plat_1 in the column that the generator drives in the
accumulator: one plsgen_1, eight plat_1 on met2 P and PB lines and a kit
sky130_fd_sc_hd__fa_1 on every Q. It runs either on schematic netlists of both cells or, with
`--extracted`, on the netlists that `signoff extract` writes for the drawn cells. The check writes its
figures to `results.md` in this folder, a generated file that is committed with the bench, and to
`build/runs/pulse_sizing/chosen/figures.json`. The committed `results.md` comes from the extracted cells, and so do the figures of section 5.
Sections 2 and 6 quote schematic runs where they say so.

## 1. Circuit

The latch is a static pulsed latch with no clock inverter. Its input clocked inverter drives the
stored node X through MP1 (gate D) and MP2 (gate PB) from VPWR and through MN2 (gate P) and MN1
(gate D) to VGND, so X = !D while P is high and PB low. MP6 and MN6 drive XB from X. The keeper
MP3 (gate XB), MP4 (gate P), MN4 (gate PB) and MN3 (gate XB) holds X while the latch is closed.
MP7 and MN7 drive QB from XB, and MP5 and MN5 drive Q from QB, so Q = !X and the load on Q reaches
neither X nor XB. The data devices sit at the rails and the clocked devices at X.

The generator is a chain of five inverters from CLK with taps c1 to c5. P = NOR2(c1, c4) is high
from the fall of c1 to the rise of c4, and PB = NAND2(c2, c5) is low from the rise of c2 to the
fall of c5. On a falling CLK edge c1 rises before c4 falls and c2 falls before c5 rises, so no
pulse comes out. In each driver the series device of the opening tap sits next to the output. The
parallel device of the opening tap (the NOR nfet on c1 and the NAND pfet on c2) only holds the
output between pulses, so it is kept at the minimum and loads c1 and c2 less.

## 2. Sizes

Every gate is 0.15 um long. Pull-ups are sky130_fd_pr__pfet_01v8_hvt and pull-downs
sky130_fd_pr__nfet_01v8. The latch devices are the following.

| Device | Gate | Between | Width (um) | Reason |
|---|---|---|---|---|
| MP1 | D | VPWR and n1 | 1.00 | writing a 0 pulls X up through MP1 and MP2 in series, the slow edge of the latch |
| MP2 | PB | n1 and X | 1.00 | the same edge |
| MN2 | P | X and n3 | 0.42 | writing a 1 is already the faster edge at minimum width |
| MN1 | D | n3 and VGND | 0.42 | as MN2 |
| MP3 | XB | VPWR and n2 | 0.42 | keeper, minimum |
| MP4 | P | n2 and X | 0.42 | keeper, minimum, loads P |
| MN4 | PB | X and n4 | 0.42 | keeper, minimum, loads PB |
| MN3 | XB | n4 and VGND | 0.42 | keeper, minimum |
| MP6 | X | VPWR and XB | 0.60 | XB rises soon after X falls, so the keeper holds a written 1 when the pulse ends |
| MN6 | X | XB and VGND | 0.55 | XB falls soon after X rises, the slower write, so the keeper holds the new value |
| MP7 | XB | VPWR and QB | 0.64 | drives the output inverter and keeps the load on Q off X and XB |
| MN7 | XB | QB and VGND | 0.42 | minimum |
| MP5 | QB | VPWR and Q | 1.00 | drive 1, as the kit's dlxtp_1, into the fa_1 A input |
| MN5 | QB | Q and VGND | 0.65 | as MP5 |

Both input pull-ups are 1.00 um, because X rising through the two in series is the slower write
and sets the narrowest writing pulse. The latch is 11 sites wide.

The chain stages are the following. A stage with more than one device on a side has them in
series with a common gate.

| Stage | Output | pfet (um) | nfet (um) | Reason |
|---|---|---|---|---|
| 1 | c1 | 0.42 | 0.84 | a fast fall of c1 opens P through the 3.50 um NOR pfet |
| 2 | c2 | 2.00 | 0.42 | a fast rise of c2 opens PB, and its delay offsets the slow NOR rise so that P and PB open together |
| 3 | c3 | 0.42 | 4 x 0.42 in series | the delay of the pulse, in the falling edge of c3 |
| 4 | c4 | 1.26 | 0.42 | the rise of c4 closes P |
| 5 | c5 | 0.42 | 1.00 | the fall of c5 closes PB |

The drivers are the following.

| Device | Gate | Width (um) | Reason |
|---|---|---|---|
| NOR pfets, two in series | c4, then c1 next to P | 3.50 | the rise of P into the column, the weakest edge, and the swing of P at ss with added load |
| NOR nfet, closing | c4 | 0.55 | the fall of P, set between the early close of 0.65 um and the late close of 0.42 um |
| NOR nfet, opening | c1 | 0.42 | holds P low between pulses |
| NAND nfets, two in series | c2 next to PB, then c5 | 1.50 | the fall of PB, matched to the rise of P |
| NAND pfet, closing | c5 | 3.00 | the rise of PB, whose load is 1.4 times that of P |
| NAND pfet, opening | c2 | 0.42 | holds PB high between pulses |

Five minimum inverters, the provisional chain, give no pulse at all on the column (P peaks at
0.63 V at tt), because the chain is shorter than the rise of the NOR. The hvt pfets in series
make that rise the slowest edge of the pair at every corner, and at ff at -40 C most of all. The
delay therefore sits in one stage of four nfets in series, so that only one node is slow, and the
taps that drive the NOR and NAND stay fast. The chain and the drivers were chosen from about sixty
variants run on lumped line loads with the bench's functions, and then checked on the column. Those
lumped runs are not in `results.md` and their scripts are not committed.

The schematic sizing had five delay nfets. The wiring inside the drawn generator (17 fF in all, with
3.2 fF on c2 and 3.1 fF on c4) widens the pulse, so the stack was shortened to four on the
extracted cells. Stacks of three and two were screened at ss with the column and the latch alone
on an earlier drawing of the latch, and three wrote the far latch with less margin and two not at
all. Those screening runs are not in `results.md`.

## 3. Column model

The P and PB lines are met2, 0.14 um wide, side by side at the 0.46 um track pitch (0.32 um apart)
and 8 x 2.72 um long. Each row is one RC segment with its ground capacitance and its coupling
capacitance to the other line at the far end, and one via1 and one mcon of resistance lead to the
latch pins. The values are read from the default extract style of the kit's Magic technology file
(`libs.tech/magic/sky130A.tech`) on every run, and a unit test checks them against a hand calculation from the same coefficients.

| Item | Technology file | Per row of 2.72 um |
|---|---|---|
| met2 sheet resistance | 125 mohm per square | 2.43 ohm |
| via1 (m2c) and mcon | 4.5 ohm and 9.3 ohm | 13.8 ohm at each latch |
| Area capacitance to substrate | 17.5 aF/um2 | 0.0067 fF |
| Fringe capacitance, both edges | 37.76 aF/um per edge | 0.2054 fF |
| Coupling at 0.32 um | 50 aF/um over (0.32 + 0.3) um | 0.2194 fF |

The coupling capacitor is placed between the lines, so it counts twice in the simulation, because
P and PB swing in opposite directions. The met1 rails under the lines are left out.

CLK comes from a kit sky130_fd_sc_hd__clkbuf_4 driven by a ramp of 0.1225 ns from 20% to 80%,
the middle of the kit's tables. Every fa_1 has B and CIN low and its A input on Q. Every device
gets the diffusion estimate of the other benches: a 0.29 um contacted strip on each terminal, and
half of the 0.21 um poly spacing where two series gates share a node.

## 4. Measurements

Every figure is a function in `measures.py` applied to waveforms that ngspice writes, with unit
tests on hand-made waveforms in `test_measures.py`. Thresholds are 50% of the supply unless stated.

| Figure | Definition |
|---|---|
| Pulse width | P rise to P fall, and PB fall to PB rise, at the pins of a latch |
| Skew | PB less P, at the start (PB fall less P rise) and at the end (PB rise less P fall), so a positive skew means PB is late |
| Peak and lowest | highest P and lowest PB between their 50% points |
| Write | Q within 10% of the supply of the written value 1.1 ns after the CLK edge, for a 1 and then a 0 |
| Edges | 10% to 90% of the pulse's own swing, leading and trailing |
| Narrowest writing pulse | bisection to 0.5 ps on the 50% width of a P and PB pair with the far latch's edges, aligned at their 50% points, applied to one latch with its fa_1; it must write both a 1 and a 0 |
| P to Q | from the earlier of P rising and PB falling to Q, for both Q edges |
| Hold | bisection to 1 ps on the time from the later of P falling and PB rising to the 50% point of a D edge after it, for a falling D after a 1 is written and a rising D after a 0 is written over a 1, with the D transition of the fastest fa_1 SUM edge; Q must keep the captured value and never pass mid-supply |
| Fastest fa_1 path | least delay from A, B or CIN to SUM or COUT, over every state of the other inputs and both edges, with each input driven by an open plat_1 and each output loading a plat_1 D pin |
| Loop room | fastest P to Q + fastest fa_1 path, less the wider of the two pulse widths, the larger skew and the larger hold, at every latch, with the least reported |
| Falling edge | highest P and lowest PB on every line node within 1 ns after a falling CLK edge, which must stay below 10% and above 90% of the supply |
| Energy | supply energy of the generator and the latches over eight cycles with D held, over eight bits, at tt |

At ss the far latch must write both values with a narrower width at least 1.3 times the narrowest
writing pulse, with P above 90% and PB below 10% of the supply. The loop room must be positive at
tt_025C_1v80, ss_100C_1v60 and ff at 1.95 V and -40 C (ff_n40C_1v95 below).

## 5. Results

The table gives the main figures of `results.md`, from the extracted cells. Each width, peak and
skew is the worse of the two pulses, the one that writes a 1 and the one that writes a 0. The
loop room takes the wider pulse, whose P width is given in its own row. Every requirement holds
except the energy goal.

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| P and PB width at the far latch (ps) | 302.7 and 264.0 | 525.7 and 410.6 | 194.2 and 194.9 |
| Wider pulse width, taken by the loop room (ps) | 336.9 | 565.4 | 224.4 |
| Narrowest writing pulse, latch alone (ps) | 162.0 | 261.5 | 122.9 |
| Narrower width over narrowest (1.3 needed at ss) | 1.63 | 1.57 | 1.58 |
| P peak and PB lowest (% of supply, 90 and 10 needed at ss) | 90.2 and 0.9 | 94.7 and 1.3 | 85.1 and 0.4 |
| Skew at start and end (ps) | 51.4 and -21.5 | 109.4 and -45.5 | 33.6 and 21.0 |
| Fastest P to Q (ps) | 296.6 | 495.5 | 206.1 |
| Fastest fa_1 path (ps) | 117.0, CIN rising to SUM | 204.8, CIN rising to COUT | 80.3, CIN rising to SUM |
| Hold (ps) | -114.1 | -182.8 | -73.5 |
| Loop room (ps) | 139.4 | 208.4 | 101.9 |
| Falling CLK edge, highest P and lowest PB (% of supply) | 0.4 and 99.2 | 0.5 and 99.4 | 0.4 and 99.1 |

The end skew is negative at tt and ss, so PB rises before P falls at the far latch. The latch's
hold_falling tables are characterised with PB the exact complement of P and do not cover the latch
on these edges, which the hold of this bench does (the pulse_hold_covered row of
`signoff/pending`).

At ss the far latch is written with margin and P above 90% of the supply with no added load and
with 2 fF added to each line at its far end, and not with 4 fF (`--fine`). The generator's
max_capacitance is therefore 15.2 fF on P and 25.5 fF on PB (latch pins with their own wiring and
the lines, coupling counted twice, plus the added load), and `MAX_CAPACITANCE_P` and
`MAX_CAPACITANCE_PB` in `src/cells/plsgen.rs` take them. The longest column at the row pitch is 8
rows, the column of the accumulator, and it is simulated as such.

The clock energy at tt is 37.22 fJ per bit from the supplies of the generator and the column with
D low, and 0.99 fJ more for the CLK pin, 38.22 fJ in all. The project takes the kit's dfxtp_1 as
about 41 fJ internal and 6.6 fJ of CLK pin C V^2 at tt, so the column takes 0.80 of it against a
goal of 0.35 (16.7 fJ). The hand sum of C V^2 gives 31.39 fJ per bit. Its gate capacitance per um
is taken from the extracted P pin, which includes the latch wiring on P, so on the extracted cells
the hand sum is a rough check only.

## 6. Findings

The energy goal is not met. The P and PB pins and lines alone come to 10.3 fJ per bit at tt, 62%
of the goal, and drivers strong enough to swing them through two hvt pfets in series take about as
much again. A NOR of 3.00 um pfets already gave the first column design (one delay nfet less)
26.7 fJ per bit, and with it P reached only 91.1% of the supply at ss and none of the added loads
tried passed, so the drivers were made stronger rather than weaker.

On schematic cells the loop room was set at ff at -40 C, where the hvt pfets are slow against the
nfets. There the NOR rise is the slowest edge, P is the narrower pulse and PB the wider one, while
at tt and ss P is the wider. The hold is negative at every corner, because a D edge shortly before
the close must still pull X through two devices in series, and the keeper restores X once the
pulse has closed. On the extracted cells ff at -40 C has the least room, 101.9 ps, and ss the
most.

The alternatives below were run on the column with `--design` on schematic cells, with MP1 at
1.00 um and, for the chosen design, five delay nfets. Their figures come from those runs, which are
not committed. They ran with the first hold search of section 7, so their loop
rooms, and the chosen design's beside them, are from that search.

| Figure | chosen | four_stack | minimum_close |
|---|---|---|---|
| Delay nfets in series, NOR pfets and NOR closing nfet (um) | 5, 3.50, 0.55 | 4, 3.00, 0.65 | 5, 3.50, 0.42 |
| Margin and P peak at ss | 1.69, 96.9% | 1.42, 91.1% | 1.56, 97.1% |
| Loop room tt / ss / ff, first hold search (ps) | 71.0 / 159.6 / 53.1 | 121.7 / 207.0 / 37.9 | 23.8 / 60.7 / 48.1 |
| Added loads passing at ss (fF) | 6, not 8 | none of 10, 20 and 40 | 3 and 6, not 10 |
| Energy per bit at tt with D low (fJ) | 28.15 | 26.68 | 28.05 |

The loop room uses the sum of the wider width and the larger skew, which counts the skew twice when
one pulse lies inside the other. `results.md` also gives the room from the open window itself, from
the earlier opening edge to the later closing edge.

Schematic figures leave out the wiring inside both cells, and the alternatives above ran on the
schematic latch before its output stage was added. The extracted figures of section 5 are the ones
that set the generator's max_capacitance.

## 7. Method and command

`python3 benches/pulse_sizing/pulse.py --extracted` runs the check of the chosen design at the
three corners on the extracted cells and writes `results.md`. The cells must first be built and
extracted with `cargo build --release --locked`, `target/release/adslice build --out build` and
`signoff extract signoff/adslice.toml adslice_plat_1 adslice_plsgen_1`. The bench stops if a
netlist is missing or has a line it cannot read, or if its total pfet or nfet width differs by
more than 1% from the bench's sizes, so that a stale extraction is never simulated. Without
`--extracted` the same check runs on schematic netlists. It adds loads of 6 and 8 fF at ss for the
largest load, and `--fine` tries 2, 4, 5, 6, 7, 8, 9 and 10 fF. `--design four_stack` and
`--design minimum_close` run the alternatives of section 6 into `build/runs/pulse_sizing/`, and
`--from-figures` rewrites `results.md` from the saved figures. The committed `results.md` comes
from `python3 benches/pulse_sizing/pulse.py --extracted --fine`, which took 5.6 minutes on 3
ngspice processes.

Each corner runs its ngspice processes one after another, so at most three run at once, each with
one thread. Every deck loads `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` once and
runs in pipe mode, so that a search sends its transients to the same process without loading the
models again. A value that alter sets must be plain SI, because ngspice reads 1f there as one
farad. Transients run with a largest step of 5 ps, and the energy runs with 10 ps. On the
four_stack design at ff, 10 ps moved the far latch's widths, skews and P to Q by under 0.5 ps
against a 2 ps step, in a trial that is not part of the bench. The hold search runs at 5 ps and its
check at 2 ps.

The hold search first ran both D edges in one transient of three pulses. A latch that lost its 1
after the second pulse then met the third without a write under way, so its boundary for a rising
D came out about 5 ps late, and the check at the finer step failed for half of the boundaries.
A fourth pulse now writes the 1 back before the 0 is written, so the two searches no longer share a
state.

The unit tests run with `python3 -m unittest discover -s benches/pulse_sizing`. Each kind of figure
is read a second way in the same run. Section 9 of `results.md` sets ngspice's own measures of the
widths, skews, peak, lowest, P to Q and fastest fa_1 path beside the bench's. The narrowest pair
is run again at a 1 ps step 3% either side of its boundary, and every hold boundary at a 2 ps step
5 ps either side. Section 7 sets the energy beside a hand sum of C V^2, and section 8 simulates the
longest column that the largest load allows as a column of that length. The highest P after a
falling CLK edge has no second reading.

# tspc_sizing

This bench sizes adslice_tspcq_1 at schematic level and simulates the kit's
sky130_fd_sc_hd__dfxtp_1 from its SPICE netlist in the same decks. Every figure below comes
from the runs named in sections 10 and 11. The check writes its figures to `results.md` in this
folder, a generated file that is committed with the bench, and to
`build/runs/tspc_sizing/check/figures.json`. Figures from the sweep are not held in
`results.md`, and each paragraph that quotes them says so.

## 1. Circuit

The flip-flop is the classic true single-phase-clock circuit with three clocked stages, an output
stage of its own and no clock inverter. Stage 1 drives X through P1 (gate D) and P2 (gate CLK) in
series from VPWR and through N1 (gate D) to VGND, so X follows D while CLK is low. Stage 2
precharges Y through P3 while CLK is low and discharges it through N2 (gate X) and N3 (gate CLK)
when CLK rises. Stage 3 pulls Z up through P4 (gate Y) and down through N4 (gate CLK) and N5 (gate
Y) in series. P8 and N7 drive ZB from Z, P9 and N9 drive QB from ZB, and P5 and N6 drive Q from
QB. The clocked device of each series stack sits where the classic circuit has it, P2 at X, N3 at
VGND and N4 at Z. The other order of stage 1, with P2 at VPWR, gave a fall 11 ps faster at tt and
20 ps faster at ss in the sweep. In that order n1 shares its charge with X when D falls during the
clock-high phase, so it was not taken, and its setup, hold and retention were not run. These
delays come from the sweep of `python3 benches/tspc_sizing/tspc.py`, and `results.md` does not
hold them.

Keepers were added because the plain circuit lost its state at ff with 1.5 ns clock edges.
While CLK falls slowly, P2 and P3 turn on well before N3 and N4 turn off. With Z high, Y
precharges while N4 and N5 both conduct, and Z is pulled down. With Z low and D switched low
during the high phase, X rises while N3 still conducts, Y falls and P4 pulls Z up. P6 (gate
ZB) holds Z high, and P7 (gate Z) holds Y high while Z is low. In the sweep's function run at
ff the chosen sizes without keepers made 8 capture errors, with P6 alone 4, with P7 alone 4 and
with both none. These counts also come from the sweep and are not in `results.md`.

P6 takes its gate from ZB, the output of the inverter P8 and N7 driven from Z. Z and ZB are
internal, and the load on Q reaches neither of them through the QB inverter, so a heavy load on Q
neither slows the capture nor lengthens the shortest clock pulse. P8 is twice the minimum, so P6
turns off early while Z falls. N8 (gate ZB) runs from Z to n3, in parallel with N4 and in series
with N5, and holds Z low while Y is high. A capture of 0 discharges Y and turns N5 off, so N8 does
not oppose P4. All three keepers use the template's 0.15 um gate length.

## 2. Sizes

The chosen devices are listed below. All gates are 0.15 um long, and the netlist is
`cells/adslice_tspcq_1.cdl`, which the run checks against these sizes.

| Device | Gate | Drain | Source | Width (um) | Model |
|---|---|---|---|---|---|
| P1 | D | n1 | VPWR | 0.42 | sky130_fd_pr__pfet_01v8_hvt |
| P2 | CLK | X | n1 | 0.42 | sky130_fd_pr__pfet_01v8_hvt |
| N1 | D | X | VGND | 0.42 | sky130_fd_pr__nfet_01v8 |
| P3 | CLK | Y | VPWR | 0.42 | sky130_fd_pr__pfet_01v8_hvt |
| N2 | X | Y | n2 | 0.42 | sky130_fd_pr__nfet_01v8 |
| N3 | CLK | n2 | VGND | 0.42 | sky130_fd_pr__nfet_01v8 |
| P4 | Y | Z | VPWR | 0.84 | sky130_fd_pr__pfet_01v8_hvt |
| N4 | CLK | Z | n3 | 0.42 | sky130_fd_pr__nfet_01v8 |
| N5 | Y | n3 | VGND | 0.42 | sky130_fd_pr__nfet_01v8 |
| P5 | QB | Q | VPWR | 0.84 | sky130_fd_pr__pfet_01v8_hvt |
| N6 | QB | Q | VGND | 0.65 | sky130_fd_pr__nfet_01v8 |
| P9 | ZB | QB | VPWR | 0.64 | sky130_fd_pr__pfet_01v8_hvt |
| N9 | ZB | QB | VGND | 0.42 | sky130_fd_pr__nfet_01v8 |
| P8 | Z | ZB | VPWR | 0.84 | sky130_fd_pr__pfet_01v8_hvt |
| N7 | Z | ZB | VGND | 0.65 | sky130_fd_pr__nfet_01v8 |
| P6 | ZB | Z | VPWR | 0.42 | sky130_fd_pr__pfet_01v8_hvt |
| N8 | ZB | Z | n3 | 0.42 | sky130_fd_pr__nfet_01v8 |
| P7 | Z | Y | VPWR | 0.42 | sky130_fd_pr__pfet_01v8_hvt |

The pull-ups use three widths and the pull-downs two. P4 and P5 at 0.84 um set the two output
edges, N6 at 0.65 um matches the kit's output pull-down, and P8 at 0.84 um turns P6 off early as
section 1 describes. N7 at 0.65 um gives the ZB inverter the ratio of the output inverter, because
with N7 at 0.42 um its higher trip point let ZB flip on the dip of Z during a 1.5 ns clock fall,
and a stored 0 was lost at tt. P9 at 0.64 um drives only the output inverter, and its delay
lengthens CLK to Q, which section 11 needs. Every other device is at the 0.42 um minimum, so the
gate width on CLK (P2, P3, N3 and N4) is 1.68 um. The kit's CLK pin drives 1.06 um, but its two
internal clock inverters switch further gates every cycle. With every pull-up at 0.42 um the sweep
gave a rise delay of 365 ps at tt and 614 ps at ss, 20% and 28% slower than the kit. These two
delays come from the sweep and are not in `results.md`.

## 3. Function and glitch

Each copy runs three cycles, where the first loads the opposite of the first value. D moves at
the middle of each high phase, so every falling edge sees the next value at X. Q is checked at
the end of each high and each low phase, and must lie within 10% of the supply from its rail.
The excursion is the largest distance of Q from its rail over a whole cycle in which D equals
the stored value, and over the falling edge and the low phase otherwise. The table gives the
chosen design with 16 fF on Q, for all four two-cycle sequences of D and clock edges of 0.01 ns
and 1.5 ns.

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|
| Capture errors | 0 | 0 | 0 |
| Worst excursion of Q, D equal to Q (% of supply) | 0.0 | 0.0 | 0.0 |
| Worst excursion of Q at the falling edge (% of supply) | 0.0 | 0.0 | 0.0 |
| Worst excursion of Q, D equal to Q, 0.5 fF on Q (% of supply) | 0.0 | 0.0 | 0.0 |
| Deepest dip of Z in the same cycles (% of supply) | 31.3 | 28.1 | 32.5 |

The worst case at every corner is D low with Q low at the 0.01 ns edge, where Y discharges
while N4 and N5 briefly pull Z down. Z falls by about a third of the supply, and the ZB and QB
inverters keep the dip off Q, which moves by less than 0.05% at both loads. The kit's flip-flop
moves Q by at most 0.1% in the same decks.

## 4. CLK to Q

The delays are taken at the middle of the kit's Liberty grid for dfxtp_1, a CLK transition of
0.1225 ns and a load of 9.0 fF, from 50% of CLK to 50% of Q. The kit's flip-flop is simulated
from its netlist with the same diffusion estimate, and its Liberty value at the middle of each
corner's tables is given for reference. That is the same point at tt_025C_1v80 only. The
ss_100C_1v60 tables put it at 0.2236 ns and 13.2 fF, and the ff_100C_1v95 tables at 0.1225 ns
and 10.8 fF.

| Figure (ps) | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|
| Rise, adslice_tspcq_1 | 324.3 | 507.4 | 261.9 |
| Rise, dfxtp_1 netlist | 304.0 | 479.0 | 222.1 |
| Rise, dfxtp_1 Liberty | 369.7 | 806.4 | 249.4 |
| Fall, adslice_tspcq_1 | 325.4 | 525.0 | 247.0 |
| Fall, dfxtp_1 netlist | 249.6 | 396.8 | 190.0 |
| Fall, dfxtp_1 Liberty | 345.5 | 719.4 | 244.6 |
| Rise transition 20-80%, adslice_tspcq_1 | 126 | 175 | 102 |
| Rise transition 20-80%, dfxtp_1 netlist | 107 | 148 | 94 |
| Fall transition 20-80%, adslice_tspcq_1 | 50 | 75 | 44 |
| Fall transition 20-80%, dfxtp_1 netlist | 51 | 75 | 45 |

Both edges are slower than the kit's netlist. The rise is slower by 7% at tt, 6% at ss and 18%
at ff, and the fall by 30% at tt, 32% at ss and 30% at ff. A falling Q passes the three stages
and then ZB, QB and Q, and at tt Y crosses mid-supply 85 ps after CLK and Z 190 ps after it. P7
fights N2 and N3 until Z rises. The QB inverter is the price of keeping the load off Z and of the
race margin of section 11. The rise transition is slower than the kit's, because P5 is 0.84 um
against the kit's 1.0 um.

## 5. Setup and hold

Setup and hold were searched at the middle of the kit's constraint grid, CLK and D transitions
of 0.5 ns, with offsets between the 50% points. Each of three rounds places 12 points across
the bracket and keeps the interval in which capture starts to hold, from -1.5 to 2.5 ns down to
about 3 ps. Each entry gives two boundaries. The first needs only correct capture, and the
second also needs CLK to Q within 10% of its value far from the boundary, the rule of the
second design review. Positive setup means D before the edge and positive hold D after it.

| Figure (ps) | tt, ours | tt, dfxtp_1 | ss, ours | ss, dfxtp_1 |
|---|---|---|---|---|
| Setup, D rising | -45 / -42 | 102 / 105 | -79 / -48 | 171 / 180 |
| Setup, D falling | 417 / 429 | 252 / 258 | 583 / 592 | 294 / 315 |
| Hold, D rising | 309 / 312 | -94 / -91 | 396 / 402 | -157 / -145 |
| Hold, D falling | -343 / -343 | -211 / -202 | -499 / -496 | -244 / -223 |

The kit's Liberty gives 84, 200, -60 and -141 ps at tt and 280, 586, -225 and -452 ps at ss in
the same order. These are the middle entries of each corner's constraint tables, and at ss those
lie at CLK and D transitions of 2.5 ns rather than 0.5 ns. The TSPC window is wide and sits
late. A falling D must charge X through P1 and P2 in series before the edge, and a rising D
after the edge turns N1 on, pulls X down and stops Y from discharging while P7 still holds it.
Hold for rising D is therefore close to CLK to Q, which section 9 takes up.

## 6. Clock energy

The energy is taken at tt with D held, over eight cycles of 10 ns after two warm-up cycles,
with CLK an ideal ramp of 0.1225 ns and 9.0 fF on Q. The internal figure is the energy drawn
from VPWR per cycle, less the quiet current. The CLK pin capacitance is the charge that the
source delivers on the rising edge and takes back on the falling edge, averaged, and C V² is
what a driver of the pin pays per cycle.

| Figure per cycle | ours, D low | ours, D high | dfxtp_1, D low | dfxtp_1, D high |
|---|---|---|---|---|
| Internal energy from VPWR (fJ) | 15.23 | 0.00 | 19.01 | 19.00 |
| CLK pin capacitance (fF) | 1.76 | 1.67 | 1.32 | 1.32 |
| CLK pin C V² (fJ) | 5.69 | 5.41 | 4.28 | 4.28 |
| Total (fJ) | 20.92 | 5.40 | 23.29 | 23.28 |

With D high no internal node of the TSPC switches, and the pin is the whole cost. With D low Y
precharges and discharges every cycle, and Z dips by a quarter at each rising edge. The quiet
current subtracted is below 0.03 fJ per cycle. It still holds the slow subthreshold charging of
n2 and n3, so it overstates leakage, which is not reported here.

## 7. Retention

Each copy captures a value from the opposite state with a 1.5 ns clock edge. CLK then either
stays high, or falls with a 1.5 ns edge and stays low. D either stays constant or switches to
the opposite value 50 ps after the hold time that the search found for that edge. At tt a
rising D then moves 627 ps after the 50% point of CLK and a falling D 311 ps before it. The
figure is the earliest time, from 5 ns after the last edge, at which Q, X, Y or Z passes
mid-supply, over both stored values and both kinds of D, within a 100 us window. A state counts
as lost when Q is already wrong at the start.

| Phase | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|
| CLK low, states lost | 0 | 0 | 0 |
| CLK low, earliest crossing | over 100 us | over 100 us | over 100 us |
| CLK high, states lost | 0 | 0 | 0 |
| CLK high, earliest crossing | over 100 us | over 100 us | 20.6 us |

The specification asks for 1 us in both phases. At tt and ss nothing crossed within the window,
at least 100 times the specification. In the clock-low phase nothing crossed at ff either,
because N8 holds a low Z through N5 while Y is precharged. In the clock-high phase at ff X
crosses first, at 20.6 us for a stored 1 with D switched, where X floats low behind P2 while Y
is held by P7, and Q in that copy stays for the whole window. That is 20.6 times the
specification. The first flip of Q in that phase comes at 25.6 us, for a stored 0 with D
switched, where Y floats low. With D constant nothing crossed at any corner.

## 8. Sweep and alternatives

The sweep ran 648 sizings with the keepers, P1 to P3 at 0.42 um and the other widths on a grid,
at tt and ss. For each width of N2 and N3, width of N4 and N5 and keeper length it took the
sizing whose worst delay was the smallest fraction of the kit's, and ran the function bench on
it at all three corners. All 18 passed with at most 1.5% excursion. In the sweep the chosen
design had the least clock load among the sizings with both keepers at 0.15 um that beat the
kit's netlist on both edges at both corners and keep to two pull-down widths. N4 and N5 at
0.36 um would save another 0.06 um on CLK, at the cost of a third pull-down width and the
special_nfet model. P5 takes the width of P4 rather than the 0.64 um of the best sizing at that
load, which leaves one width step on the pull-up side. The figures of this paragraph come from
the sweep of `python3 benches/tspc_sizing/tspc.py`, and `results.md` does not hold them.

The alternatives below were run through every bench with the chosen design.

| Figure | chosen | 1, N2 and N3 at 0.65 um | 2, keepers 0.30 um long | 3, as 1 with P1 at 0.84 um |
|---|---|---|---|---|
| Gate width on CLK (um) | 1.68 | 1.91 | 1.68 | 1.91 |
| CLK to Q rise and fall at tt (ps) | 324 / 325 | 324 / 288 | 315 / 304 | 324 / 291 |
| CLK to Q rise and fall at ss (ps) | 507 / 525 | 508 / 437 | 486 / 482 | 508 / 442 |
| Setup, D falling, tt and ss (ps) | 429 / 592 | 450 / 604 | 417 / 580 | 390 / 517 |
| Hold, D rising, tt and ss (ps) | 312 / 402 | 231 / 264 | 246 / 315 | 231 / 264 |
| Energy per cycle at tt, D low and high (fJ) | 20.9 / 5.4 | 22.5 / 6.3 | 20.9 / 5.4 | 22.6 / 6.3 |
| Retention states lost at ff, low and high | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Earliest retention crossing at ff, low and high (us) | over 100 / 20.6 | over 100 / 27.0 | over 100 / 17.7 | over 100 / 27.1 |

Alternative 1 spends 0.23 um more on CLK for a fall delay 38 ps shorter at tt and 88 ps at ss,
and a hold for rising D 81 ps and 138 ps shorter. Alternative 2 is the fastest at the same
clock load, but its first retention crossing at ff comes earliest, and its longer keepers need a
gate length that the stack generator does not draw. Alternative 3 adds a width step in the
stage 1 pull-up stack, which cuts setup for falling D by 60 ps at tt and 87 ps at ss against
alternative 1.

## 9. Problems seen

The slow clock fall is the hazard that decides the circuit. Without the keepers both stored
values were lost at ff with 1.5 ns edges, as section 1 describes. With them the capture before a
slow fall is still the tightest case. Every retention deck runs with reltol at 1e-4 and a 1 ns
step, because at the default tolerance whether some alternatives kept a stored 1 at ff with D
switched depended on the tolerance. A result that turns on the solver's tolerance marks a small
margin. At 1e-4 every design of section 8 keeps every state, and alternative 2, with its 0.30 um
keepers, has the earliest crossing.

The rising edge with D equal to Q leaves a dip of about a third of the supply on Z, from the
charge that N4 and N5 take while Y falls. Q does not follow it at 16 fF or at the grid's smallest
load of 0.5 fF, but Z is a weak node for a moment, and the ZB inverter must not flip on it, which
sets N7 (section 2).

Hold for rising D is 312 ps at tt and 402 ps at ss with 0.5 ns edges, while CLK to Q for a
rising Q is 324 ps and 507 ps at the middle of the grid. A path from one adslice_tspcq_1 to
another on the same clock has little hold margin at these edges, and section 11 gives the rule
at the edges of such a path.

## 10. Method and command

The figures come from two kinds of run of the generator. The sweep (sections 1, 2 and 8) and the
first check came from `python3 benches/tspc_sizing/tspc.py`, in 41 minutes on 3 ngspice
processes, and `results.md` does not hold the sweep's figures. The sweep ran on the circuit
before P8, N7, N8 and the QB inverter were added, with P6 gated by Q, and its figures are kept
from that run. The
check in sections 2 to 9 came from `python3 benches/tspc_sizing/tspc.py --skip-sweep`, whose
latest run took 29 minutes on 3 ngspice-45 processes and wrote `results.md`, from which the
figures of sections 2 to 9 are taken. It writes the decks of the check into this folder and
runs them from `build/runs/tspc_sizing/check`, where the logs and `figures.json` stay. The sweep
writes its decks, logs and `sweep.csv` under `build/runs/tspc_sizing/sweep`. The Liberty reader,
the retention summary, the results file, the race study's judging and parsing, and its model of
the present cell against `cells/adslice_tspcq_1.cdl` have short tests, run with
`python3 -m unittest discover -s benches/tspc_sizing`.

Every deck loads `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at the corner's
process section and runs ngspice 45 in batch with one thread and KLU. The models carry no
diffusion geometry, so each device gets a 0.29 um contacted strip per terminal, and a node
between two series gates gets the 0.21 um poly spacing of the stack generator, shared by both
devices. The kit's netlist gets the same estimate by the same rule, so both cells are compared
without layout parasitics, and the kit's netlist comes out faster than its Liberty.

## 11. Two in a row

Two copies with Q wired to D and no logic between them must not race. At the D edge that the
cell's own Q gives into one D pin and a 0.01 ns clock edge, the rising-D hold must be at least
100 ps shorter than the rising CLK to Q at 0.5 fF, at tt_025C_1v80, ss_100C_1v60 and ff at
1.95 V and -40 C (ff_n40C_1v95 below). Four copies in a row, each clocked 100 ps after its
sender, must pass a 64-bit pattern at the same corners.

The drawn cell meets both. Its datasheet gives margins of 152 ps at tt and 278 ps at ss from the
characterised tables of the extracted cell, and 100.4 ps at ff from `adslice chain`, and four
extracted copies in a row lose no bit at any of the three corners. The QB inverter lengthens CLK
to Q at 0.5 fF at ff to 177 ps, while stages 1 and 2, which set the hold, are those of the cell
in `race_extracted.md`, whose hold at ff was 75 ps against 76.3 ps now.

`race.py` measures the margin and the chain for candidates that differ from the cell in stages 1
and 2 only. It drives D from a second copy of the candidate, so that the D edge is the one Q
gives into one D pin. The hold is the D 50% point against the clock 50% point at the boundary,
with the same pass rule as the characteriser (Q at the captured rail after both clock phases and
no later than 1.1 times its settled CLK to Q), and the worse of a stored 0 and a stored 1. With a
stored 1, P7 holds Y high against N2 and N3, and this case sets the hold of every sizing.

The committed reports were written on the cell before the QB inverter was added and N7 widened,
and were not run again. `race.md` comes from
`python3 benches/tspc_sizing/race.py --out benches/tspc_sizing/race.md` (23 minutes on 3
ngspice-45 processes), `race_extracted.md` from
`python3 benches/tspc_sizing/race.py --extracted build/extracted/adslice_tspcq_1.spice --kit
build/extracted/sky130_fd_sc_hd__dfxtp_1.spice --liberty-check --out
benches/tspc_sizing/race_extracted.md` (3 minutes) and `race_wired.md` from the command in its
header (4 minutes). On that cell the extracted margins were 63, 153 and 29 ps, and none of the
thirteen schematic candidates met the rule at all three corners. Widths and keepers moved the
hold at ff by at most 17 ps, and a device gated by Y or by n2 in series with N1 needed a gate
column that the layout did not have. The model of the present cell in `race.py` carries the QB
inverter, so a rerun gives other figures for it.

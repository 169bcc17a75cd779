# q_load

This bench checks that adslice_plat_1 and adslice_tspcq_1 store their data at the largest load
on Q that their Liberty allows. An NLDM constraint has no load index, so STA applies the
min_pulse_width of P and CLK at every load up to max_capacitance, and a cell whose write slows
down with its Q load would be accepted where it fails. Sign-off runs the bench at both corners
on the netlists that it extracts (`[[bench]] q_load` in `signoff/adslice.toml`).

## 1. Rows

The bench prints three figures, and each has a row in the sign-off configuration.

| Row | Figure | Limit | Measured |
|---|---|---|---|
| plat_q_load_width | shortest P pulse that writes adslice_plat_1 with max_capacitance on Q, over the Liberty min_pulse_width of P at the same transition, worst of the three transitions | at most 1 | P high, PB its exact complement |
| tspc_q_load_width | shortest CLK high that lets adslice_tspcq_1 capture with max_capacitance on Q, over the Liberty min_pulse_width of CLK, worst transition | at most 1 | CLK high |
| column_q_load_writes | writes missed by the farthest latch of a column of eight behind adslice_plsgen_1, with max_capacitance added on its Q | 0 | P and PB from the generator |

The load and the widths are read from the committed Liberty file of the corner
(`lib/adslice__CORNER.lib`). A missing file, cell, pin, table or transition stops the bench.

## 2. Method

Each cell alone is placed six times in one deck, once for each of the three constraint
transitions (0.01, 0.5 and 1.5 ns) and each new value. A pulse of 6 ns with 0.01 ns edges first
stores the opposite value, and the run stops when Q is not at that rail before the test pulse.
D then moves with a 0.01 ns edge while the cell holds, and the test pulse follows with the
transition's edges. A pulse narrower than its edges is a triangle whose 50% points keep the
width. The cell is written when Q lies within 10% of the new rail after the pulse's trailing edge
plus 3 ns and 60 ns for each pF of load, the settling time that the characteriser allows. The
shortest writing width is bisected to 0.5 ps between 1 ps and 10 ns for all six copies at once,
and the wider of the two values stands for a transition.

The column is the pulse sizing bench's model (`benches/pulse_sizing`): the extracted generator
and eight extracted latches on met2 P and PB lines, a kit fa_1 on every Q, and CLK through a kit
clkbuf_4 with a 0.1225 ns edge. The farthest latch carries max_capacitance on Q in addition to
its fa_1. Three clock edges write 0, 1 and 0, with a period of twice the settling time above, and
each write is judged just before the next rising edge. The first write starts from the operating
point, so it counts as missed only when Q is not at 0 after it.

## 3. Results

The table gives the figures of `signoff run signoff/adslice.toml` on the cells of this commit.
The widths are those at the 0.01 ns transition, and each ratio is the worst of the three
transitions.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| Shortest writing P pulse of adslice_plat_1 at 162 fF (ps) | 109.6 | 164.3 |
| Its Liberty min_pulse_width of P (ps) | 131.1 | 227.2 |
| plat_width_ratio | 0.837 | 0.801 |
| Shortest capturing CLK high of adslice_tspcq_1 at 162 fF (ps) | 142.6 | 246.6 |
| Its Liberty min_pulse_width of CLK (ps) | 168.2 | 306.9 |
| tspc_width_ratio | 0.886 | 0.881 |
| column_misses | 0 | 0 |

## 4. Tests

`test_q_load.py` covers the Liberty reading on `tests/cases/q_load/tiny.lib` and on the committed
files, garbled and incomplete Liberty text, the ratio and its worst transition in either order,
the count of missed writes, the waveforms (PB is P inverted at every point), and missing
sign-off settings. Two switch cells of known write time stand in for the second simulation.
`ideal_plat` of `tests/cases/ideal_latches.spice` must give 50.2 ps ln 2 = 34.8 ps and
`ideal_flop_rc` of `tests/cases/q_load/ideal_flop.spice` 100.1 ps ln 2 = 69.4 ps at every
transition and 162 fF on Q, within 1.5 ps, and the latch with its enables swapped must fail.

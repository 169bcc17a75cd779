# OpenSTA and a Pulsed Latch Column

## 1. Design

The column in `column.v` holds one pulse generator (gen) and two pulsed latches (lat) with a
short path between them, as in the accumulator, where a latch's Q returns to a latch's D
through a full adder. `toy.lib` gives the cells round made-up figures, so that every number
in a report can be followed by hand. The generator's P rises 0.10 ns and falls 0.30 ns after
a rising CLK and carries `pulse_clock : rise_triggered_high_pulse`. The latch has a hold of
0.04 ns against the falling enable, a P to Q delay of 0.08 ns, and the path between the
latches takes 0.01 ns.

In the circuit, the data launched by the pulse reaches l1/D at 0.10 + 0.08 + 0.01 = 0.19 ns,
while l1 stays open until 0.30 ns and needs the data held for 0.04 ns more. The race within
one pulse is therefore lost by 0.15 ns.

## 2. Results

`sta -no_init -exit race.tcl` was run with OpenSTA 3.1.0. Each form of the clock is
summarised in the table below.

| Clock at P | Closing edge that OpenSTA uses | Pulse width reported | Hold of l1/D |
|---|---|---|---|
| CLK propagated through the CLK to P arcs | CLK falling, plus the 0.30 ns fall arc (1.30 ns) | 1.20 ns | met, 0.85 ns slack |
| `create_generated_clock -edges {1 1 3} -edge_shift {0 0.2 0}` on g/P | the pulse's fall at 0.20 ns, with no latency | 0.10 ns | met, 1.95 ns slack |

OpenSTA reads the pulse_clock attribute without a warning, but in neither form does it
check the race within one pulse. Its hold check of a latch pairs the data launched by one
pulse with the closing edge of the pulse before, so the lost race above is reported as met.
With the CLK arcs alone, the trailing edge of P follows the falling CLK, which the circuit
never does. With the generated clock, the rising edge takes the CLK to P rise arc as latency
while the falling edge takes none, so the edge shift of the falling edge must be the end
delay of the pulse (CLK rising to P falling), not its width.

## 3. Use in a design

A pulsed column is constrained with a generated clock on P whose falling edge shift is the
generator's end delay, which gives the latches correct setup, time borrowing and pulse width
checks. The race within one pulse is not covered by STA. The logic from any latch of the
column back to a latch of the same column must be slower than the shortest loop delay that
the generator's datasheet states, which the project's pulse bench measures on the column.

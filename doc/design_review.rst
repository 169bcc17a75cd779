Design Review
=============

1. Findings of the first review
-------------------------------

Before any design work, the architecture was read against the requirements by reviewers who
had no part in it. Each finding below was shown by a failing case, and each serious one is
covered by a test or run of the project. A row whose test belongs to a part that is not built yet says so, and that part is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An inverter balanced at tt drifts by about 15% at ss, so one inverter misses the 5%
       balance at one corner or the other.
     - serious
     - ckbuf_balance (both corners) applies to the two-stage adslice_ckbuf_4. adslice_ckinv_2
       is balanced at tt only and its ss figure goes into its datasheet.
     - The schematic sizing bench ``benches/ckbuf_sizing`` at both corners, and the
       clock_balance bench on the extracted adslice_ckbuf_4 at both corners (spec row
       ckbuf_balance). ckinv_balance is pending with adslice_ckinv_2.
   * - R2
     - PB derived from P by an inverter rises 70 to 225 ps after P falls, and a late D = 0
       overwrites a stored 1 through the still open pull-up.
     - serious
     - P and PB each come from one matched pulse gate. The write window ends at the later of
       P falling and PB rising, and the latch is declared with legal = "P ^ PB".
     - The latch characteriser drives PB as the exact complement of P and takes setup and
       hold against the closing edge (``characterise_latch::pulsed_latch_has_its_write_and_output_timing``,
       ``latch_with_swapped_enables_fails``), and sign-off's arcs check passes the setup and
       hold of adslice_plat_1 at both corners with legal = "P ^ PB". The P and PB skew at
       the far latch of the column model is measured by ``benches/pulse_sizing`` (tests
       ``Pulse.test_widths_and_skews_by_hand`` and ``test_early_pb_gives_negative_skew``).
       There PB rises before P falls, and the latch on those edges holds D for longer than its
       hold_falling tables, which are taken with PB the exact complement of P, so the
       pulse_hold_covered row is pending as a failure of the built cells. The skew row of the
       pulse_write bench on the drawn column is pending with adslice_acc8.
   * - R3
     - No plain NLDM arc describes the end of the pulse, and a rising_edge arc makes OpenSTA
       take the generator for a register.
     - serious
     - P and PB carry Liberty's pulse_clock attribute, tried alone with
       ``signoff run --only liberty,arcs``. If sign-off cannot simulate it, plsgen uses bench
       and reason with binding rows for start delay, end delay, width and skew.
     - A sign-off run of ``--only liberty,arcs`` with the pulse_clock form of adslice_plsgen_1
       reported at both corners "no delay of adslice_plsgen_1 could be simulated: it has no
       arc, or no allowed input sequence shows one". The cell is therefore declared with
       ``bench = "pulse_write"`` and a reason, and its arcs check passes with the note that a
       bench stands in. Its logic item stays pending until the pulse_write bench of
       adslice_acc8 exists. How OpenSTA 3.1.0 times a pulsed column is in
       ``benches/pulse_sta/README.md``: it reads the attribute, but it does not check the race
       within one pulse.
   * - R4
     - A fixed 5 ps guard on constraints fails the 30% test for every boundary from -22 to
       +12 ps.
     - serious
     - A guard of 10% of the boundary's magnitude, bisection to 0.5 ps, and
       ``[models] differs`` with a reason for entries too close to zero, each with the
       project's own constraint test.
     - The guard rule in ``src/characterise/guard.rs`` with unit tests at 5 ps and -30 ps and
       near zero, the production search on ideal cells of known boundary in
       ``tests/characterise_ideal.rs``, and the arcs check of sign-off on the setup, hold and pulse
       width of adslice_tspcq_1 at both corners. The characteriser lists entries too close to
       zero in ``build/lib/differs.txt``.
   * - R5
     - About 5,100 transients, 8 s of model loading per process and ORFS beside a full pool
       gave 35 to 64 minutes on 2 cores.
     - serious
     - No reset in the table loops, a fixed core share for ORFS, a 6 ns bench clock, at least
       128 designed vectors, and the whole run measured on two cores.
     - The two-core timing table in the README, measured on ``bash .ci/run`` from a cold
       cache, and the characterisation time of adslice_ckbuf_4 at both corners beside the
       budget. The decks change load and ramp with ``alter`` and never ``reset``. The flow rows
       are added as those parts arrive.
   * - R6
     - At ss a drive-1 driver into 14 fF gave a pulse 1.59 times the clean minimum at 50%,
       but P peaked at 1.15 V of 1.60 V and did not write.
     - serious
     - pulse_writes is a direct write of both values into the farthest latch, pulse_swing
       requires 90% and 10% of the supply there, and pulse_margin compares with the narrowest
       writing pulse of the same edge shape.
     - The column model of ``benches/pulse_sizing`` on the extracted plsgen_1 and plat_1
       (write of both values at the far latch, narrowest writing pulse of the same edge
       shape, peak of P and lowest of PB, with the unit tests of ``measures.py``). The
       pulse_write bench on the drawn column is pending with adslice_acc8.
   * - R7
     - The generator's load grid held loads into which no pulse comes out (0.13 to 0.20 V
       into 181 fF at ss).
     - serious
     - Each plsgen has max_capacitance on P and PB at the largest load that still writes with
       margin at ss, its tables end there and the exerciser flow repairs to it.
     - The characteriser test ``pulse::tests::load_above_max_capacitance_is_refused`` and
       ``loads_end_at_max_capacitance``. max_capacitance of adslice_plsgen_1 is set from the
       column model on the extracted cells at ss (``benches/pulse_sizing/results.md``). Its
       confirmation on the drawn column and the exerciser's routed nets are pending with
       adslice_acc8 and the exerciser.
   * - R8
     - A minimum TSPC held its state for 60 us at ss, 100 C but lost it after 19 us at ff,
       1.95 V, 100 C with a 1.5 ns clock edge.
     - serious
     - The stated clock-low and clock-high limits come from the worst of tt, ss and a project
       run at ff, 1.95 V, 100 C, each with the slowest clock edge of the tables.
     - The tspc_retention bench at both corners (spec rows tspc_holds_low, tspc_low_phase,
       tspc_holds_high and tspc_high_phase) and ``adslice retention`` at tt, ss and ff at
       1.95 V and 100 C, whose worst case sets the stated limits in the datasheet.
   * - R9
     - An ideal clock source returns its energy on the fall, so the measured clock energy
       leaves out the first node that the C V\ :sup:`2` sum counts.
     - minor
     - CLK is driven by a kit inverter on the measured supply, and both figures start at its
       output.
     - The clock_energy bench. Pending, with adslice_acc8.
   * - R10
     - A pulse_chain_short patch that removes two stages can leave the latch writing.
     - minor
     - The patch shortens the chain until the write itself fails at ss, and the fault names
       spec:pulse_writes.
     - The pulse_chain_short fault. Pending, with plsgen_1.
   * - R11
     - A balanced drive-2 inverter needs about 3.6 um of hvt pull-up, which does not fit the
       kit clkinv_2's 4 sites.
     - minor
     - The target for adslice_ckinv_2 is 5 sites.
     - The cell's width in its datasheet. Pending, with adslice_ckinv_2.
   * - R12
     - With P = PB the latch is not "transparent while P is high", so the logic check fails on
       illegal vectors.
     - minor
     - The latch is declared with legal = "P ^ PB".
     - The logic check of sign-off on adslice_plat_1, whose [[cell]] entry declares
       legal = "P ^ PB", at both corners.

2. Cases of the second review
-----------------------------

A second reading of the architecture and the specification raised the cases below. Each rule
is recorded here for its part, and the pending row of a part that is not built yet repeats it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Rule for the part
     - Status
   * - 1
     - A TSPC bench that holds D constant passes retention, while D switching after its hold
       time leaves the second-stage node floating and loses charge sooner.
     - The retention bench switches D to the opposite value just after its hold time in the
       clock-high phase, for both states, and the stated limits are the worst of switched and
       constant D.
     - fixed: ``src/characterise/retention.rs`` runs every state with D held and with D
       switched 1.5 ns after the middle of the capturing edge, past every hold of the tables
       at the 1.5 ns clock edge (``retention::switch_clears_hold``), in both clock phases, and
       the stated limits are the worst of all of them
   * - 2
     - A CLR from a kit flip-flop on the same clock reaches the latches before the pulse ends,
       so the accumulator clears a cycle early, and a bench that changes inputs at mid-cycle
       cannot see it.
     - Setup and hold of IN and CLR against CLK are measured at both corners, stated in the
       block's datasheet and Verilog model, and the vectors change the inputs at those
       limits.
     - not built yet (``adslice:spec:acc8_adds``)
   * - 3
     - Only plsgen_1 with eight plat_1 is simulated, while plat_2, plsgen_4 and longer columns
       are offered.
     - pulse_write runs every generator with every latch, at eight latches and at the
       longest stated column, and reports the worst.
     - The generator's datasheet states the longest column from max_capacitance, and the
       column model runs eight latches and that longest column at ss. The pulse_write bench on
       the drawn column, at eight latches and at the longest column, is pending with
       adslice_acc8 (``adslice:spec:pulse_writes``).
   * - 4
     - A constraint 10% from the failure boundary can have a CLK to Q delay far above its
       table value, so two tables pass apart and fail together.
     - The constraint search bisects on correct capture with the output delay within 10% of
       its settled value.
     - fixed: the constraint search of ``src/characterise/sequential.rs`` passes a trial only
       when Q has crossed 50% within 1.1 times the settled CLK to Q delay
   * - 5
     - OpenROAD can buffer P and not PB in the exerciser, so the routed latches see skew or a
       narrow pulse that no bench measures.
     - The exerciser flow may not buffer or resize P and PB, and the write, margin and skew
       measurements run on its extracted pulse nets at its worst latch.
     - not built yet (``adslice:routed``)

3. Findings of the review after the first cells
-----------------------------------------------

The first two cells were routed in a stock OpenROAD design, with every flip-flop on
adslice_tspcq_1 and adslice_ckbuf_4 as clock-tree buffers, and simulated again apart from
the project. One reviewer then read the changed architecture. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Four npc.2 errors where the left side of adslice_tspcq_1 met a kit o21ai_1 or o21ai_0.
       Its npc step 0.26 um in from the side left a notch beside the kit's npc up to
       1.645 um, and a side rectangle up to 1.645 um would leave one beside and2_0.
     - serious
     - Within 0.27 um of a side npc is absent or one rectangle over exactly y = 0.975 to
       1.345 um, the band of 761 of the kit's 840 sides with npc. ``library.abuts`` adds one
       kit cell for each npc profile near a side.
     - ``cells::tests::every_cell_meets_the_npc_side_band`` and the unit cases of
       ``check_npc_sides`` (10 nm past the band is refused), ``kit_rules`` tests of the
       profiles measured by ``tools/measure_kit.py`` and of the abuts list, and the abutment
       check of sign-off with the 18 added kit cells. The routed exerciser is pending.
   * - R14
     - adslice_tspcq_1's rising-D hold came close to its CLK to Q, and four in a row failed
       once each receiving clock was about 80 ps late at tt, where dfxtp_1 tolerated about
       330 ps.
     - serious
     - At the D edge that the cell's own Q gives and the fastest clock edge, the rising-D
       hold is at least 100 ps shorter than the rising CLK to Q at the least load, at tt, ss
       and ff at 1.95 V and -40 C.
     - The shift_chain bench (spec row tspc_chain, four in a row with each receiving clock
       100 ps late) at both corners, ``adslice chain`` at ff at 1.95 V and -40 C, and the
       race margin of ``src/characterise/race.rs`` in the datasheet. The cell meets the rule
       since Q is driven through an output stage of two inverters: no wrong bit at tt, ss or
       ff, and a 100.4 ps margin at ff (``adslice chain``).
   * - R15
     - adslice_ckbuf_4 balanced at 16 fF rose 20 to 60 ps slower than it fell at 27 and
       48 fF in the routed block, and 1484 ps against 782 ps at 517 fF in its tables.
     - serious
     - Rise and fall delay agree within 5% at every load of the tables at the middle input
       transition, at tt and ss.
     - The clock_balance bench's worst load (spec row ckbuf_balance_all_loads) at both
       corners, and the mismatch at each load in the datasheet beside the kit's clkbuf_4.
   * - R16
     - Unbuffered P and PB spread over about 80 um of met1 in a routed block load P beyond
       what writes at ss, and a longer PB tree makes PB late.
     - serious
     - Each plsgen is placed with its latches as a fixed column with its met2 P and PB
       lines, and a project check fails the flow on the routed P and PB loads.
     - Not built yet. Pending with the exerciser (``adslice:routed``).
   * - R17
     - The pulse bench and its fault were planned before the column they need is drawn.
     - serious
     - adslice_acc8 is drawn before the pulse bench, max_capacitance and pulse_chain_short
       are set on its extraction.
     - The chain of adslice_plsgen_1 was sized on the column model with the met2 lines and
       their coupling counted twice, and then sized again on the extracted cells, because the
       generator's own wiring widened the pulse by about 130 ps at tt. The pulse bench on the
       drawn column and pulse_chain_short are pending with adslice_acc8.
   * - R18
     - The kit's npc reaches a side as high as 1.715 um and starts as low as 0.745 um.
     - minor
     - The band of R13 does not depend on them, and both cells are among the profiles that
       ``tools/measure_kit.py`` lists.
     - The profile test of ``kit_rules``.
   * - R19
     - The pulse-return limit at ff, 1.95 V, -40 C leaves about 40 to 60 ps by kit figures.
     - minor
     - The latch's P to Q is taken from the earlier of P rising and PB falling.
     - ``benches/pulse_sizing`` gives the room at tt, ss and ff at 1.95 V and -40 C on the
       extracted cells (``Room.test_room_by_hand``, ``Latch.test_p_to_q_from_the_earlier_opening_edge``),
       and the generator's datasheet gives the shortest loop delay from the Liberty figures
       (``pulsed::tests::loop_delay_agrees_with_the_hand_value``). The spec row
       pulse_return_room on the drawn column is pending with adslice_acc8.
   * - R20
     - With nine cells and the added kit neighbours the abutment check may pass its 500
       junctions outside release runs.
     - minor
     - The count is read from sign-off's report as cells are added.
     - Two cells with the added neighbours gave 154 side-by-side junctions in 17 rows, and
       four cells give 324 in 22 rows (``signoff run``, abutment item in its report).

4. Findings of the runs at the largest Q load
---------------------------------------------

A run with the largest load of the tables on Q found the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Keepers gated by Q restored the old value, so at 162 fF the latch needed six and the
       flip-flop ten times their min_pulse_width.
     - serious
     - Keepers and Q are fed through internal inverters.
     - The q_load bench at both corners.

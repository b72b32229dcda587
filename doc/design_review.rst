.. ----------------------------------------------------------------------------
.. design_review.rst -- faults found in the plan and their cover
.. ----------------------------------------------------------------------------

=====================================
kinrange design review of the plan
=====================================

1 Scope
=======

The plan of kinrange was read against the specification before any circuit
was drawn. Each finding below was shown with a concrete failing case, worked
by hand or in Python without simulation, and the plan was changed to remove
it. No limit of the specification was eased. The second table holds two
further cases found later by reading the plan, each checked against the
circuit as built. The third holds the cases found when the first cut of the
circuit was read and run block by block, and the fourth those found in the
revised plan for the model, the offset budget and the layout.

2 Findings of the first review
==============================

The table gives each failing case, its severity, the change to the plan and
the test or run that now covers it. Severity is high where a row of the
specification fails, and medium where a margin or a run is lost.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparators read the live outputs 5 ns after the sampling edge.
       At 0 dBFS and 93 kHz the gain-8 output moves 4.6 V/us there, so the
       flag is read 23 mV away from the held value, and no threshold keeps
       the held peak under 1.0 and the floor over 0.45 of FS/2.
     - high
     - The comparator clock comes from the bottom-plate clock buffer, at
       most 0.5 ns after the sampling edge, and the threshold is 0.970 V.
     - Rows held_peak and held_floor (bench sine93k); the ramp through the
       gain-8 threshold in bench frontend.
   * - R2
     - The gain-1 channel had no margin at full scale: a sample at 0.9993 of
       FS/2 holds 0.997 V and reaches 1.014 V with 3 sigma offsets, and
       nothing flags gain 1.
     - high
     - An R/16 attenuator ahead of the ladder gives a = 32/33, so full
       scale holds at 0.970 V. The exponent arithmetic carries a.
     - Row held_peak at 0 dBFS; the 0.95 and 1.05 samples of frontend.
   * - R3
     - The ratio budget covered one ratio, while the row takes the signed
       worst of three. With 4 x 40 um units the worst of three is 0.58 % at
       3 sigma.
     - high
     - rppd units of 6 x 60 um, about 0.38 % for the worst of three.
     - Row gain_ratio, 30 mismatch samples at five corners.
   * - R4
     - Taps balanced on Thevenin resistance leave 1.9 ns of skew at typical
       and 2.1 ns at slow_hot once the 0.6 pF op-amp inputs are counted.
     - high
     - Tap series resistors of 2, 1.2 and 0.5 R sized from the first-moment
       delays of the whole loaded network (gmid/size_array.py). The noise
       budget rises to 74 uV.
     - Row skew (bench skew), extracted array later.
   * - R5
     - The gain stage had 49 deg of phase margin at typical and 44 deg at
       fast_cold against its real load.
     - high
     - A lead capacitor of about 125 fF across R2 and a nulling resistor in
       series with Cc.
     - Row gain_stage_stability at five corners.
   * - R6
     - 30 ns of dead time out of overrange left the first in-range gain-8
       sample 14.7 mV wrong at typical.
     - high
     - A clamp on the second-stage gate keeps the dead time near 10 ns. The
       project's own row recovery sets 2 mV on that sample.
     - Own row recovery; model agreement later.
   * - R7
     - A comparator near threshold resolving late could re-route the hold
       after phi2 rose and leave 125 mV on the output.
     - high
     - sel is registered on clk_sel before phi2, swdrv breaks before it
       makes, and phi2 waits for the registers.
     - The ramp through the threshold in frontend; the controller's bench
       later.
   * - R8
     - phi2 fell at the converter's sampling instant and opened the S/H
       loop, and hold settled only near 1290 ns.
     - high
     - phi2 ends 10 ns after the rising clk edge, and hold is valid from
       1300 ns.
     - Row settling; own row hold_drift; every bench reads hold between
       1300 ns and the rising edge.
   * - R9
     - With tap 0 at vcm + 1 V the loop gain never crosses unity, so the
       stability bench had no phase margin to measure.
     - medium
     - Loop gain at output levels vcm, +/- 1.0 V and +/- 1.2 V with Cs on
       and off. Limiting is covered by the recovery transient.
     - Row gain_stage_stability; own row recovery.
   * - R10
     - With only the flags in the d_cosim vector the controller never saw
       a clock, so exp never updated.
     - high
     - The input vector holds rst_n, clk_sel and the eight flags. The
       controller runs on clk_sel alone and needs no clk.
     - Rows function_typ and function (bench frontend).
   * - R11
     - A gain-1 flag at 0.965 V marked 16.9 % of a 0 dBFS sine as beyond
       full scale.
     - medium
     - With a = 32/33 the gain-1 comparators at 0.970 V flag exactly the
       inputs beyond full scale.
     - The 0.95 and 1.05 samples of frontend.
   * - R12
     - The CPU budget came to 204 CPU-minutes before build and extraction.
     - medium
     - A budget per simulated period (6 CPU-s), 10 s a mismatch sample, the
       offset on one period, and the first full transient timed.
     - The timing recorded in the README.

3 Cases of the second review
============================

The table gives two cases found after the plan was fixed. Both held for the
plan and both were mended in the circuit or the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A flag that changes at the clk_sel edge reached the sel and exp
       registers through different gates, so some could capture the old
       value and some the new. Gain 8 could then be delivered with exp = 1,
       or two channels flipped. Simulation hid it, because an unknown flag
       counted as flagged in every register alike, and gates on silicon
       have no unknown value.
     - high
     - Each flag is captured in exactly one flip-flop on clk_sel, and sel,
       exp and ovr are decoded from those eight flip-flops alone, so they
       always describe one sample. phi2 rises about 15 ns after clk_sel,
       hundreds of flip-flop resolution time constants. The unknown-flag
       rule is gone, so an unresolved flag shows up as a bad sample.
     - The RTL of expctl; a flag changing at the clk_sel edge in the
       controller's self-checking bench, which is not built yet and is
       listed as pending. A ninth flip-flop marks the first clk_sel after
       reset, and the outputs are decoded from these nine alone.
   * - S2
     - Hold followed the live input through the vcm impedance. With 10 Ohm
       in the bench, the ladder and divider currents moved vcm, and with it
       hold, by about 2 mV between the sampling instant and the converter's
       sample, four times 0.05 % of 1 V.
     - high
     - The ladder and the feedback dividers return to their own pin,
       vcm_return, and the bottom plates sample against it, so every
       channel's sample is the same multiple of vin - vcm_return. After the
       flip the sample sits on the quiet vcm pin of the S/H, which carries
       no DC current. The benches drive vcm from 10 Ohm and vcm_return from
       1 Ohm, the impedance that its pin calls for.
     - Own row hold_drift (hold against ground with the 93 kHz input
       running); row settling read against ground with a sine running
       through the hold.

4 Cases of the landed first cut
===============================

The table gives each case found in the circuit of the first cut, with the
fix made and the run or row that covers it. Each case names the figures
that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The whole circuit ran only at reltol 1e-4 and stopped on a time step
       too small at reltol 1e-3, about 1 ns before a clk_sel edge. It took
       about 1400 accepted points and 7000 Newton iterations a period, near
       70 CPU-s per period at typical.
     - high
     - Comparators with a defined state in both phases, the S/H in closed
       loop until the flip, the comparator reset moved off the flip to the
       rising clk edge, soft flip-switch edges, and no floating stack node
       or comparator drain (doc/failures.rst, sections 2.7, 4.7 to 4.10 and
       5.12). In part: a four-period frontend cut runs through at reltol
       1e-3 at all five corners, but the full benches still stop there where
       a Newton iterate carries a switch-gate overshoot into the floating
       plates, so every run is signed off at 1e-4 (sections 5.13 and 5.16).
     - Every whole-circuit bench at five corners; the simulation time in
       the README; listed as open (convergence, sim-time).
   * - C2
     - The feet of the self-timed comparator tails reached 3.84 V in cmp_lo
       and -0.50 V in cmp_hi at every reset.
     - medium
     - The self-timed cut is gone. The clocked tail device feeds the tail
       directly, and a keep-alive device holds it in reset.
     - The cells cmp_hi and cmp_lo; rows function and function_typ.
   * - C3
     - While rst_n was low, and until the first clk_sel after it, the
       controller gave sel = 0000 with exp = 0 and ovr = 0. No capacitor was
       flipped, so the S/H ran open loop in phi2 and hold reached 3.28 V at
       typical, while the outputs claimed a valid gain-8 sample.
     - high
     - From reset until the first clk_sel the controller flips the gain-1
       capacitor and reads exp = 3 with ovr = 1, so the held value stays in
       range and is marked as not valid.
     - Own rows reset_hold and reset_marks (bench reset, rst_n asserted in
       hold and released in track), with a planted fault.
   * - C4
     - The sink clamp of opamp_gain had no gate drive at the lower rail, so
       recovery read -5.96 mV at slow_hot.
     - high
     - An NMOS sink fed by a mirror of the replica current, with its gate
       emptied by a resistor when the clamp lets go, and a follower from
       the output that holds it near 0.27 V instead of 0.07 V at the lower
       rail.
     - Own row recovery at five corners, and at six crossed corners by
       make crossed.
   * - C5
     - The offset budget had no systematic term. At fast_hot the gain stage
       gave -0.58 mV, bottom-plate sampling +0.76 mV and flip and S/H
       -1.00 mV input-referred, which only cancel.
     - medium
     - In part. The flip bottom switch and the S/H reset switch are of
       minimum width (sumswitch), a dummy on the bottom plate returns the
       flip switch's charge and a half-width dummy on the summing node,
       clocked by phi2, that of the S/H reset (doc/failures.rst, sections
       6.3, 6.5 and 6.6). A resistor under the mirror diode of the gain
       stage balances its drain voltages (section 1.4). The bench
       offset_terms shows each term on its own: the gain stage reads
       -0.035 to -0.122 mV, the S/H reset +0.007 to +0.018 mV, and the flip
       and track terms stay under 0.011 mV. The bottom-plate switch reads
       under 0.004 mV at typ and slow_hot but -0.10 mV at slow_cold,
       -0.30 mV at fast_cold and +0.19 mV at fast_hot (section 6.8). The
       mean shift of the mismatch draws is stated in the README.
     - Rows of sweeps/offset_terms.toml, outside CI on the schematic array;
       rows offset and offset_stretch; the bottom-plate term is listed as
       open.
   * - C6
     - At fast_cold an input of 1.05 FS/2 was held at 0.992 V with ovr = 0.
     - high
     - The comparators were redesigned for C1 and C2, and a signoff sim
       run of frontend at fast_cold then converted all 21 samples.
     - The 1.05 FS/2 sample of bench frontend at fast_cold.
   * - C7
     - The frontend judge took the delay from the gain-8 op-amp output, so
       another channel's static error and the switch lag entered the ideal.
     - high
     - The judge checks hold against the selected channel's own Cs sample,
       and that sample against its ideal with the delay to its own Cs
       voltage.
     - Unit tests of post/frontend.py; rows function and function_typ.
   * - C8
     - The Cs voltage lags the live output by 2.1 ns at typical and 5.4 ns
       at slow_hot, while the comparators read the live output 0.3 ns after
       the sampling edge, so on the 0 dBFS slope the flag can disagree with
       the held value by 27 mV.
     - high
     - Ten 2 um units on the bottom plate and four track fingers cut the
       lag to 0.79 ns at slow_hot. Their charge dummies close on phi1e_n,
       the complement of phi1e, and the top plates open only after the
       comparators have decided (doc/failures.rst, sections 6.4 and 6.8).
     - Own row sampling_lag (skew.lag_ns, at most 1 ns); rows
       held_peak, held_floor and function.
   * - C9
     - The recovery bench's lower reference is clipped at 0.30 V, inside
       the clamp's 0.32 V floor at slow_hot, so it shares the clamp's tail.
     - medium
     - Open. Datasheet section 7 states the lower rail as failing.
     - Open item recovery-lower.

5 Cases of the revised plan
===========================

The table gives the cases found in the revised plan of the model, the
offset budget and the layout. Each was fixed in the plan, and the last
column says which of them is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A model fitted to DC, AC and .noise runs alone misses injection, the
       S/H's open-loop gain in hold, the aperture delay and the rail dead
       time, about 1.5, 1.2, 0.57 per ns and several mV at the held output.
     - high
     - The held gain and offset come from a short transient of the core, and
       the aperture delay and dead time from transients. The noise draws
       are off for the agreement figure.
     - Row model_agreement, not built yet.
   * - P2
     - A C-only extraction cannot see link resistance in the dividers. One
       via in R1 moves a channel's gain by 0.15 to 0.34 %.
     - high
     - Identical links and via arrays in every divider, returns joined only
       at the pin, and the link resistance printed by the layout script.
     - The array's own row divider_gain on its extraction with wire
       resistance (signoff/array.toml), and row gain_ratio on the drawn
       array.
   * - P3
     - Settling was budgeted on a 1.8 V step, which a minimal S/H reaches
       only near 1341 ns.
     - medium
     - The S/H resets to vcm, so it steps at most 1.0 V, in 255 ns after
       phi2.
     - Row settling.
   * - P4
     - Four systematic terms of 0.2 mV and 1.34 mV of random offset add up
       to 2.14 mV, over the stretch figure.
     - medium
     - 0.1 mV for each injection term and 0.2 mV for the gain stage, 1.84 mV
       in all.
     - Rows offset and offset_stretch.
   * - P5
     - The 93 kHz record of 40 periods at 20 CPU-s a period takes about
       14 minutes at typical alone.
     - medium
     - The bound is stated, and a slower corner lengthens CI directly.
     - The simulation time in the README.

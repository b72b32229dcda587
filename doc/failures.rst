.. ----------------------------------------------------------------------------
.. failures.rst -- design failures met and how each was mended
.. ----------------------------------------------------------------------------

=========================
kinrange design failures
=========================

Each note gives what failed, its cause and the fix. Figures are from the
schematic unless a note says otherwise.

1 Gain stage
============

1.1 Operating point of the loaded gain stages
---------------------------------------------

With four op-amps and the array at reltol = 1e-4, Newton and gmin stepping
failed and ngspice fell back to its transient operating point. The high-gain
loops do not meet the tolerance in a DC solve, and they converge at
reltol = 1e-3. The stability bench keeps the fallback and prints
level_error_mv, the distance of each output from its target level, which
stayed within 0.15 mV.

1.2 First overrange clamps
--------------------------

A follower gated from the mirror node did not track the second-stage gate
and held it 0.4 V low at slow_cold, which left about 55 ns of dead time on a
ramp out of overrange. A diode from the second-stage gate to the output
then leaked at the bottom of the swing at 125 C, so the swing stopped near
0.43 V and the loop gain at 0.3 V fell by up to 20 dB. Both were replaced by
two 1/8 replicas of the output device compared against 3.75 uA and 25 uA,
which hold the output device between 30 uA and 200 uA while the output sits
at a rail and are reverse biased otherwise.

1.3 Bandwidth at 125 C
----------------------

With Cc = 0.86 pF the closed-loop bandwidth at slow_hot was 6.8 MHz, under
the 8 MHz target, because the input pair in weak inversion loses about a
third of its gm when hot. Cc was cut to 0.6 pF and Rz set for a left-half
plane zero near 30 MHz, which gives 8.6 MHz at slow_hot and 60.4 deg of
phase margin at fast_cold.

1.4 Systematic offset
---------------------

The mirror drains sat at 1.11 V and 0.78 V, which gave -0.46 mV of
systematic offset. The mirror moved to gm/ID 5 at L = 6 um and the second
stage to gm/ID 11, which leaves -0.38 mV untrimmed.

M6 still held stage1 0.21 to 0.28 V under the mirror gate, so M2 had more
drain voltage than M1 and M4 less than M3, and the term read -0.34 to
-0.58 mV over the corners. No clamp device loads stage1 in the linear
range, where MF, MS and MC carry under a picoampere. A mirror at the
density of M6 would need gm/ID 11, and about five times its gate area to
keep its random offset, which by estimate cuts the mirror pole from near
25 MHz to about 11 MHz. An 18 kOhm rppd resistor RD now holds M3's drain
0.33 to 0.41 V under the mirror gate, so M4 carries what M2 gains over
M1, and the term reads -0.035 to -0.122 mV. Over 40 mismatch draws of
the gain stage at slow_hot its sigma stays at 0.726 mV and its mean moves
by +0.470 mV. The phase margin at fast_cold fell from 62.1 to 61.9 deg.
At the crossed corners of sweeps/crossed.toml the operating point reads
-0.13 to +0.11 mV. A 19 kOhm resistor centred the five corners better but
read +0.26 mV at ff_wcs_hot_low, where M3 comes within 0.1 V of the edge
of saturation.

1.5 Rising slew under the clamp
-------------------------------

The 30 uA floor that the clamp keeps in the output device caps the rising
slew near 22 V/us. The signal needs 4.7 V/us, so the limit was accepted and
noted beside the device.

1.6 Sink clamp without gate drive
---------------------------------

The sink clamp was a PMOS from stage1 to vss gated by senseh. At the lower
rail senseh fell to 0.06 to 0.09 V, so the PMOS could not sink the 40 uA
tail, and recovery read -5.96 mV at slow_hot. The clamp is now an NMOS sink
fed by a mirror of the replica current above 25 uA, with a gain of 2, and a
200 kOhm resistor that empties its gate once the clamp lets go. Without the
resistor the slowly emptying gate moved the first sample by 1 mV at typ and
2.2 mV at fast_hot. Recovery then read within 0.38 mV at four corners and
-2.99 mV at slow_hot, where the output still sat at 0.07 V at the lower
rail and left it late.

1.7 Output depth at the lower rail
----------------------------------

With the sink of section 1.6 the output device was held above 200 uA at
the lower rail, so the output sat at 0.07 V, 0.22 V below the linear
range, and recovery read -3.30 mV at slow_hot. A stronger sink did not
help. An NMOS follower MC from the output onto senseh, with a copy MR on a
75 kOhm rppd floor, now holds the output at 0.25 to 0.29 V, and recovery
reads within 0.93 mV at five corners against a reference inside the clamp
(section 1.8). The cost is a load on the output at the bottom of its
swing. At 0.3 V MC feeds about 10 uA into out, and the loop gain there
falls from 58.8 to 48.8 dB at slow_hot. At the crossing of fast
transistors with slow passives at 125 C and 3.0 V the floor rises to
0.324 V and the loop gain at 0.3 V falls to 19 dB. In-range samples end
at vcm - 0.97 V, where the loop gain is normal from 0.35 V up.

1.8 Lower recovery reference inside the clamp
---------------------------------------------

The recovery bench clips copy d at 0.30 V of gain-8 output, inside the
lower clamp's floor of 0.32 V at slow_hot, so the reference carries the
same clamp tail as copy c and c - d hides it. The row read 1.10 mV at
slow_hot in the CI run of commit 1d7c797. Against the stage's linear
response the first gain-8 sample after the lower rail is failing 2 mV at
four corners. No bench of the project reads that response yet, so the case
stays open as recovery-lower.

2 Comparators
=============

2.1 Hysteresis from the SR latch
--------------------------------

With the NAND latch driven straight from the StrongARM nodes, a decision
stuck at the previous one with more than 6 mV of hysteresis, because the
latch gates load the two nodes unequally in each state. Inverters now
buffer the StrongARM nodes.

2.2 Offset from unequal source impedances
-----------------------------------------

The first cut showed +16 mV of systematic offset. The pair's common-mode
kick lands on a 1 kOhm, 1 pF gain-stage output on one side and on a 10 pF
tap on the other, and so turns differential. A current-starved tail cut it
to 4.5 mV, and a 50 kOhm, 1.3 pF filter on the threshold input, matched to
the signal side, brought it under 0.5 mV at typical.

2.3 Tail bump at the clock edge
-------------------------------

A tail device of 1 x 8 um lifted its node 0.4 V at the clock edge through
its own channel charge. The tail was made short and narrow.

2.4 Cascodes on the input pair
------------------------------

Cascodes cut the kickback by about 1 mV but cost 1.3 ns of discharge and
left 9.5 ns decisions at slow_hot, and their unreset nodes carried memory
from one decision to the next. They were removed and the tail current
raised to 80 to 100 uA.

2.5 Kicks between comparators on one node
-----------------------------------------

After a fast decision the collapsing tail drew about 100 fC from the shared
tap or signal while a neighbour was still integrating, which moved the
neighbour's trip point by about 2.5 mV. A self-timed tail that opens its
strong path once either side decides, and the 50 kOhm isolation of the
threshold input, reduced it. In the full circuit the trip points still sit
1.5 to 4.5 mV inside the nominal thresholds.

2.6 Latch left metastable by the operating point
------------------------------------------------

The SR latch of cmp_lo came out of the operating point halfway and the
transient stopped at 23 ns on a time step too small. One feedback device
of each latch was widened, so that the latch settles at every corner with
the clock low.

2.7 Comparator nodes without a defined state
--------------------------------------------

The self-timed tail left a foot node between two devices that were both
off after a decision, and the gate edge of the clocked device drove it
beyond the rails at every reset, to 3.84 V in cmp_lo and -0.50 V in cmp_hi.
In reset the tail of cmp_lo had no DC path, and about 0.06 pA of leakage
held it, so the operating point failed at fast_cold. The losing drain
and the tail crawled through a 3 uA device for tens of nanoseconds after
each decision. With the comparators replaced by behavioural ones the
whole circuit ran at reltol 1e-3, and with either type as transistors it
stopped. Both comparators are now plain StrongARM cores with a clocked tail
and a 3 uA keep-alive device that holds the tail at the pair's conduction
point in reset. The SR latch, the decision detect and the self-timed cut
are gone. Each comparator stays in evaluation until the rising clk edge,
where every node of a decided core sits at a rail through a conducting
device, and an inverter on each latch node gives equal loads. cmp_hi has
16 MOS and cmp_lo 20, against 31 and 33 before.

3 Array
=======

3.1 Tap resistors sized for the wrong input load
------------------------------------------------

The plan sized the tap series resistors for 0.6 pF at each op-amp input,
which gave 2, 1.2 and 0.5 R on taps 0 to 2. In closed loop the input pair is
bootstrapped by its tail, and the gain stage loads its tap with only 55 fF.
Sized for that load the taps need far less, and the 2 R on tap 0 would have
added about 55 uV of input-referred noise for nothing. gmid/size_array.py
now takes the measured capacitance and picks the least tap-0 resistance
that keeps the first-moment skew under 0.25 ns (R + R/6, then R on tap 1).

3.2 Channel-dependent error through the return pin
--------------------------------------------------

With the bottom plates on the quiet vcm, as first drawn, the sample of
channel k was 8 a (x - v) / 2^k + v, where v is the drop across the
impedance of vcm_return. The second term does not scale with the gain, so
the three adjacent ratios differed by up to 0.27 % through a 10 Ohm pin, and
its quadrature part read as 0.4 ns of skew. The bottom plates now sample
against vcm_return, which leaves a gain error common to all four channels.
That error was still 0.57 % through 10 Ohm in the first whole-circuit run
(held values up to 8.5 mV low at 0.76 V), so the pin is specified for a
source of 1 Ohm or less and the benches drive it so.

3.3 Divider links over budget
-----------------------------

The first drawing of the array sensed inn at the R1 end of the link
between R2 and R1, so R2 carried fourteen and a half links and R1 only one
and a half, and the R2 links were the longer ones. Divider 0 then read
+0.073 % of gain from its link resistance against the budget of 0.05 %.
inn is now sensed at the middle of that link, so every unit carries one
link, and the script prints each divider's link resistance from its own
coordinates.

3.4 Crosstalk between interleaved dividers
------------------------------------------

The four feedback dividers were first interleaved unit by unit about one
shared centroid, as the plan drew them. Their link tracks ran side by side
and their stubs crossed the tracks of other dividers, so each link of the
gain-1 divider coupled about 4 fF to dividers carrying two to eight times
its signal, and the inn sense tracks of neighbouring channels 21 fF. Such
crosstalk acts on a divider as a gain and phase error. With the extracted
array the skew bench read 6.3 ns at typ against 0.067 ns on the schematic,
and the same delay appeared with ideal op-amps closing the extracted
array. Shield rows between tracks of different dividers brought it to
2.2 ns, and the remaining coupling came from the crossings themselves. Each
divider is now a common-centroid block of its own between dummies and
shield lines, so a linear gradient still moves no gain, and the array's
own row array_skew holds the delays of the four dividers closed by ideal
op-amps.

3.5 Unequal divider returns
---------------------------

With each divider in a block of its own, the returns of dividers 0 and 1
climbed about 100 um through the upper row on Metal2 alone, about 8.5 Ohm
against the 4.2 Ohm that balances the 29 Ohm of R2 links at gain 8, and
divider_gain read -0.07 to -0.09 % on them. Every return line and feed now
carries Metal4 in parallel and lands on identical via boxes, and the
script narrows the shorter feeds to the resistance of the longest. The
four gains read +0.006 to +0.012 % at all corners. array_skew read 0.24 to
0.30 ns at the same time, because 3 um tracks on the tap-0 nets and n0
running 130 um beside n2 slowed channel 0 against channel 3. The tap nets
carry no current and are now joined by Metal1 jumpers on the unit heads,
and a grounded track runs between n0 and n2, so the row reads 0.10 to
0.13 ns, about the schematic's own.

4 Clocks and controller
=======================

4.1 Loop through the clock generator
------------------------------------

The first clkgen took the enable of phi1e from phi2 going low, which closed
a loop from phi2 through phi1e, phi1 and clk_sel back to phi2, and the
operating point failed outright. The enable now comes from the delayed clk
edge that also ends phi2, and an 8 ns ramp sets the non-overlap.

4.2 Rising-ramp delay cell
--------------------------

A PMOS and resistor ramp for the phi1 delay was read about 0.3 V past the
inverter threshold, so it gave 2.9 ns where the sizing model said 2.4 ns.
It became the same falling-ramp cell as the other delays, triggered by phic.

4.3 Level-shifter margin
------------------------

The first lvl_up had a pull-down to pull-up ratio of only 1.3 at mid-swing
with 1.08 V on the gates. The pull-downs are now 3 um against pull-ups of
0.5 x 1 um, a ratio of 2.5.

4.4 Controller run twice
------------------------

A deck with .meas cards and a run command in its control section simulated
twice in batch, and the second run cannot restart Icarus, so the
controller's outputs froze. Every deck with the controller runs one
analysis only.

4.5 Comparator clock that closed the top plates again
-----------------------------------------------------

To reset the comparators once the flags are registered, phic was made the
NOR of phi1e and clk_sel. The top-plate delay still started from phic, so
the end of phic at clk_sel closed the top plates during hold, which reset
clk_sel and fired phic again. The loop rang with a period near 30 ns for
the whole low half of clk and slowed the whole-circuit transient about
tenfold. The top-plate delay now starts from its own inverter of phi1e.

4.6 Hold driven to a rail in reset
----------------------------------

While rst_n was low, and until the first clk_sel after it, expctl gave
sel = 0000 with exp = 0 and ovr = 0. No sampling capacitor was flipped, so
the S/H ran open loop through phi2 and hold reached 3.28 V with vdd at
3.30 V, while the outputs marked a valid gain-8 sample. The controller now
flips the gain-1 capacitor in reset and reads exp = 3 with ovr = 1, so hold
stays in range and the converter discards the sample as it discards any
input beyond full scale. The bench reset asserts rst_n in the middle of a
run and holds both.

4.7 S/H open loop before the flip
---------------------------------

The S/H was reset on phi1, which falls 3 ns after the sampling edge, and
the flip came with phi2 about 45 ns later. For that time the op-amp ran
open loop with a floating summing node, hold drifted by about 2 mV/ns,
and the flip then closed the loop from wherever it had drifted. At reltol
1e-3 the whole circuit stopped on a time step too small at that flip. The
reset then followed phi2_n, which opened it just before the flip but
closed it on late while the flip switches were still on, so the reset
shorted the flipped capacitor, and a run at typ stopped there. The reset
now takes phir, an inverter of phi2 that falls in 0.2 ns and rises over
several nanoseconds, so it opens long before the flip switches close and
closes about 4 ns after they open.

4.8 Comparator reset and flip in one time step
----------------------------------------------

With the comparators reset when phi2 rose, eight latches reset and the
flip closed the S/H loop within the same nanosecond. At reltol 1e-3 the
solver took one step of several nanoseconds over both, Newton diverged,
and every retry started from the diverged iterate, so the run stopped with
the cause unrecorded. Each event alone ran through. phic now ends on the
rising clk edge, a breakpoint of the bench clock, 960 ns after the flags
are registered.

4.9 Hard edges on the flip switches
-----------------------------------

With the reset and the flip apart, the flip alone still stopped some runs,
at phi2 in a run with fixed selects at reltol 1e-3 and at 19.03 us in a
frontend run at fast_cold at reltol 1e-4. swdrv drove the flip switches
with 0.3 ns edges, so the whole flip fell into one time step of a few
nanoseconds. Long-channel devices in the NAND gave slow turn-on, but put
about 100 fF of gate on phi2, and in the CI run of commit 0d2eb79 the flip
still stopped sine93k at fast_cold at 9.03 us and two of 150 offset runs
at typ, the latter with the trouble at phi2_n. swdrv now takes phi2 and
sel on minimum gates and makes the slow edges in its drivers, so the flip
switches turn on over about 15 ns and off within a nanosecond. The nodes
of the clock generator that carried only their device gates, a few fF,
then stopped 23 of 150 offset runs at the flip in the CI run of commit
8adb9b8, with the trouble at phi2 or phir. The offset bench takes clkgen
without the wire loads of the top level, so every clkgen node now carries
its estimated wire inside the cell, and the six failing runs that were
tried again went through.

4.10 Floating middle nodes of series stacks
-------------------------------------------

The NAND and NOR gates of clkgen and swdrv left the node between their two
series devices without any DC path whenever both were off, which is most
of each period for three of the four swdrv gates. With only junction
capacitance on it, such a node made the Newton matrix nearly singular in a
long time step, and at reltol 1e-3 a four-period frontend cut at typ
stopped on a time step too small at 3.04 us, where the hold ramp fires
phi2. With 1 MOhm or 10 MOhm from each of these nodes to a rail the same
run went through, and so it does now that each stack has a minimum device
that holds its middle node at the rail while the lower series device is
off. The gate's output and timing are unchanged and no static current
flows.

5 Benches
=========

5.1 Operating point of the whole circuit
----------------------------------------

With the clock low at the start every switch of the S/H was open, the hold
and summing nodes floated, and the operating point failed. With the clock
high it still failed through gmin and source stepping and ended in NaN.
The whole-circuit benches now start with uic from a 100 ns supply ramp and
the clock high, so the first microsecond tracks as after power-up.

5.2 Simulation time of the whole circuit
----------------------------------------

ngspice lowers trtol to 1 wherever an XSPICE device runs, and the first
whole-circuit run at typical took 51 CPU-s per simulated period against a
budget of 6. Most time points sit in the 50 ns after each clock edge. The
controller's input buffers went (a 2 fF load stands for each flip-flop
input), xtrtol = 2 cut the time points by a quarter, and reltol stayed at
1e-4 because 1e-3 stopped the run on a time step too small after a
sampling edge.

5.3 Values lost between analyses
--------------------------------

Vectors made with let disappear once a new analysis opens its plot, so the
worst phase margin of several loop-gain runs read back empty. Values carried
across analyses are now ngspice variables made with set.

5.4 Recovery against a ramp at another level
--------------------------------------------

The first recovery bench compared the first in-range gain-8 sample at
+0.95 V with a ramp of equal slope that was sampled at -0.86 V, and read
2.29 mV. Probes of both stages showed equal input differences 100 ns before
the sample, so the stage had long left its rail, and the 2.29 mV was the
tracking lag changing with the output level. The reference is now the same
sine clipped at +1.2 V of gain-8 output, inside the stage's linear range,
so only the history before the clip differs, and both rails are run. The
mirrored clip of the lower rail lies inside the clamp (section 1.8).

5.5 Time step too small at a clock edge
---------------------------------------

Whole-circuit runs of supply and sine93k at typ and of frontend at
fast_cold stopped on a time step too small at exactly 7 us, with no node
named. Each run had just reached the breakpoint of the pulse clock at the
fourth sampling edge and could not take the next step, and a smooth clock
without breakpoints stopped every run at its first edge. A ceiling of
0.5 ns on the step then kept the runs going, at a cost of about 4000 time
points a period.

Runs by hand of the frontend deck at fast_cold with a 5 ns ceiling, which
stopped at the 7 us breakpoint, passed it with vntol = 1e-7 V and
abstol = 1e-13 A, with a 2 ns or 1 ns ceiling, or with reltol = 1e-5. The
tighter vntol and abstol did so with as many time points as the failing
run, and were set for every run with trtol = 2. In the CI run of commit
4162369, sine93k at slow_cold and frontend at fast_hot still stopped at
exactly 7 us, the breakpoint of the pulse clock's fourth falling edge. By
hand, both passed that edge over 10 us with a pwl clock of the same edges,
with or without a 5 ns ceiling, as did sine93k at typ and frontend at
slow_cold. With a smooth clock both stopped before the first edge at
ceilings of 2 ns and 5 ns. The whole-circuit benches now take the pwl clock
and no ceiling below their 20 ns print step.
With trtol = 7 a frontend run at typ still stopped at 5.03 us. Fixed levels
in place of the controller, 5 pF on vcm, cshunt, itl4 = 100 and klu did not
remove the failures, and no single device was found to cause them.

5.6 Dead operating point at fast_cold
-------------------------------------

In the AC benches ratio and skew at fast_cold, gmin and source stepping
failed, and ngspice fell back to a transient operating point. That fallback
takes each supply at the value of its pwl at time zero, so it returned a
solution with vdd at 0 V, which the benches read as gain 8 at -74 dB and
559 ns of skew. The cause is cmp_lo in reset. Its tail and foot nodes have
no DC path while the clocked tail devices are off, and about 0.06 pA of
leakage alone holds them, too little for the solution to settle at ff and
-40 C. With the four cmp_lo removed the deck converged, and so it did with
a 10 TOhm resistor from the tail to vdd in a scratch copy of the cell.

The AC benches now take plain DC supplies, so that a failed operating point
stops the run, and hold phic high, so that the comparator tails conduct. At
typ that moves each channel delay by about 2 ps. In signoff sim runs at
fast_cold, ratio converged in all 30 runs at -0.44 % at 3 sigma and skew
read 0.065 ns. The cell itself is unchanged, and in the operating point the
comparators still settle to arbitrary decisions.

5.7 Offset runs stopped after the sampling edge
-----------------------------------------------

Seven of the 150 mismatch runs of the offset bench stopped on a time step
too small at node vcm just after the sampling edge, all at slow_cold, in the
CI run of commit f4cd71f. The bench has no XSPICE device, so it ran at the
usual trtol of 7 with no step ceiling. With trtol = 2 and a 5 ns ceiling all
30 runs at slow_cold finished in a signoff sim run, at -2.92 mV at 3 sigma.

5.8 Simulation time against the time CI is given
------------------------------------------------

The CI run of commit f4cd71f took 11365 s, more than the 7200 s that CI is
given. Two periods of frontend at typ with the 0.5 ns ceiling, run by hand,
took 4900 accepted time points a period, 2.7 Newton iterations a point and
6.4 ms an iteration, three quarters of it in the device load of the 551 MOS
transistors, 319 rppd and 29 cap_cmim. A thresh string with its 194-unit
middle span as one resistor ran no faster, and klu saved 4 %. Without the
ceiling the pulse clock took about 1400 time points a period, 62 CPU-s a
period at xtrtol = 2 and 48 CPU-s at xtrtol = 7. The fix of section 5.5
removed the ceiling's cost, the long holds of the settle bench were cut
from 6 us to 3 us, and supply averages five periods in place of ten. In a
signoff sim run at typ the five-period average read 0.7435 mA, against
0.7444 mA over ten in the CI run of commit 70b4f73.

5.9 Step inside a B-source
--------------------------

In the CI run of commit 70b4f73 the settle bench stopped at fast_cold on a
time step too small at 6.49 us, where its B-source input stepped from the
sine to -1.0 FS/2. A step inside a B-source sets no breakpoint, and without
the step ceiling the solver met it in one long step. Every change of level
now takes 20 ns from a pwl, and a signoff sim run of settle at all five
corners finished, with a worst of 0.00015 % at fast_hot. The level steps of
sine93k, 100 ns after a sampling instant, ran at all five corners in that
CI run.

5.10 Solver error on the held value at reltol 1e-3
--------------------------------------------------

With the fixes of sections 2.7 and 4.7 to 4.9 and KLU in place of the
sparse solver, a four-period cut of frontend ran through at reltol 1e-3
at all five corners, at about 19 CPU-s a period at typ. A settle run at
typ at reltol 1e-3 then held the sample at -1.0 FS/2 0.53 mV away from a
run at 1e-4, more than the 0.05 mV that the held value allows for the
solver. Both runs agreed on the Cs voltage within 3 uV up to the flip and
parted during it: Newton's current test scales with reltol, and the flip
moves about 1 pC through the floating summing node, so each time step of
the flip may leave about reltol times that charge behind. At reltol 1e-4
the same run moved by 0.012 mV against 1e-5, so every run is signed off
at 1e-4. A whole frontend record of 21 periods at reltol 1e-3 also stopped
once, at the start of track at 36.02 us. After the switch changes of
sections 4.9 and 6.3 the four-period cut stopped at typ, at the flip at
3.04 us, and at fast_cold, at the start of track at 2.01 us, so the circuit
is not yet free of such steps at reltol 1e-3 and this stays open.

5.11 AC benches back in reset
-----------------------------

The AC benches held the comparators in evaluation, because in reset the
tail of the old cmp_lo had no DC path. With the new comparators held in
evaluation, each latch sat decided in the operating point, which converged
only through ngspice's transient fallback, and one of 150 ratio runs at
fast_cold failed outright in the CI run of commit 0d2eb79. The comparators
now sit in reset in ratio and skew, as in track, where every node has a DC
path.

5.12 sine93k at typ stopped in hold
-----------------------------------

In the CI runs of commits 8adb9b8 and 5faf3bf the sine93k run at typ
stopped on a time step too small at 31.87 us, with the cause unrecorded.
The collapse was on drain_p of cmp_hi in channel 0. That core had decided
low at the sampling edge with out0 at 0.24 V in the lower clamp, below the
threshold of its input device M1. M1, M3 and the drain reset M9 were then
all off, and drain_p floated at its reset level of 3.0 V. From 31.78 us the
-6 dBFS input brought out0 up from the clamp, and the subthreshold current
of M1 emptied the 18 fF node within 90 ns. The last accepted step of 8.4 ns
took drain_p from 1.02 V to 0.31 V at 1.6 uA, and Newton diverged on the
next one. The next largest change in that step was 18 mV, on out0 itself.

The stop itself was chance. A copy with the 100 Ohm input resistor changed
by 0.01 % ran through, with the same 0.71 V step followed by steps of about
1 ns. Before 31.87 us the failing run had passed eight such falls of a
floating drain, four in cmp_hi and four mirrored in cmp_lo, with steps of
0.36 to 0.84 V. Section 2.7 holds for a decided core only while both inputs
sit inside the pair's conduction range.

Each comparator now has a long-channel device ME between its drains. It is
an NMOS with its gate at vdd in cmp_hi and a PMOS with its gate at vss in
cmp_lo. It empties the losing drain within 30 ns of the decision, so the
step runs at its 20 ns ceiling while out0 leaves the clamp. Run by hand on
the netlist of the CI run of commit 5faf3bf with ME added, sine93k at typ
ran through at 41.7 CPU-s a period, against 41.2 for the copy with the
changed input resistor, with equal exp and ovr on all 40 samples and held
values within 0.1 mV. At slow_hot it also ran through with the same exp and ovr as
before. In a standalone test ME moved the trip point by 0.05 mV in cmp_hi
and 0.4 mV in cmp_lo.

5.13 Stops at reltol 1e-3 at fast_cold
--------------------------------------

With the stack nodes of section 4.10 held, the four-period frontend cut at
reltol 1e-3 ran through at typ, at 20 CPU-s a period, and a settle run at
typ at 1e-3, on the circuit of commit 389d277, held its samples within
0.014 mV of a run at 1e-4, where section 5.10 had found 0.53 mV on an
earlier circuit. At fast_cold the cut still stopped at 5.034 us, where the hold ramp
fires phi2, phir opens the S/H reset and the flip switches start to turn
on. The solver had taken a 2.9 ns step on the ramp, the next longer step
failed, and KLU then reported the whole matrix singular, so a device
evaluation had returned NaN. With 10 MOhm from every node to ground the
cut went through, and with 1 GOhm it stopped at the next flip, at
7.035 us. With 10 MOhm only on the nodes of clkgen and the switch drivers,
or only on those of the channel and S/H wiring, it went through, and with
10 MOhm only on the comparators and op-amps it stopped at 2.015 us, where
phir closes the reset. No single node was found. Between phir falling and
the flip switches conducting, about 13 ns, the S/H runs open loop with a
floating summing node, and both stop points lie at the edges of that
window. Signing off stays at reltol 1e-4 until the window is closed.

5.14 Ideal switches of the offset-terms testbench
-------------------------------------------------

The offset_terms bench replaces one switch position at a time by an ideal
switch. With 1 nS of off conductance the ideal switches drained about 2 fC
from the floating plates before the flip, and a track term read -0.14 mV.
They now leak 1 pS. The sampling edge also leaves a glitch of about 20 mV
on phi1 and phi1_n, coupled through the plates and track switches of the
four channels. Copied into a slice with an ideal bottom plate, that glitch
moved the held value by 0.16 mV, so the slices take clock copies that
snap to the rails. Once the array was drawn, the bench carried seven
extracted arrays, those of the core and of six slices, and it stopped on a
time step too small at the first sampling edge at typ and at fast_hot,
with the trouble at an inner ladder node or at vcm_return. On the
schematic array it runs, so it runs outside CI, in sweeps/offset_terms.toml
on the schematic array, until that is traced.

5.15 Cost of a whole-circuit period
-----------------------------------

A period of the whole circuit costs about 40 CPU-s at typ at reltol 1e-4,
against the 20 of the budget. A profile of a five-microsecond frontend cut
at typ put 60 % of the time in the PSP evaluation of the MOS devices and
7 % in the rppd model. Of the about 940 accepted points of a period, 855
fall in the 140 ns that follow the two clock edges, where some forty
events follow one another (level shifter, clock phases, comparators,
controller, switch drivers, flip) at roughly ten points each, and a
quarter of all attempted points are rejected. The points an event takes
do not depend on its edge rate, and 1 ns clock edges in place of 200 ps
left the count unchanged. Ideal pwl sources in place of clkgen cut the
Newton iterations by 12 % only. At reltol 1e-3 the same cut takes half the
points and half the time, and a settle run there holds its samples within
0.05 mV of a run at 1e-4, but the run is not robust at fast_cold
(section 5.13). Sections 5.2, 5.8, 5.10 and 4.10 record the earlier
attempts. The budget is listed as open until the circuit runs at 1e-3 at
every corner.

5.16 Solver stops at reltol 1e-3 traced to the floating plates
--------------------------------------------------------------

On the circuit of commit 79fa63d the four-period frontend cut at reltol
1e-3 ran through at all five corners, at about 12 CPU-s a period, but the
full benches did not. sine93k stopped at fast_cold at 3035.66 ns, at
slow_hot at 6022.2 ns and at typ at 19043.2 ns, and frontend at fast_cold
at 11035.7 ns, each on a time step too small with KLU finding the matrix
singular. A wrapper around the PSP evaluation, used for this trace only,
logged every Newton iterate. At fast_cold a 5.2 ns step straddled the
threshold of the hold delay cell and converged after 19 iterations, was
rejected by the truncation error, and the retry started from its switched
solution, where on_n overshot to 33.6 V in the first iterate. The plates
of channel 3, whose only capacitance to ground in the extracted array is
about 9 fF, followed it to 27 and 32 V, a gain-stage output went to
-16 V, and PSP returned NaN. At slow_hot a 1.37 ns step through the phi1
delay cell pushed the plates to -4.4 and -5.7 V. Iterates beyond the rails
on clock nets (up to 148 V on phi1_n) occur at every delay-cell event of
every period and are normally recovered, so a run turns fatal only when one
reaches the floating plate pair, which the 1 pF between the plates keeps
moving together with any gate kick. A long-channel reader, a
resistor-loaded first stage of low gain, resistive feedback from each
reader to its ramp and a Miller capacitor across each reader all left
overshoots of 18 to 466 V. With 200 fF from every plate to ground the two
fast_cold and slow_hot cuts ran through, but that load is not in the
circuit and would add to the sampling lag. Method trap stopped at 7.04 us
at typ even at 1e-4. A profile of one period at typ and 1e-4 with
stops every 10 ns put 322 accepted points and 98 rejected ones in the
10 ns after the sampling edge, where the eight comparators regenerate, and
about 600 points in the 30 ns after the rising edge, and the rejected
fraction of 40 % stayed the same with the controller replaced by fixed
sources. Every run stays signed off at reltol 1e-4.

6 Sampling and its judge
========================

6.1 Ramp judged with the wrong delay
------------------------------------

The sample on the steep ramp through the gain-8 threshold read 12.6 and
25.8 mV low at fast_hot and slow_hot. The judge took the delay to the
gain-8 op-amp output, so another channel's static error and the lag of the
sampling switches entered the ideal. It now checks hold against the
selected channel's own Cs sample, and that sample against its ideal with
the delay to its own Cs voltage. In a three-sample cut at slow_hot that
sample read -6.3 mV.

6.2 Sampling lag behind the live output
---------------------------------------

The comparators read the live gain-stage output 0.3 ns after the sampling
edge, while the Cs voltage lags it by 2.1 ns at typ and 5.4 ns at
slow_hot, so on the 0 dBFS slope at 93 kHz the flag is read up to 27 mV
away from the held value. The lag is the RC of the 1 pF Cs with the
bottom-plate NMOS and the top-plate gate in series. Widening the top-plate
gate from 4/8 um to 19/38 um cut the lag at slow_hot only to 4.32 ns, added
about 50 fF to each of phi1 and phi1_n, and moved the sample at the
top-plate opening by up to 3 mV, so it was not kept. The bottom-plate
switch cannot be widened, because its lag times its input-referred
injection is fixed near 1.9 mV ns, against 0.07 mV ns for both budgets.
Closing the lag needed charge dummies on the wide switches (section 6.8).

6.3 Switch charge on the summing node
-------------------------------------

The frontend judge, once it held the hold against the selected channel's
own sample, showed the flip and the S/H adding -6 to -9 mV at the output
at fast_hot and -3 to -5 mV at slow_hot, and the sample on the ramp
through the gain-8 threshold read -12.76 mV at fast_hot, -9.23 mV of it
from the flip. The flip bottom switch and the S/H reset switch were the
2 um NMOS of the bottom plate. The channel charge of the first stays on
the floating summing node while it is on, and half that of the second
lands there when it opens, each a few millivolts at the output. Both are
now a switch of minimum width of their own, sumswitch. Their 8 kOhm puts a
pole near 40 MHz with the S/H input, and the S/H phase margin at fast_hot
fell from 73.6 to 68.4 deg. The nominal offset at fast_hot moved from
-0.75 to -0.21 mV.

6.4 Wide sampling switches and the comparator read
--------------------------------------------------

Seven 2 um units on the bottom plate and six fingers of the track switch
cut the Cs lag to 0.34 ns at typ and 0.84 ns at slow_hot. The bottom
units left about 20 fC on the plate, and a dummy unit with a 3.8 fF
capacitor on a clock about a nanosecond after the sampling edge took most
of it back, to within -0.18 to +0.20 mV input-referred over the corners.
In a CI run of commit f31d779 on a clean clone, stopped once the frontend
bench had finished, that bench missed 3 to 10 samples at every corner. At fast_cold the gain-1 output of the 1.05 FS/2
sample dipped by 35 mV as the seven units opened and by 60 mV more as the
wide track switch opened, for about 5 ns, while the comparators read it,
and the sample was held with ovr = 0. The same run also read the Cs
voltage 20 ns after the edge, where the top plate's own switch charge had
moved top minus bottom by up to 9 mV (section 6.7). With up to 5 uV less
noise margin at 125 C besides, the wide switches were taken out again.
Section 6.8 gives the dummies on a complementary clock that replaced them.

6.5 Charge of the flip switch
-----------------------------

The flip bottom switch kept about 1.9 fC on the summing node through hold,
-0.25 mV at typ and -0.35 mV at fast_hot input-referred. An equal
sumswitch on the bottom plate, clocked by on_n, now releases the same
charge as the flip switch takes it, and the term reads under 0.001 mV.

6.6 Charge of the S/H reset switch
----------------------------------

The reset switch leaves part of its channel on the summing node when phir
falls, +0.13 mV at typ and +0.18 mV at fast_hot. A gate resistor in
sumswitch slowed the edge, but the switch is the S/H feedback path while it
opens, so 200 kOhm gave +0.116 and +0.157 mV and 800 kOhm +0.18 and
+0.41 mV.

A half-width dummy on the summing node, sumdummy, now takes that charge
back. It is driven by phi2, which rises as phir falls, so it forms its
channel while the reset switch releases its own. The term reads +0.007 to
+0.018 mV, +0.012 mV at typ and +0.015 mV at fast_hot. Through hold the
dummy sits on the virtual ground with a fixed charge, and with vin at vcm
and 0.1 V to either side the term read the same within 0.01 uV. The S/H
phase margin at fast_hot stays at 68.4 deg.

6.7 Sample read after the top plate opened
------------------------------------------

The frontend judge read the Cs voltage 20 ns after the sampling edge, once
both plates had opened. The top plate's own switch charge lands on the top
plate when it opens, and through the plates' parasitics it moves top minus
bottom, though not the bottom plate's charge that the flip carries. With
the six-finger track switch of section 6.4 that read up to 9 mV off, so
the flip seemed to lose 12 mV that the held value never lost. The judge
now reads the sample 0.3 ns before phi1 falls, after the bottom plate has
opened, and the frontend deck records phi1.

6.8 Sampling switches with complementary dummies
------------------------------------------------

Ten 2 um units on the bottom plate and a track switch of four fingers now
hold the Cs lag at 0.79 ns at slow_hot and 0.33 ns at typ. clkgen drives
the bottom-plate dummies from phi1e_n, an inverter of phi1e that rises
50 ps after phi1e falls at typ and 110 ps at slow_hot. The units are then
off before the dummies close, and every dummy takes its charge from the
plate. The track dummy is a tgate of two fingers on the output side, with
its gates on phi1_n and phi1.

A dummy of half the switch width took back too much. As the units open
they give most of their channel to vcm_return, which is driven from
1 Ohm, so four dummy units on eight left -0.70 mV input-referred at typ.
The next table gives the bottom-plate term of ten units for three dummies,
from the offset_terms bench on the schematic array.

.. list-table::
   :header-rows: 1

   * - Dummy
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - none
     - +4.08 mV
     - +3.16 mV
     - +3.28 mV
     - +4.80 mV
     - +5.28 mV
   * - four units
     - +0.01 mV
     - +0.32 mV
     - +0.42 mV
     - -0.91 mV
     - -0.41 mV
   * - two units and 4.4 fF
     - +0.003 mV
     - -0.10 mV
     - +0.003 mV
     - -0.30 mV
     - +0.19 mV

The dummy units take back charge that grows with the gate overdrive, and
a capacitor from phi1e_n charge that follows vdd alone. Two units and
4.4 fF are the least-squares fit of both to the term without a dummy over
the five corners. The rest is a change with temperature at the fast
corners that neither follows, against +0.35 to +0.67 mV for the single
switch before.

Between the units opening and the dummies closing the gain-stage outputs
dip by up to 45 mV for about 60 ps at fast_cold, overshoot by 14 mV at
0.13 ns and are back within 5 mV 0.3 ns after the edge. With the single
switch they sat 7 to 19 mV low over the same time. The gain-1 comparator
of the 1.05 FS/2 sample decided 1.45 ns after the edge, against 1.64 ns
before.

With the top plates still opened 3 ns after the edge, a seven-sample cut
of frontend at fast_cold marked six samples off their ideal by up to
12 mV, while their held values stayed within 7.3 mV. The judge reads the
Cs voltage 0.3 ns before phi1 falls, when the comparators' kick had pulled
the gain-8 output down by about 90 mV. The twelve devices on the bottom
plate raise its parasitic capacitance to about 45 fF, so the bottom plate
followed the top 4.5 % short and the Cs voltage read 4 mV low, against
1 mV before. The top plates now open 8.8 ns after the
edge at fast_cold, about 10.6 ns at typ and 12.8 ns at slow_hot, once the
comparators have decided and the outputs have recovered. As they open the
outputs still dip by up to 90 mV at fast_cold, because phi1_n lags phi1
by about 0.3 ns, but no comparator is deciding then. A signoff sim run of
frontend then marked no bad sample at fast_cold and at slow_hot, with the
largest error of a sample against its ideal at -8.3 mV and -8.1 mV.

The clocks carry the wider gates. phi1e drives about 230 fF, phi1e_n
85 fF, phi1 360 fF and phi1_n 440 fF by estimate, and their drivers in
clkgen were widened to match. The gain-stage phase margin at fast_cold fell from 62.1
to 60.8 deg.


7 Model and its benches
=======================

7.1 vcm_return taken before the bottom plates opened
----------------------------------------------------

The first model bench on the circuit of commit 1c7ea4c read 1.24 mV
between model and transistors at typ, with the model 0.7 to 1.2 mV high on
every sample, the two fitting samples included. The fit took vcm_return
at the clk edge, while the model samples it 0.94 ns later, as the bottom
plates open and their charge pulls it down by about 0.9 mV through its
1 Ohm source. The fit now takes vcm_return at that instant, and the same
record read 0.58 mV.

7.2 Comparator trip points read without a source capacitor
----------------------------------------------------------

The first trip deck drove each comparator from 1 kOhm alone, and cmp_hi
never set its flag 10 mV above its threshold, while cmp_lo kept its first
decision. The threshold filter of each comparator is sized to cancel the
kickback of a gain-stage output loaded by Cs, so without that load the
kick on the input outweighed the overdrive. Each input now sees 1 kOhm and
a 1 pF cap_cmim, and the decisions change 4.5 mV above the high tap and
3.5 mV below the low one at typ.

7.3 Recovery waveform written from a control block
--------------------------------------------------

A control block with run and wrdata in the recovery deck, added to give
the datasheet its recovery plot, made ngspice evaluate the deck's
measurements a second time, where the parameter measures failed, and the
row read nothing. The deck is unchanged, and the plot takes the gain-8
output of the model bench's record leaving its upper rail.

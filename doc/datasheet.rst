.. ----------------------------------------------------------------------------
.. datasheet.rst -- kinrange floating-point sampling front end
.. ----------------------------------------------------------------------------

==========================================
kinrange floating-point sampling front end
==========================================

1 Design
========

kinrange samples one vibration channel at 500 kS/s in IHP SG13G2 and hands
the chip's 10-bit converter a held sample between 0.5 V and 2.5 V together
with a 2-bit exponent. An R-2R ladder splits the input into four taps, and
four identical gain-of-8 stages make channels of gain 8, 4, 2 and 1. All
four are sampled on one falling clock edge, and the channel of highest gain
that stays in range is flipped onto the output by a sample-and-hold
amplifier. The gain is chosen for every sample, so an impact is converted
without a loop that has to catch up, and the converter gains 18 dB of
dynamic range. The architecture follows J. Piper, *Floating-Point
Analog-to-Digital Converter*, doctoral thesis, Lund University, 2004,
section 3.5.

The analog blocks are hand-written SPICE subcircuits in spice/, the
exponent controller is SystemVerilog (rtl/expctl.sv), and the ladder, the
feedback dividers and the sampling capacitors are one matched array drawn
by layout/array.py. Every transistor figure below simulates the extracted
array with the other blocks on their schematics.

2 Ports
=======

The table lists the pins of the top level, spice/kinrange.spice.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vin
     - input
     - vcm +/- 1 V full scale
     - Signal, from a source of 100 Ohm or less
   * - vcm
     - input
     - 1.5 V
     - Quiet reference of the S/H amplifier, carries no DC current
   * - vcm_return
     - input
     - 1.5 V
     - Return of the ladder and the dividers, and the bottom plates' reference
   * - vrefp, vrefn
     - input
     - 2.5 V, 0.5 V
     - Converter references, which set the comparator thresholds at vcm +/- 0.970 V
   * - ibias
     - input
     - 10 uA
     - Bias current
   * - clk
     - input
     - 1.2 V logic
     - 500 kHz sampling clock, sampling on its falling edge
   * - rst_n
     - input
     - 1.2 V logic
     - Asynchronous reset of the controller, asserted low
   * - hold
     - output
     - vcm +/- 1 V
     - Held sample, loaded by the converter's 1 pF
   * - exp1, exp0
     - output
     - 1.2 V logic
     - Exponent, 0 for gain 8 up to 3 for gain 1
   * - ovr
     - output
     - 1.2 V logic
     - Input beyond full scale on the gain-1 channel, or a sample taken in reset
   * - vdd, vddd, vss
     - supply
     - 3.3 V, 1.2 V, 0 V
     - Analog supply, controller supply and ground

3 Timing
========

The period is 2000 ns. The table gives the edges inside one period, counted
from the falling clk edge at which vin is sampled, as the clock generator
makes them at typical.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0 ns
     - clk falls, phi1e falls and the bottom plates open (sampling instant)
   * - 0.3 ns
     - phic rises and the eight comparators decide on the live gain-stage outputs
   * - about 10 ns
     - phi1 falls and the top plates open, after the comparators have decided
   * - about 35 ns
     - clk_sel rises, and the controller registers the flags and drives sel, exp and ovr
   * - about 52 ns
     - phi2 rises, and the selected capacitor is flipped onto the S/H amplifier
   * - 300 ns to 1000 ns
     - hold, exp and ovr are valid for the converter
   * - 1000 ns
     - clk rises, the comparators reset, phi2 falls, and tracking starts again

4 Normal operation
==================

Between 300 ns after the sampling edge and the next rising clk edge, hold
carries vcm + a 2^(3 - exp) (vin - vcm_return), with a = 32/33 set by the
ladder. The controller selects the channel after the highest one whose
output left the window vcm +/- 0.970 V, and gain 1 when gain 2 or gain 1
did. The table gives the selection.

.. list-table::
   :header-rows: 1

   * - Highest overranged channel
     - Selected channel
     - exp
     - ovr
   * - none
     - gain 8
     - 0
     - 0
   * - gain 8
     - gain 4
     - 1
     - 0
   * - gain 4
     - gain 2
     - 2
     - 0
   * - gain 2
     - gain 1
     - 3
     - 0
   * - gain 1
     - gain 1
     - 3
     - 1

The figure gives the held output and the exponent against the input, from
the real-number model at typ with its parameters from the CI run of commit
1d7c797. Each change of exponent halves the gain, so for every input above
1/8 of full scale the held output stays between about 0.49 FS/2 and
0.97 FS/2 of vcm.

.. figure:: transfer.png

   Held output and exponent against input (model, CI run of commit 1d7c797)

5 Results
=========

The rows of the specification and the project's own rows were judged in
the CI run of commit 1d7c797 on a clean clone, at the five corners of
the table below and over 30 fixed-seed mismatch samples where a row asks
for them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - typ
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 3.0 V
     - 125 C
     - wcs
   * - fast_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 3.6 V
     - 125 C
     - bcs

The next table gives every row at every corner. Mismatch rows give both
ends of the 3-sigma band, noise is the .noise estimate at 125 C, and the controller
rows run once. signoff labels every transistor figure "schematic", but
each transistor bench simulates the extracted array with the other blocks
on their schematics, and the model rows come from the real-number model.
Every binding row is met. The stretch rows offset_stretch and snr are
missed at some corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Netlist
   * - function_typ
     - at most 0 samples
     - 0
     -
     -
     -
     -
     - schematic
   * - function
     - at most 0 samples
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - held_peak
     - at most 1 FS/2
     - 0.9551
     - 0.9569
     - 0.9573
     - 0.9544
     - 0.9528
     - schematic
   * - held_floor
     - at least 0.45 FS/2
     - 0.5129
     - 0.515
     - 0.498
     - 0.5156
     - 0.5083
     - schematic
   * - gain_ratio
     - at least -0.5, at most 0.5 %
     - -0.4485 to 0.3935
     - -0.4486 to 0.3935
     - -0.4488 to 0.3938
     - -0.4481 to 0.3932
     - -0.4485 to 0.3935
     - schematic
   * - offset
     - at least -4, at most 4 mV
     - -2.093 to 1.907
     - -2.049 to 1.743
     - -2.278 to 1.892
     - -2.182 to 1.727
     - -2.178 to 2.121
     - schematic
   * - settling
     - at most 0.05 %
     - 5.183e-05
     - 1.558e-05
     - 0.0002359
     - 0.0002578
     - 0.002328
     - schematic
   * - skew
     - at most 1 ns
     - 0.1268
     - 0.1449
     - 0.1423
     - 0.1113
     - 0.1076
     - schematic
   * - noise
     - at most 100 uV rms
     - 88.88
     - 86.32
     - 86.32
     - 92.23
     - 92.23
     - schematic
   * - supply_current
     - at most 1.6 mA
     - 0.8105
     -
     -
     -
     -
     - schematic
   * - gain_stage_stability
     - at least 45 deg
     - 68.43
     - 73.31
     - 73.87
     - 60.57
     - 63.79
     - schematic
   * - sha_stability
     - at least 45 deg
     - 76.98
     - 81.26
     - 71.83
     - 76.63
     - 68.37
     - schematic
   * - model_agreement
     - at most 2 mV
     - 0.5751
     - 0.3085
     - 0.2481
     - 0.5324
     - 0.8435
     - schematic
   * - snr
     - at least 55 dB (stretch)
     - 55.45
     - 55.51
     - 54.8
     - 53.29
     - 55.92
     - schematic
   * - offset_stretch
     - at least -2, at most 2 mV (stretch)
     - -2.093 to 1.907
     - -2.049 to 1.743
     - -2.278 to 1.892
     - -2.182 to 1.727
     - -2.178 to 2.121
     - schematic
   * - logic_bench
     - at most 0 checks
     - 0
     -
     -
     -
     -
     - configured
   * - logic_reset
     - at most 0 outputs
     - 0
     -
     -
     -
     -
     - configured
   * - flow_violations
     - at most 0 violations
     - 0
     -
     -
     -
     -
     - configured
   * - flow_setup_slack
     - at least 0 ns
     - 8.237
     -
     -
     -
     -
     - configured
   * - flow_hold_slack
     - at least 0 ns
     - 0.1205
     -
     -
     -
     -
     - configured
   * - recovery
     - at most 2 mV
     - 0.3784
     - 0.1973
     - 1.096
     - 0.09087
     - 0.3907
     - schematic
   * - hold_drift
     - at most 0.5 mV
     - 0.07005
     - 0.06327
     - 0.08928
     - 0.07705
     - 0.0837
     - schematic
   * - reset_hold
     - at least 0 V
     - 0.7362
     - 0.4345
     - 0.4342
     - 1.037
     - 1.036
     - schematic
   * - reset_marks
     - at most 0 samples
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - sampling_lag
     - at most 1 ns
     - 0.3348
     - 0.4363
     - 0.789
     - 0.1763
     - 0.3165
     - schematic

Figures of the CI run of commit 1d7c797. The recovery figures compare
against a lower reference inside the clamp, and from the lower rail the
row is failing against the stage's linear response (section 7).


The margins to the limits are smallest for the gain ratio (0.449 % of
0.5 % at slow_hot), the noise (92.2 uV of 100 uV at fast_cold) and the
offset (2.28 mV of 4 mV at slow_hot). The next figure shows every binding
row against corner with its limit, both ends of the 3-sigma band for the
mismatch rows.

.. figure:: rows_by_corner.png

   Figure of each binding row against corner (CI run of commit 1d7c797;
   transistor rows on the extracted array with the other blocks on their
   schematics, model_agreement from the model)

6 Dynamic range
===============

The real-number model in model/ carries the dynamic-range records, which
are too long for the transistor benches. At each corner the bench model
takes the gain, offset, lag and delay of each channel, the S/H gain and
offset, the aperture delay, the rails and the dead time from a transient
run of the core with its clock generator, the bandwidth and the noise of
each channel from .ac and .noise runs, and the trip points of the
comparators from a comparator run. It then runs the model on the input of
that transient, without noise, and compares the gain-8 held output with
the transistors over ten in-range samples. The table gives the model's
figures in the CI run of commit 1d7c797.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model against transistors
     - SNR, 0 dBFS
     - SNR, -6 dBFS
     - SNR, -12 dBFS
     - SNR, -18 dBFS
   * - typ
     - 0.575 mV
     - 56.5 dB
     - 55.5 dB
     - 55.5 dB
     - 56.3 dB
   * - slow_cold
     - 0.309 mV
     - 55.9 dB
     - 55.5 dB
     - 56.0 dB
     - 56.8 dB
   * - slow_hot
     - 0.248 mV
     - 55.6 dB
     - 54.8 dB
     - 55.5 dB
     - 55.6 dB
   * - fast_cold
     - 0.532 mV
     - 54.7 dB
     - 53.3 dB
     - 54.0 dB
     - 54.7 dB
   * - fast_hot
     - 0.844 mV
     - 57.6 dB
     - 56.3 dB
     - 56.5 dB
     - 55.9 dB

The SNR takes a coherent 93 kHz record of 2048 samples with the noise
draws on, quantises the held value to a 10-bit mantissa over 0.5 V to
2.5 V, and scales it by the exponent. From full scale down to -18 dBFS it
stays within 1.5 dB of its best at every corner, where a 10-bit converter alone would
lose 18 dB. The stretch row snr (55 dB) is missed at fast_cold and
slow_hot, where the noise of the gain stage and kT/C, about 0.63 mV at
the sample, comes close to the quantisation noise. The next figure gives
the SNR against input level beside an ideal 10-bit converter.

.. figure:: snr.png

   SNR against input level (model at typ, CI run of commit 1d7c797)

7 Overrange recovery
====================

The gain stages clamp at 0.23 V and 3.14 V. From the upper rail the gain-8
stage leaves its clamp within a fraction of a nanosecond, and from the
lower rail it enters the range with a tail below its linear response. The
own row recovery compares the first in-range gain-8 sample on a 0 dBFS
sine from either rail with the same stage on a copy of the sine clipped
short of the rail, and reads at most 1.10 mV at slow_hot against 2 mV in
the CI run of commit 1d7c797, with the extracted array. It takes its lower
reference from a copy clipped at 0.30 V, inside the lower clamp's floor at
slow_hot, which shares the clamp's tail. Against the stage's linear
response the first in-range gain-8 sample after the lower rail is failing
the 2 mV row at slow_hot, typ, slow_cold and fast_hot, and after the upper
rail it holds. The figure shows the gain-8 output of the model's fitting
record leaving its upper rail on a 0.5 V/us input, against the linear
stage that the model's parameters describe. The step near 6020 ns is the
top plate reconnecting the previous sample to the output as tracking
starts, about 20 ns after the rising clk edge.

.. figure:: recovery.png

   Gain-8 stage leaving its upper rail (transistors with the extracted
   array, CI run of commit 1d7c797)

8 Reset
=======

rst_n clears the controller's registers at once. From then until the first
clk_sel after rst_n rises, the gain-1 capacitor is flipped, so the S/H
stays in closed loop, and exp = 3 with ovr = 1 marks the sample as not
valid, as the converter treats an input beyond full scale. The reset bench
asserts rst_n in the middle of a run and holds both the hold voltage
within 0.3 V of the rails (reset_hold) and the marks of every sample around
it (reset_marks).

9 Exponent controller
=====================

rtl/expctl.sv registers the eight flags on clk_sel and decodes sel, exp
and ovr from the registers alone. tb/expctl_tb.sv drives every flag
pattern, flags that change in the same time step as the clk_sel edge and
a reset in the middle of a period against its own model of the selection
rule, and tb/expctl_reset_tb.sv watches every output bit from rst_n
falling with all inputs unknown at power-up. tb/logic.py runs both on the
RTL and on the gates that Yosys maps to the kit's typical Liberty, with
the kit's cell models stripped of their timing for Icarus.

The stock OpenROAD flow routes the controller on a 140 um square with the
platform's slow and fast Liberty, a 5 % derate, and sel, exp and ovr
constrained to 10 ns after clk_sel. The table gives the figures of the CI
run of commit 1d7c797.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Failed checks of the self-checking testbench (455 checks on each view)
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Routing, DRC and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow corner
     - 8.24 ns
     - at least 0
   * - Worst hold slack, fast corner
     - 0.12 ns
     - at least 0

The KLayout DRC takes the platform's minimal deck without its density
rules. Those 13 rules judge the global density of a whole chip and its
800 um windows, where the block's fill joins the chip's, and flow/run.py
prints their markers for the record.

10 Matched array
================

The ladder, the four feedback dividers and the four sampling capacitors
are one cell of 293.0 um by 326.1 um (0.0956 mm2), drawn by
layout/array.py. Each divider is a common-centroid block of its own
between dummies and shield lines, with its return on Metal4 joined only at
the pin. signoff/array.toml judges the cell alone: DRC and LVS pass, the
divider gains lie within 0.012 % of 8 against 0.05 %, and the first-moment
delays of the dividers within 0.13 ns against 0.22 ns. The layout fault
lead_cap_on_inn is caught by LVS.

.. figure:: array_layout.png

   Layout of the matched array

11 Open items
=============

The budgets of the design plan that are not met stand on signoff/pending.
A whole-circuit period costs 15.2 CPU-s at typ against 12 in a signoff sim
run of commit 3d6c3fb alone on the idle machine, with about 5 Newton
iterations per accepted point against 4, and in the CI run of commit
606656f make test took 43 minutes and 219 CPU-minutes against 30 minutes
and 200 CPU-minutes. At reltol 1e-3 the full benches stop where a Newton
iterate carries a switch-gate overshoot into the floating sampling plates,
so every run is signed off at 1e-4. The bottom-plate switch term of the
offset reads up to -0.30 mV at fast_cold against 0.1 mV. doc/failures.rst
records each attempt. From the lower rail the own row recovery is failing
against the stage's linear response (section 7).

* reset -- controller reset in the middle of a run

* ----------------------------------------------------------------------------
* reset.sp -- controller reset in the middle of a run
* ----------------------------------------------------------------------------
* rst_n falls at 3500 ns, in the hold of the sample taken at 3000 ns, and
* rises at 6500 ns, in track, so the sample taken at 5000 ns lies wholly
* inside reset. The samples read by the converter at 4000 and 6000 ns must
* be marked exp = 3 with ovr = 1, those at 2000 and 8000 ns must read as
* valid gain-8 samples, and hold must stay inside 0.3 V to vdd - 0.3 V.

.include harness.spice

* ============================================================================
* Stimulus
* ============================================================================
* A steady 0.1 FS/2 is a gain-8 input with 0.19 V of margin to its
* threshold, so valid samples read exp = 0 and ovr = 0.

Vsig vin_source 0 1.6

* The clock is a pwl with 200 ps edges, as in frontend.
Vclk clk_source 0 pwl(0 {vddd}
+ 1000n {vddd} 1000.2n 0 2000n 0 2000.2n {vddd}
+ 3000n {vddd} 3000.2n 0 4000n 0 4000.2n {vddd}
+ 5000n {vddd} 5000.2n 0 6000n 0 6000.2n {vddd}
+ 7000n {vddd} 7000.2n 0 8000n 0 8000.2n {vddd})

* ============================================================================
* Reset
* ============================================================================
* rst_n is asserted in the hold of the sample taken at 3000 ns and released
* in the track before the sample taken at 7000 ns.

Vrst rst_source 0 pwl(0 0 300n 0 300.2n {vddd} 3500n {vddd} 3500.2n 0 6500n 0 6500.2n {vddd})

* ============================================================================
* Run
* ============================================================================
* The window starts at 500 ns, once the supplies and the S/H have come up
* from the uic start at 0 V. Each mark is read 10 ns before the converter
* samples hold.

.save v(hold) v(exp0) v(exp1) v(ovr) v(rst_n)
.tran 20n 8000n uic

.meas tran hold_min_v     min v(hold) from=500n to=8000n
.meas tran hold_max_v     max v(hold) from=500n to=8000n
.meas tran hold_margin_v  param='min(hold_min_v - 0.3, vdd - 0.3 - hold_max_v)'

.meas tran marks_before   find par('max(v(exp0), max(v(exp1), v(ovr)))') at=1990n
.meas tran marks_asserted find par('min(v(exp0), min(v(exp1), v(ovr)))') at=3990n
.meas tran marks_inside   find par('min(v(exp0), min(v(exp1), v(ovr)))') at=5990n
.meas tran marks_after    find par('max(v(exp0), max(v(exp1), v(ovr)))') at=7990n
.meas tran bad_marks      param='(marks_before > 0.2 * vddd) + (marks_asserted < 0.8 * vddd) + (marks_inside < 0.8 * vddd) + (marks_after > 0.2 * vddd)'

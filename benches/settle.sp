* settle -- held output at the end of hold against a long hold

* ----------------------------------------------------------------------------
* settle.sp -- held output at the end of hold against a long hold
* ----------------------------------------------------------------------------

.include harness.spice

* ============================================================================
* Stimulus
* ============================================================================
* Samples at 1000, 3000 and 7000 ns take -1.0, +0.115 and -1.0 of FS/2, so
* the hold steps about +1.8 V and then -1.8 V. After each of the last two
* samples the clock stays low for 3 us: until 4000 or 8000 ns the hold is
* exactly that of a normal period, and at the end of the long hold it gives
* the final value. A 93 kHz sine of 0.9 FS/2 runs through both holds, so
* ladder current flows in vcm_return while hold is read against ground.
* Every change of level takes 20 ns from a pwl, since a step inside a
* B-source sets no breakpoint and stopped a run at fast_cold on a time step
* too small.

Vlevel level  0 pwl(0 -1.0 1100n -1.0 1120n 0.115 3100n 0.115 3120n 0
+ 6500n 0 6520n -1.0 7100n -1.0 7120n 0)
Vsine  weight 0 pwl(0 0 3100n 0 3120n 1 6500n 1 6520n 0 7100n 0 7120n 1)
Bsig vin_source 0 v = 1.5 + v(level) + v(weight) * 0.9 *
+ sin(2*pi*93k*(time - (time < 7.1u ? 3.1u : 7.1u)))

* The clock is a pwl with 200 ps edges, as in the other whole-circuit
* benches.
Vclk clk_source 0 pwl(0 {vddd} 1000n {vddd} 1000.2n 0 2000n 0 2000.2n {vddd}
+ 3000n {vddd} 3000.2n 0 6000n 0 6000.2n {vddd} 7000n {vddd} 7000.2n 0)

* Reset is released at 300 ns, once the supplies are up.
Vrst rst_source 0 pwl(0 0 300n 0 300.2n {vddd})

* ============================================================================
* Run
* ============================================================================

.tran 20n 10u uic
.meas tran rise_normal  find v(hold) at=3990n
.meas tran rise_final   find v(hold) at=5990n
.meas tran fall_normal  find v(hold) at=7990n
.meas tran fall_final   find v(hold) at=9990n
.meas tran rise_err_pct param='100 * abs(rise_normal - rise_final) / abs(rise_final - 1.5)'
.meas tran fall_err_pct param='100 * abs(fall_normal - fall_final) / abs(fall_final - 1.5)'
.meas tran settle_err_pct param='max(rise_err_pct, fall_err_pct)'

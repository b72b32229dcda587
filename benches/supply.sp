* supply -- average current from vdd over five running periods

* ----------------------------------------------------------------------------
* supply.sp -- average current from vdd over five running periods
* ----------------------------------------------------------------------------

.include harness.spice

* ============================================================================
* Stimulus
* ============================================================================
* A 93 kHz sine at -6 dBFS walks through every exponent. The first period
* is start-up and is left out of the average.

Bsig vin_source 0 v = 1.5 + 0.5 * sin(2*pi*93k*time)

* The clock is a pwl with 200 ps edges. A pulse source stopped runs on a
* time step too small at the breakpoint of its fourth falling edge, and a
* smooth clock without breakpoints needed a 0.5 ns step ceiling.
Vclk clk_source 0 pwl(0 {vddd}
+ 1000n {vddd} 1000.2n 0 2000n 0 2000.2n {vddd}
+ 3000n {vddd} 3000.2n 0 4000n 0 4000.2n {vddd}
+ 5000n {vddd} 5000.2n 0 6000n 0 6000.2n {vddd}
+ 7000n {vddd} 7000.2n 0 8000n 0 8000.2n {vddd}
+ 9000n {vddd} 9000.2n 0 10000n 0 10000.2n {vddd}
+ 11000n {vddd} 11000.2n 0 12000n 0 12000.2n {vddd})

* Reset is released at 300 ns, once the supplies are up.
Vrst rst_source 0 pwl(0 0 300n 0 300.2n {vddd})

* ============================================================================
* Run
* ============================================================================

.tran 20n 12u uic
.meas tran supply_ma avg par('-1000 * i(Vdd)') from=2u to=12u

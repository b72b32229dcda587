* demo -- first seven samples of the exponent staircase

* ----------------------------------------------------------------------------
* demo.sp -- first seven samples of the exponent staircase
* ----------------------------------------------------------------------------

.include harness.spice

* ============================================================================
* Stimulus
* ============================================================================
* Sample n is taken at 1000 + 2000 n ns. Levels relative to vcm: 0.05, 0.1,
* 0.2, 0.4, 0.8, 0.95 (ovr low) and 1.05 (ovr high) of FS/2, the start of
* the frontend bench's staircase, one sample for each exponent and both
* sides of the overrange threshold.

Vsig vin_source 0 pwl(
+ 0n 1.5500 1100n 1.5500 1120n 1.6000 3100n 1.6000 3120n 1.7000 5100n 1.7000
+ 5120n 1.9000 7100n 1.9000 7120n 2.3000 9100n 2.3000 9120n 2.4500 11100n 2.4500
+ 11120n 2.5500 15000n 2.5500 )

* The clock is a pwl with 200 ps edges. A pulse source stopped runs on a
* time step too small at the breakpoint of its fourth falling edge, and a
* smooth clock without breakpoints needed a 0.5 ns step ceiling.
Vclk clk_source 0 pwl(0 {vddd}
+ 1000n {vddd} 1000.2n 0 2000n 0 2000.2n {vddd}
+ 3000n {vddd} 3000.2n 0 4000n 0 4000.2n {vddd}
+ 5000n {vddd} 5000.2n 0 6000n 0 6000.2n {vddd}
+ 7000n {vddd} 7000.2n 0 8000n 0 8000.2n {vddd}
+ 9000n {vddd} 9000.2n 0 10000n 0 10000.2n {vddd}
+ 11000n {vddd} 11000.2n 0 12000n 0 12000.2n {vddd}
+ 13000n {vddd} 13000.2n 0 14000n 0 14000.2n {vddd})

* Reset is released at 300 ns, once the supplies are up.
Vrst rst_source 0 pwl(0 0 300n 0 300.2n {vddd})

* ============================================================================
* Run
* ============================================================================

.control
save v(vin_source) v(hold) v(exp0) v(exp1) v(ovr) v(xdut.phi1e) v(xdut.phi1)
+ v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3)
+ v(xdut.top0) v(xdut.top1) v(xdut.top2) v(xdut.top3)
+ v(xdut.bottom0) v(xdut.bottom1) v(xdut.bottom2) v(xdut.bottom3)
tran 20n 14.2u uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata frontend.txt v(vin_source) v(hold) v(exp0) v(exp1) v(ovr) v(xdut.phi1e) v(xdut.phi1)
+ v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3)
+ v(xdut.top0) v(xdut.top1) v(xdut.top2) v(xdut.top3)
+ v(xdut.bottom0) v(xdut.bottom1) v(xdut.bottom2) v(xdut.bottom3)
.endc

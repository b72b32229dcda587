* frontend -- exponent staircase through the whole front end

* ----------------------------------------------------------------------------
* frontend.sp -- exponent staircase through the whole front end
* ----------------------------------------------------------------------------

.include harness.spice

* ============================================================================
* Stimulus
* ============================================================================
* Sample n is taken at 1000 + 2000 n ns. Levels relative to vcm: 0.05, 0.1,
* 0.2, 0.4, 0.8, 0.95 (ovr low) and 1.05 (ovr high) of FS/2, then 0.03
* straight after the overrange, the same ladder negative, -0.02, two ramps
* through a threshold, 0.6, -0.12 and 0.27. The ramps lead by 20 ns so that
* the gain-stage output, not the input, crosses its threshold at the
* sampling instant: 0.58 V/us (0 dBFS at 93 kHz) through the gain-8
* threshold, and -0.5 V/us through the gain-2 threshold.

Vsig vin_source 0 pwl(
+ 0n 1.5500 1100n 1.5500 1120n 1.6000 3100n 1.6000 3120n 1.7000 5100n 1.7000
+ 5120n 1.9000 7100n 1.9000 7120n 2.3000 9100n 2.3000 9120n 2.4500 11100n 2.4500
+ 11120n 2.5500 13100n 2.5500 13120n 1.5300 15100n 1.5300 15120n 1.4500 17100n 1.4500
+ 17120n 1.4000 19100n 1.4000 19120n 1.3000 21100n 1.3000 21120n 1.1000 23100n 1.1000
+ 23120n 0.7000 25100n 0.7000 25120n 0.5500 27100n 0.5500 27120n 0.4500 29100n 0.4500
+ 29120n 1.4800 31100n 1.4800 31120n 1.4639 32700n 1.4639 33080n 1.6858
+ 33120n 1.1306 34700n 1.1306 35080n 0.9406 35120n 2.1000 37100n 2.1000
+ 37120n 1.3800 39100n 1.3800 39120n 1.7700 41100n 1.7700 )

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
+ 13000n {vddd} 13000.2n 0 14000n 0 14000.2n {vddd}
+ 15000n {vddd} 15000.2n 0 16000n 0 16000.2n {vddd}
+ 17000n {vddd} 17000.2n 0 18000n 0 18000.2n {vddd}
+ 19000n {vddd} 19000.2n 0 20000n 0 20000.2n {vddd}
+ 21000n {vddd} 21000.2n 0 22000n 0 22000.2n {vddd}
+ 23000n {vddd} 23000.2n 0 24000n 0 24000.2n {vddd}
+ 25000n {vddd} 25000.2n 0 26000n 0 26000.2n {vddd}
+ 27000n {vddd} 27000.2n 0 28000n 0 28000.2n {vddd}
+ 29000n {vddd} 29000.2n 0 30000n 0 30000.2n {vddd}
+ 31000n {vddd} 31000.2n 0 32000n 0 32000.2n {vddd}
+ 33000n {vddd} 33000.2n 0 34000n 0 34000.2n {vddd}
+ 35000n {vddd} 35000.2n 0 36000n 0 36000.2n {vddd}
+ 37000n {vddd} 37000.2n 0 38000n 0 38000.2n {vddd}
+ 39000n {vddd} 39000.2n 0 40000n 0 40000.2n {vddd}
+ 41000n {vddd} 41000.2n 0 42000n 0 42000.2n {vddd})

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
tran 20n 42u uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata frontend.txt v(vin_source) v(hold) v(exp0) v(exp1) v(ovr) v(xdut.phi1e) v(xdut.phi1)
+ v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3)
+ v(xdut.top0) v(xdut.top1) v(xdut.top2) v(xdut.top3)
+ v(xdut.bottom0) v(xdut.bottom1) v(xdut.bottom2) v(xdut.bottom3)
.endc

* sine93k -- 93 kHz sine at 0, -6, -12 and -18 dBFS, ten samples each

* ----------------------------------------------------------------------------
* sine93k.sp -- 93 kHz sine at four levels through the front end
* ----------------------------------------------------------------------------

.include harness.spice

* ============================================================================
* Stimulus
* ============================================================================
* The level steps between samples 9 and 10, 19 and 20, 29 and 30, 100 ns
* after a sampling instant, so each level gets ten samples. 93 kHz against
* 500 kS/s walks the phase by 67 degrees a sample.

.param fsig = 93k
Bsig vin_source 0 v = 1.5 + sin(2*pi*fsig*time) *
+ (time < 19.1u ? 1.0 : (time < 39.1u ? 0.50119 : (time < 59.1u ? 0.25119 : 0.12589)))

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
+ 41000n {vddd} 41000.2n 0 42000n 0 42000.2n {vddd}
+ 43000n {vddd} 43000.2n 0 44000n 0 44000.2n {vddd}
+ 45000n {vddd} 45000.2n 0 46000n 0 46000.2n {vddd}
+ 47000n {vddd} 47000.2n 0 48000n 0 48000.2n {vddd}
+ 49000n {vddd} 49000.2n 0 50000n 0 50000.2n {vddd}
+ 51000n {vddd} 51000.2n 0 52000n 0 52000.2n {vddd}
+ 53000n {vddd} 53000.2n 0 54000n 0 54000.2n {vddd}
+ 55000n {vddd} 55000.2n 0 56000n 0 56000.2n {vddd}
+ 57000n {vddd} 57000.2n 0 58000n 0 58000.2n {vddd}
+ 59000n {vddd} 59000.2n 0 60000n 0 60000.2n {vddd}
+ 61000n {vddd} 61000.2n 0 62000n 0 62000.2n {vddd}
+ 63000n {vddd} 63000.2n 0 64000n 0 64000.2n {vddd}
+ 65000n {vddd} 65000.2n 0 66000n 0 66000.2n {vddd}
+ 67000n {vddd} 67000.2n 0 68000n 0 68000.2n {vddd}
+ 69000n {vddd} 69000.2n 0 70000n 0 70000.2n {vddd}
+ 71000n {vddd} 71000.2n 0 72000n 0 72000.2n {vddd}
+ 73000n {vddd} 73000.2n 0 74000n 0 74000.2n {vddd}
+ 75000n {vddd} 75000.2n 0 76000n 0 76000.2n {vddd}
+ 77000n {vddd} 77000.2n 0 78000n 0 78000.2n {vddd}
+ 79000n {vddd} 79000.2n 0 80000n 0 80000.2n {vddd})

* Reset is released at 300 ns, once the supplies are up.
Vrst rst_source 0 pwl(0 0 300n 0 300.2n {vddd})

* ============================================================================
* Run
* ============================================================================

.control
save v(vin_source) v(hold) v(exp0) v(exp1) v(ovr) v(xdut.phi1e)
tran 20n 80u uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata sine93k.txt v(vin_source) v(hold) v(exp0) v(exp1) v(ovr) v(xdut.phi1e)
.endc

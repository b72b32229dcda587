* recovery -- first in-range gain-8 sample after overrange

* ----------------------------------------------------------------------------
* recovery.sp -- first in-range gain-8 sample after overrange
* ----------------------------------------------------------------------------
* Four copies of the core are sampled at 3000 ns. Copy a rides a 0 dBFS
* 93 kHz sine down from overrange, so its gain-8 stage leaves the upper rail
* and is sampled at about +0.95 V, in range for the first time. Copy b sees
* the same sine clipped at +1.2 V of gain-8 output, inside the stage's
* linear range, so the two differ only in the history before the clip, 74 ns
* before the sample. The stage settles in 14 ns, so lag, gain error and
* offset cancel in a - b, which leaves the error of recovery. Copies c and d
* do the same from the lower rail, but copy d's clip at 0.30 V of gain-8
* output lies inside the lower clamp's floor of 0.32 V at slow_hot, so
* c - d shares the clamp's tail and does not show the error against the
* stage's linear response.

.include core.spice
.include references.spice

* ============================================================================
* Supplies
* ============================================================================
* Both ramp up in 100 ns as at power-up, since the run starts with uic.

Vdd     vdd          0  pwl(0 0 100n {vdd})
Vbias   bias_supply  0  pwl(0 0 100n {vdd})

* ============================================================================
* Stimulus
* ============================================================================
* The sine reaches 0.1247 FS/2, the input for +0.95 V at the gain-8 output,
* 20 ns before the sample, which is about the stage's own delay. The clip
* of 0.1575 FS/2 gives +1.2 V there, which the stage still reaches at 3.0 V.

.param fsig   = 93k
.param sample = 3000n
.param phase  = 3.01665
.param clip   = 0.1575

Ba  a_source 0 v = 1.5 + sin(2*pi*fsig*(time - sample + 20n) + phase)
Bb  b_source 0 v = 1.5 + min(sin(2*pi*fsig*(time - sample + 20n) + phase), clip)
Bc  c_source 0 v = 1.5 - sin(2*pi*fsig*(time - sample + 20n) + phase)
Bd  d_source 0 v = 1.5 - min(sin(2*pi*fsig*(time - sample + 20n) + phase), clip)
Ra  a_source vin_a 100
Rb  b_source vin_b 100
Rc  c_source vin_c 100
Rd  d_source vin_d 100
Ia  bias_supply ibias_a 10u
Ib  bias_supply ibias_b 10u
Ic  bias_supply ibias_c 10u
Id  bias_supply ibias_d 10u

* ============================================================================
* Phases
* ============================================================================
* Track until the sample: bottom plates open at 3000 ns and their dummies
* close on the complementary edge, top plates open 10 ns later, comparators
* fire 0.3 ns after the bottom plates as in clkgen.

Vphi1e  phi1e_source 0 pwl(0 {vdd} 3000n {vdd} 3000.3n 0)
Vphi1en phi1en_source 0 pwl(0 0 3000n 0 3000.3n {vdd})
Vphi1   phi1_source  0 pwl(0 {vdd} 3010n {vdd} 3010.3n 0)
Vphi1n  phi1n_source 0 pwl(0 0 3010n 0 3010.3n {vdd})
Vphic   phic_source  0 pwl(0 0 3000.3n 0 3000.6n {vdd})
Rphi1e  phi1e_source phi1e  50
Rphi1en phi1en_source phi1e_n 50
Rphi1   phi1_source  phi1   50
Rphi1n  phi1n_source phi1_n 50
Rphic   phic_source  phic   50

XA vin_a vcm vcm_return vrefp vrefn ibias_a hold_a phi1 phi1_n phi1e phi1e_n phic 0 vdd 0 0 0 0 vdd 0 core
XB vin_b vcm vcm_return vrefp vrefn ibias_b hold_b phi1 phi1_n phi1e phi1e_n phic 0 vdd 0 0 0 0 vdd 0 core
XC vin_c vcm vcm_return vrefp vrefn ibias_c hold_c phi1 phi1_n phi1e phi1e_n phic 0 vdd 0 0 0 0 vdd 0 core
XD vin_d vcm vcm_return vrefp vrefn ibias_d hold_d phi1 phi1_n phi1e phi1e_n phic 0 vdd 0 0 0 0 vdd 0 core

* ============================================================================
* Run
* ============================================================================

.tran 5n 3050n uic
.meas tran held_a find par('v(xa.top0) - v(xa.bottom0)') at=3030n
.meas tran held_b find par('v(xb.top0) - v(xb.bottom0)') at=3030n
.meas tran held_c find par('v(xc.top0) - v(xc.bottom0)') at=3030n
.meas tran held_d find par('v(xd.top0) - v(xd.bottom0)') at=3030n
.meas tran upper_mv param='1000 * (held_a - held_b)'
.meas tran lower_mv param='1000 * (held_c - held_d)'
.meas tran error_mv param='max(abs(upper_mv), abs(lower_mv))'

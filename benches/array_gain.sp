* array_gain -- divider gains of the drawn array at 1 kHz

* ----------------------------------------------------------------------------
* array_gain.sp -- divider gains of the drawn array at 1 kHz
* ----------------------------------------------------------------------------

* ============================================================================
* Array
* ============================================================================
* Every node of the array sits at vcm_return, so all units share one bias
* and the small-signal gains hold the unit ratio and the wiring alone. The
* plates of the sampling capacitors are tied to vcm_return because a node
* with nothing but capacitors on it has no operating point.

Vreturn  vcm_return 0  1.5
Vin      vin        0  1.5
Vout0    out0       0  dc 1.5 ac 1
Vout1    out1       0  dc 1.5 ac 1
Vout2    out2       0  dc 1.5 ac 1
Vout3    out3       0  dc 1.5 ac 1
Vtop0    top0       0  1.5
Vtop1    top1       0  1.5
Vtop2    top2       0  1.5
Vtop3    top3       0  1.5
Vbot0    bottom0    0  1.5
Vbot1    bottom1    0  1.5
Vbot2    bottom2    0  1.5
Vbot3    bottom3    0  1.5

XDUT vin vcm_return inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 out0 out1 out2 out3
+ top0 top1 top2 top3 bottom0 bottom1 bottom2 bottom3 0 array

* ============================================================================
* Run
* ============================================================================
* gain_err_pct is printed once for each divider, the gain from out to inn
* against the nominal 8.

.control
ac lin 1 1k 1k
let gain0 = mag(v(out0) / v(inn0))
let gain1 = mag(v(out1) / v(inn1))
let gain2 = mag(v(out2) / v(inn2))
let gain3 = mag(v(out3) / v(inn3))
print gain0 gain1 gain2 gain3
let gain_err_pct = 100 * (gain0 / 8 - 1)
print gain_err_pct
let gain_err_pct = 100 * (gain1 / 8 - 1)
print gain_err_pct
let gain_err_pct = 100 * (gain2 / 8 - 1)
print gain_err_pct
let gain_err_pct = 100 * (gain3 / 8 - 1)
print gain_err_pct
.endc

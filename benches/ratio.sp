* ratio -- adjacent-channel gain ratios at 1 kHz

* ----------------------------------------------------------------------------
* ratio.sp -- adjacent-channel gain ratios at 1 kHz
* ----------------------------------------------------------------------------

.include core.spice
.include references.spice

* ============================================================================
* Supplies
* ============================================================================
* Plain DC, so that a failed operating point stops the run. With a pwl ramp
* the fallback to a transient operating point takes the supplies at their
* value at time zero, 0 V, and the run reads an unpowered circuit.

Vdd     vdd          0  {vdd}
Vbias   bias_supply  0  {vdd}

* ============================================================================
* Circuit in track
* ============================================================================
* The phases sit at track: top plates on, bottom plates at vcm and the flip
* switches open, so every gain stage carries its real load. The comparators
* sit in reset as in track, where every node has a DC path.

Vsig    vin_source 0 dc 1.5 ac 1
Rin     vin_source vin 100
Ibias   bias_supply ibias 10u
Vphi1   phi1   0 {vdd}
Vphi1n  phi1_n 0 0
Vphi1e  phi1e  0 {vdd}
Vphi1en phi1e_n 0 0
Vphic   phic   0 0
Vphi2   phi2   0 0
Vsel    sel    0 0

XCORE   vin vcm vcm_return vrefp vrefn ibias hold phi1 phi1_n phi1e phi1e_n phic phi2 phi1 sel sel sel sel vdd 0 core
XCHOLD  hold 0 cap_cmim w=25.8u l=25.8u

* ============================================================================
* Run
* ============================================================================
* ratio_err_pct is the signed worst of the three adjacent ratios against 2.

.control
ac lin 1 1k 1k
let gain0 = mag(v(xcore.top0, xcore.bottom0))
let gain1 = mag(v(xcore.top1, xcore.bottom1))
let gain2 = mag(v(xcore.top2, xcore.bottom2))
let gain3 = mag(v(xcore.top3, xcore.bottom3))
let error01 = 100 * (gain0 / gain1 / 2 - 1)
let error12 = 100 * (gain1 / gain2 / 2 - 1)
let error23 = 100 * (gain2 / gain3 / 2 - 1)
let ratio_err_pct = error01
if abs(error12) > abs(ratio_err_pct)
  let ratio_err_pct = error12
end
if abs(error23) > abs(ratio_err_pct)
  let ratio_err_pct = error23
end
let gain8_db = db(gain0)
print gain8_db error01 error12 error23
print ratio_err_pct
.endc

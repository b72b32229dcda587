* skew -- delay from vin to each sampling capacitor

* ----------------------------------------------------------------------------
* skew.sp -- delay from vin to each sampling capacitor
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
* All four bottom-plate switches hang on one phi1e net, so in the schematic
* the clock reaches them together and the skew is that of the signal paths.
* The comparators sit in reset as in track.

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
* The group delay at 93 kHz is the phase lag over the angular frequency.
* The sample is the Cs voltage, top minus bottom, so its delay holds the
* gain stage's delay and the lag of the switch RC behind the live output,
* which the comparators read.

.control
ac lin 1 93k 93k
let w = 2 * pi * 93e3
let delay0_ns = -1e9 * ph(v(xcore.top0, xcore.bottom0)) / w
let delay1_ns = -1e9 * ph(v(xcore.top1, xcore.bottom1)) / w
let delay2_ns = -1e9 * ph(v(xcore.top2, xcore.bottom2)) / w
let delay3_ns = -1e9 * ph(v(xcore.top3, xcore.bottom3)) / w
let output0_ns = -1e9 * ph(v(xcore.out0)) / w
let output1_ns = -1e9 * ph(v(xcore.out1)) / w
let output2_ns = -1e9 * ph(v(xcore.out2)) / w
let output3_ns = -1e9 * ph(v(xcore.out3)) / w

* switch lag
let lag0_ns = delay0_ns - output0_ns
let lag1_ns = delay1_ns - output1_ns
let lag2_ns = delay2_ns - output2_ns
let lag3_ns = delay3_ns - output3_ns
let lags = vector(4)
let lags[0] = lag0_ns
let lags[1] = lag1_ns
let lags[2] = lag2_ns
let lags[3] = lag3_ns
let lag_ns = vecmax(lags)

* row skew
let delays = vector(4)
let delays[0] = delay0_ns
let delays[1] = delay1_ns
let delays[2] = delay2_ns
let delays[3] = delay3_ns
let skew_ns = vecmax(delays) - vecmin(delays)

print output0_ns output1_ns output2_ns output3_ns
print delay0_ns delay1_ns delay2_ns delay3_ns
print lag0_ns lag1_ns lag2_ns lag3_ns
print lag_ns
print skew_ns
.endc

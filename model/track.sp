* track -- bandwidth and noise of each channel for the model

* ----------------------------------------------------------------------------
* track.sp -- bandwidth and noise of each channel for the model
* ----------------------------------------------------------------------------
* model/bench.py fills in the corner's header and netlist. The circuits are
* those of the noise bench: the core in track, and the core with the
* gain-8 capacitor flipped onto the S/H.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/core.spice

Vdd     vdd          0  {vdd}
Vcm     vcm_source   0  1.5
Rcm     vcm_source   vcm         10  noisy=0
Rcmr    vcm_source   vcm_return  1   noisy=0
Vrefp   vrefp_source 0  2.5
Rrefp   vrefp_source vrefp       10  noisy=0
Vrefn   vrefn_source 0  0.5
Rrefn   vrefn_source vrefn       10  noisy=0
Vbias   bias_supply  0  {vdd}
Itrack  bias_supply  ibias_track 10u
Ihold   bias_supply  ibias_hold  10u

* ============================================================================
* Channels in track
* ============================================================================

Vtrack  track_source 0 dc 1.5 ac 1
Rtrack  track_source vin_track 100 noisy=0
XTRACK  vin_track vcm vcm_return vrefp vrefn ibias_track hold_track
+       vdd 0 vdd 0 0 0 vdd 0 0 0 0 vdd 0 core
XLTRACK hold_track 0 cap_cmim w=25.8u l=25.8u

* ============================================================================
* Gain-8 capacitor flipped onto the S/H
* ============================================================================
* A noiseless 1 TOhm from hold to the summing node sets the operating
* point, as in the noise bench.

Vhold   hold_source  0 dc 1.5 ac 1
Rhold   hold_source vin_hold 100 noisy=0
XHOLD   vin_hold vcm vcm_return vrefp vrefn ibias_hold hold_hold
+       0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 vdd 0 core
XLHOLD  hold_hold 0 cap_cmim w=25.8u l=25.8u
Rdc     hold_hold xhold.sum 1e12 noisy=0

* KLU breaks .noise, so the sparse solver runs the deck. The extracted
* array has nets that only capacitors reach, where the sparse solver finds
* no operating point, so 1 TOhm from every node gives them one. It moves
* no figure of an analysis at 1 kHz and above.

.option sparse rshunt=1e12

* ============================================================================
* Run
* ============================================================================
* The bandwidth is where the Cs voltage is 3 dB below its value at 1 kHz.
* Each noise is integrated to 1 GHz, and every vector is printed before the
* next analysis opens its plot.

.control
ac dec 100 1k 1g
let gain0 = mag(v(xtrack.top0, xtrack.bottom0))
let gain1 = mag(v(xtrack.top1, xtrack.bottom1))
let gain2 = mag(v(xtrack.top2, xtrack.bottom2))
let gain3 = mag(v(xtrack.top3, xtrack.bottom3))
let level0 = gain0[0] / sqrt(2)
let level1 = gain1[0] / sqrt(2)
let level2 = gain2[0] / sqrt(2)
let level3 = gain3[0] / sqrt(2)
meas ac bandwidth0_hz when gain0 = level0 fall=1
meas ac bandwidth1_hz when gain1 = level1 fall=1
meas ac bandwidth2_hz when gain2 = level2 fall=1
meas ac bandwidth3_hz when gain3 = level3 fall=1
noise v(xtrack.top0, xtrack.bottom0) Vtrack dec 20 10 1g
let track0_v = noise2.onoise_total
print track0_v
noise v(xtrack.top1, xtrack.bottom1) Vtrack dec 20 10 1g
let track1_v = noise4.onoise_total
print track1_v
noise v(xtrack.top2, xtrack.bottom2) Vtrack dec 20 10 1g
let track2_v = noise6.onoise_total
print track2_v
noise v(xtrack.top3, xtrack.bottom3) Vtrack dec 20 10 1g
let track3_v = noise8.onoise_total
print track3_v
noise v(hold_hold) Vhold dec 20 10 1g
let hold_v = noise10.onoise_total
print hold_v
.endc

.end

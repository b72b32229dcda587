* noise -- input-referred noise of the gain-8 channel with kT/C

* ----------------------------------------------------------------------------
* noise.sp -- input-referred noise of the gain-8 channel with kT/C
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate from .noise in two frozen states. The
* track state gives the gain stage and the switches integrated on Cs, which
* is the sampled noise with its kT/C. The hold state gives the S/H op-amp's
* noise at the output. Both add as powers at the held output.

.include core.spice

* ============================================================================
* Sources
* ============================================================================
* The bench's own resistors are kept quiet: their noise belongs to the
* signal source, not to the front end.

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
* Gain-8 channel in track
* ============================================================================

Vtrack  track_source 0 dc 1.5 ac 1
Rtrack  track_source vin_track 100 noisy=0
XTRACK  vin_track vcm vcm_return vrefp vrefn ibias_track hold_track
+       vdd 0 vdd 0 0 0 vdd 0 0 0 0 vdd 0 core
XLTRACK hold_track 0 cap_cmim w=25.8u l=25.8u

* ============================================================================
* Gain-8 channel flipped onto the S/H
* ============================================================================
* Cs floats in hold, so the op-amp has no feedback at DC. A noiseless 1 TOhm
* from hold to the summing node sets the operating point; its pole lies
* below 1 Hz, under the analysis.

Vhold   hold_source  0 dc 1.5 ac 1
Rhold   hold_source vin_hold 100 noisy=0
XHOLD   vin_hold vcm vcm_return vrefp vrefn ibias_hold hold_hold
+       0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 vdd 0 core
XLHOLD  hold_hold 0 cap_cmim w=25.8u l=25.8u
Rdc     hold_hold xhold.sum 1e12 noisy=0

* ============================================================================
* Run
* ============================================================================
* Both analyses run first, because a vector made with let is lost when the
* next analysis opens its plot. 7.616 is 8 a with the bench's source divider.
* The deck takes the default sparse solver, since KLU breaks .noise.

.option sparse

.control
noise v(xtrack.top0, xtrack.bottom0) Vtrack dec 20 10 1g
noise v(hold_hold) Vhold dec 20 10 1g
let track_uv = 1e6 * noise2.onoise_total
let hold_uv = 1e6 * noise4.onoise_total
let noise_uv = sqrt(track_uv^2 + hold_uv^2) / 7.6160
print track_uv hold_uv
print noise_uv
.endc

* ----------------------------------------------------------------------------
* opamp_gain.spice -- two-stage Miller op-amp of the gain stages
* ----------------------------------------------------------------------------

.subckt opamp_gain inp inn out bias vdd vss

* ============================================================================
* Bias mirror
* ============================================================================

XMB   bias   bias   vdd  vdd  sg13_hv_pmos w=13u   l=1u   ng=2    $ 10 uA from the bias block at gm/ID 8
XMT   tail   bias   vdd  vdd  sg13_hv_pmos w=52u   l=1u   ng=8    $ 4 units: 40 uA tail
XM7   out    bias   vdd  vdd  sg13_hv_pmos w=104u  l=1u   ng=16   $ 8 units: 80 uA output load

* ============================================================================
* First stage
* ============================================================================
* The pair sits in its own well, tied to the tail, to keep headroom at the
* top of the input range.
*
* M6 holds stage1 at its own Vgs, 0.21 to 0.28 V under the mirror gate,
* which gave M2 more drain voltage than M1 and M4 less than M3, and -0.34
* to -0.58 mV of systematic offset. RD holds M3's drain about as far again
* under stage1, so M4 carries M3's current plus what M2 gains over M1.

XM1   mirror inn    tail tail sg13_hv_pmos w=250u  l=1u   ng=10   $ 250 um2 for 1.2 mV offset at 3 sigma
XM2   stage1 inp    tail tail sg13_hv_pmos w=250u  l=1u   ng=10
XM3   diode  mirror vss  vss  sg13_hv_nmos w=16.2u l=6u   ng=2    $ gm/ID 5: 0.9 mV offset, mirror pole near 25 MHz
XM4   stage1 mirror vss  vss  sg13_hv_nmos w=16.2u l=6u   ng=2
XRD   mirror diode  vss  rppd w=1u l=70u                          $ 18 kOhm: 0.37 V at 20 uA, M3 at least 0.19 V above saturation

* ============================================================================
* Second stage and compensation
* ============================================================================

XM6   out    stage1 vss  vss  sg13_hv_nmos w=67u   l=1u   ng=8    $ gm/ID 11: low saturation voltage for 0.3 V swing
XRZ   stage1 zero   vss  rppd w=2u l=78u                          $ 1/gm6 plus a zero at 30 MHz
XCC   zero   out    cap_cmim w=20u l=20u                          $ 600 fF: 11.6 MHz closed-loop bandwidth at gain 8

* ============================================================================
* Overload clamps
* ============================================================================
* MK and MKH are 1/8 replicas of M6 held against 3.75 uA and 25 uA. When the
* output stays at the upper rail, sense rises and the follower MF holds
* stage1 where M6 carries 30 uA. The 30 uA floor also caps the rising slew
* near 22 V/us, well above the 4.7 V/us of a full-scale input at gain 8.
*
* At the lower rail MKHD takes the replica current beyond 25 uA, and MKHM
* and MSD mirror it into MS, an NMOS sink from stage1 with full gate drive
* at every corner. It holds M6 between 200 uA and 390 uA while the 40 uA
* tail pushes stage1 up. The mirrors have a gain of 2, since a gain of 4
* left the clamp loop 24 deg of phase margin at slow_hot. In the linear
* range the replica stays under 20 uA, senseh sits within 0.1 V of vdd and
* MKHD, MKHM and MS are off. RSG pulls sinkgate to vss once the clamp lets
* go. Without it the diode MSD emptied the node slowly, and the current left
* in MS moved the first in-range sample by 1 mV at typ.
*
* MC adds the output level to senseh. The gate replica alone let the output
* sink to 0.07 V at slow_hot, 0.22 V below the linear range, and the first
* in-range sample came 3 mV late. MR, a copy of MC, carries 3.75 uA on the
* floor resistor RF (0.28 V at typ, 0.32 V at slow_hot), so MC turns on as
* out falls to that level and holds it near 0.27 V at slow_hot. At 0.3 V,
* the bottom of the swing, MC feeds about 10 uA into out and the loop gain
* there falls from 58.8 to 48.8 dB at slow_hot. In-range samples end at
* vcm - 0.97 V, where MC carries well under 1 uA and MKHD and MS are off.

XMK   sense    stage1   vss    vss    sg13_hv_nmos w=8.4u  l=1u    ng=1   $ M6 / 8
XMKP  sense    bias     vdd    vdd    sg13_hv_pmos w=4.9u  l=1u    ng=1   $ 3.75 uA: M6 at 30 uA
XMF   vdd      sense    stage1 vss    sg13_hv_nmos w=2.6u  l=0.45u ng=1   $ sources the 40 uA tail
XMKH  senseh   stage1   vss    vss    sg13_hv_nmos w=8.4u  l=1u    ng=1   $ M6 / 8
XMKHP senseh   bias     vdd    vdd    sg13_hv_pmos w=32.7u l=1u    ng=4   $ 25 uA: M6 at 200 uA
XMKHD senseh   senseh   vdd    vdd    sg13_hv_pmos w=4.5u  l=0.45u ng=1   $ gm/ID 5 at 24 uA: fast diode pole
XMKHM sinkgate senseh   vdd    vdd    sg13_hv_pmos w=4.5u  l=0.45u ng=1   $ 1:1 with MKHD
XMSD  sinkgate sinkgate vss    vss    sg13_hv_nmos w=4.4u  l=0.45u ng=1   $ gm/ID 10 at 20 uA, small gate for a quick release
XMS   stage1   sinkgate vss    vss    sg13_hv_nmos w=8.8u  l=0.45u ng=2   $ 2 x MSD: sinks the 40 uA tail
XRSG  sinkgate vss      vss    rppd   w=0.5u  l=385u                   $ 200 kOhm: empties sinkgate in about 5 ns
XMCP  level    bias     vdd    vdd    sg13_hv_pmos w=4.9u  l=1u    ng=1   $ 3.75 uA, as MKP
XMR   level    level    floor  vss    sg13_hv_nmos w=40u   l=1u    ng=4   $ weak inversion: steepest turn-on
XRF   floor    vss      vss    rppd   w=0.5u  l=145u                   $ 75 kOhm: floor at 0.28 V typical
XMC   senseh   level    out    vss    sg13_hv_nmos w=40u   l=1u    ng=4   $ copy of MR, source at out

* ============================================================================
* Wire loads
* ============================================================================

XCW1 tail   vss cparasitic c=5f
XCW2 mirror vss cparasitic c=3f
XCW3 stage1 vss cparasitic c=5f
XCW4 diode  vss cparasitic c=2f

.ends opamp_gain

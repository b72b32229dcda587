* ----------------------------------------------------------------------------
* cmp_hi.spice -- NMOS-input StrongARM comparator
* ----------------------------------------------------------------------------

.subckt cmp_hi inp inn clk out vdd vss

* ============================================================================
* Threshold filter
* ============================================================================
* The filter gives the threshold input the same kickback step as a 1 kOhm,
* 1 pF gain-stage output, so the common-mode kick of the pair cancels. The
* 50 kOhm also keeps the kicks of the other comparators on the shared tap
* away from this one while it decides.

XRF  inn        threshold vss rppd     w=0.5u  l=96u    $ 50 kOhm: tau 65 ns, settled 15 tau before the next decision
XCF  threshold  vss           cap_cmim w=29.4u l=29.4u  $ 1.3 pF: nulls the self-kick offset against 1 kOhm, 1 pF

* ============================================================================
* Tail
* ============================================================================
* The keep-alive device holds the tail at the pair's conduction point in
* reset, so every node has a DC path in both phases and the pair starts to
* integrate as soon as the clocked device opens.

XMT  tail      clk       vss       vss sg13_hv_nmos w=0.8u  l=3u    ng=1   $ about 80 uA at typ: pair near gm/ID 10 while integrating
XMK  tail      vdd       vss       vss sg13_hv_nmos w=0.15u l=8u    ng=1   $ keep-alive, 3 uA from the reset devices

* ============================================================================
* StrongARM core
* ============================================================================
* The comparator stays in evaluation until phi2, past the register clock,
* so the decided latch holds the flag with no SR latch behind it. Decided,
* every node sits at a rail through a conducting device, the losing drain
* through ME. Without ME, a core decided with inp below the pair's
* threshold left drain_p floating at its reset level, and a gain-stage
* output rising out of its lower clamp emptied it within 90 ns, which
* stopped sine93k at typ on a time step too small.

XM1  drain_p   inp       tail      vss sg13_hv_nmos w=24u   l=1u    ng=4   $ 24 um2: 2.0 mV pair offset at 1 sigma
XM2  drain_n   threshold tail      vss sg13_hv_nmos w=24u   l=1u    ng=4
XM3  latch_p   latch_n   drain_p   vss sg13_hv_nmos w=4.4u  l=0.45u ng=1   $ 2 um2 at minimum L: offset under 1 mV, fast regeneration
XM4  latch_n   latch_p   drain_n   vss sg13_hv_nmos w=4.4u  l=0.45u ng=1
XM5  latch_p   latch_n   vdd       vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ minimum L for a short regeneration time constant
XM6  latch_n   latch_p   vdd       vdd sg13_hv_pmos w=2u    l=0.4u  ng=1
XM7  latch_p   clk       vdd       vdd sg13_hv_pmos w=1u    l=0.4u  ng=1   $ reset within 15 ns
XM8  latch_n   clk       vdd       vdd sg13_hv_pmos w=1u    l=0.4u  ng=1
XM9  drain_p   clk       vdd       vdd sg13_hv_pmos w=0.5u  l=0.4u  ng=1   $ clears the drains so no decision is remembered
XM10 drain_n   clk       vdd       vdd sg13_hv_pmos w=0.5u  l=0.4u  ng=1
XME  drain_p   vdd       drain_n   vss sg13_hv_nmos w=0.15u l=8u    ng=1   $ 110 kOhm: trip point moves 0.05 mV

* ============================================================================
* Output
* ============================================================================
* Both latch nodes carry an equal inverter, so the decided state does not
* load one side more than the other. out is low in reset.

XMOA out       latch_p   vdd       vdd sg13_hv_pmos w=1u    l=0.4u  ng=1   $ drives the level shifter input, 15 fF
XMOB out       latch_p   vss       vss sg13_hv_nmos w=0.5u  l=0.45u ng=1
XMDA spare     latch_n   vdd       vdd sg13_hv_pmos w=1u    l=0.4u  ng=1   $ equal load on latch_n
XMDB spare     latch_n   vss       vss sg13_hv_nmos w=0.5u  l=0.45u ng=1

* ============================================================================
* Wire loads
* ============================================================================

XCW1 drain_p vss cparasitic c=3f
XCW2 drain_n vss cparasitic c=3f
XCW3 latch_p vss cparasitic c=3f
XCW4 latch_n vss cparasitic c=3f
XCW5 tail    vss cparasitic c=3f
XCW6 spare   vss cparasitic c=2f

.ends cmp_hi

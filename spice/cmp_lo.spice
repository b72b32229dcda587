* ----------------------------------------------------------------------------
* cmp_lo.spice -- PMOS-input StrongARM comparator
* ----------------------------------------------------------------------------

.subckt cmp_lo inp inn clk out vdd vss

* ============================================================================
* Threshold filter
* ============================================================================
* The threshold arrives on inp here. The filter matches its kickback step to
* that of a 1 kOhm, 1 pF gain-stage output on inn and isolates this
* comparator from the kicks of the others on the shared tap.

XRF  inp        threshold vss rppd     w=0.5u  l=96u    $ 50 kOhm: tau 65 ns, settled 15 tau before the next decision
XCF  threshold  vss           cap_cmim w=29.4u l=29.4u  $ 1.3 pF: nulls the self-kick offset against 1 kOhm, 1 pF

* ============================================================================
* Clock inverter
* ============================================================================

XMCA clk_bar     clk       vdd         vdd sg13_hv_pmos w=2u   l=0.4u  ng=1   $ about 0.2 ns into the tail and reset gates
XMCB clk_bar     clk       vss         vss sg13_hv_nmos w=1u   l=0.45u ng=1

* ============================================================================
* Tail
* ============================================================================
* The keep-alive device holds the tail at the pair's conduction point in
* reset, so every node has a DC path in both phases and the pair starts to
* integrate as soon as the clocked device opens.

XMT  tail        clk_bar   vdd         vdd sg13_hv_pmos w=2u   l=1.5u  ng=1   $ about 100 uA at typ for the slow-corner decision time
XMK  tail        vss       vdd         vdd sg13_hv_pmos w=0.3u l=8u    ng=1   $ keep-alive, 3 uA into the reset devices

* ============================================================================
* StrongARM core
* ============================================================================
* The comparator stays in evaluation until phi2, past the register clock,
* so the decided latch holds the flag with no SR latch behind it. Decided,
* every node sits at a rail through a conducting device, the losing drain
* through ME, as in cmp_hi. Without ME, a core decided with inn above the
* pair's conduction point left drain_n floating at vss until a gain-stage
* output falling out of its upper clamp filled it.

XM1  drain_p     threshold tail        vdd sg13_hv_pmos w=16u  l=1u    ng=4   $ 16 um2: 1.6 mV pair offset at 1 sigma
XM2  drain_n     inn       tail        vdd sg13_hv_pmos w=16u  l=1u    ng=4
XM3  latch_p     latch_n   drain_p     vdd sg13_hv_pmos w=6u   l=0.6u  ng=1   $ 3.6 um2: offset under 1 mV, fast regeneration
XM4  latch_n     latch_p   drain_n     vdd sg13_hv_pmos w=6u   l=0.6u  ng=1
XM5  latch_p     latch_n   vss         vss sg13_hv_nmos w=3.3u l=0.45u ng=1   $ 1.5 um2: these turn on first and set the latch offset
XM6  latch_n     latch_p   vss         vss sg13_hv_nmos w=3.3u l=0.45u ng=1
XM7  latch_p     clk_bar   vss         vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ reset within 15 ns
XM8  latch_n     clk_bar   vss         vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XM9  drain_p     clk_bar   vss         vss sg13_hv_nmos w=0.3u l=0.45u ng=1   $ clears the drains so no decision is remembered
XM10 drain_n     clk_bar   vss         vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XME  drain_p     vss       drain_n     vdd sg13_hv_pmos w=0.3u l=8u    ng=1   $ 260 kOhm: trip point moves 0.4 mV

* ============================================================================
* Output
* ============================================================================
* latch_n rises when inp is above inn. Both latch nodes carry an equal
* inverter, and a second inverter makes out low in reset.

XMIA set_bar     latch_n   vdd         vdd sg13_hv_pmos w=1u   l=0.4u  ng=1   $ equal loads on the latch nodes
XMIB set_bar     latch_n   vss         vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMJA spare       latch_p   vdd         vdd sg13_hv_pmos w=1u   l=0.4u  ng=1
XMJB spare       latch_p   vss         vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOA out         set_bar   vdd         vdd sg13_hv_pmos w=1u   l=0.4u  ng=1   $ drives the level shifter input, 15 fF
XMOB out         set_bar   vss         vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ============================================================================
* Wire loads
* ============================================================================

XCW1 drain_p vss cparasitic c=3f
XCW2 drain_n vss cparasitic c=3f
XCW3 latch_p vss cparasitic c=3f
XCW4 latch_n vss cparasitic c=3f
XCW5 tail    vss cparasitic c=3f
XCW6 spare   vss cparasitic c=2f

.ends cmp_lo

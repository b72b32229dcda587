* ----------------------------------------------------------------------------
* swdrv.spice -- hold switch driver, phi2 gated by the channel select
* ----------------------------------------------------------------------------

.subckt swdrv phi2 sel on on_n vdd vss

* ============================================================================
* Gate
* ============================================================================
* XMP5 holds the stack node high while sel is low, so no node floats in
* the three unselected channels.

XMN1 select_n phi2 stack    vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum load on phi2 and sel
XMN2 stack    sel  vss      vss sg13_hv_nmos w=0.5u l=0.45u
XMP5 stack    sel  vdd      vdd sg13_hv_pmos w=0.5u l=0.4u   $ stack node high while sel is low
XMP1 select_n phi2 vdd      vdd sg13_hv_pmos w=0.5u l=0.4u
XMP2 select_n sel  vdd      vdd sg13_hv_pmos w=0.5u l=0.4u

* ============================================================================
* Drivers
* ============================================================================
* The flip switches turn on over about 15 ns and off within a nanosecond.
* The summing node then follows the flipped capacitor gradually and the S/H
* slews from a defined start. With 0.3 ns edges the whole flip fell into
* one time step, and the solver stopped there. sel changes while phi2 is
* low, except at an asynchronous reset in hold, and the fast turn-off ahead
* of the slow turn-on keeps break-before-make between channels then too.

XMN3 on       select_n vss  vss sg13_hv_nmos w=0.5u l=0.45u  $ fast fall of on: NMOS switch gates off in 0.3 ns
XMP3 on       select_n vdd  vdd sg13_hv_pmos w=0.5u l=10u    $ slow rise of on: 25 fF in about 12 ns
XMN4 on_n     on       vss  vss sg13_hv_nmos w=0.5u l=4u     $ on_n falls as the slow rise of on turns it on
XMP4 on_n     on       vdd  vdd sg13_hv_pmos w=1u   l=0.4u   $ fast rise of on_n: PMOS switch gates off in 0.3 ns

* ============================================================================
* Wire loads
* ============================================================================

XCW1 select_n vss cparasitic c=2f

.ends swdrv

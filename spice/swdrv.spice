* ----------------------------------------------------------------------------
* swdrv.spice -- hold switch driver, phi2 gated by the channel select
* ----------------------------------------------------------------------------

.subckt swdrv phi2 sel on on_n vdd vss

* ============================================================================
* Gate
* ============================================================================
* The flip switches turn on over about 10 ns and off within a nanosecond.
* The summing node then follows the flipped capacitor gradually and the S/H
* slews from a defined start. With 0.3 ns edges the whole flip fell into
* one time step, and the solver stopped there. sel changes while phi2 is
* low, except at an asynchronous reset in hold, and the fast turn-off ahead
* of the slow turn-on keeps break-before-make between channels then too.

XMN1 on_n  phi2 stack vss sg13_hv_nmos w=0.5u l=10u   $ slow fall of on_n: 20 fF in about 5 ns through the stack
XMN2 stack sel  vss   vss sg13_hv_nmos w=0.5u l=10u
XMP1 on_n  phi2 vdd   vdd sg13_hv_pmos w=1u   l=0.4u  $ fast rise of on_n: PMOS switch gates off in 0.3 ns
XMP2 on_n  sel  vdd   vdd sg13_hv_pmos w=1u   l=0.4u

* ============================================================================
* Driver
* ============================================================================

XMN3 on    on_n vss   vss sg13_hv_nmos w=0.5u l=0.45u $ fast fall of on: NMOS switch gates off in 0.3 ns
XMP3 on    on_n vdd   vdd sg13_hv_pmos w=0.5u l=10u   $ slow rise of on: 10 fF in about 5 ns

.ends swdrv

* ----------------------------------------------------------------------------
* clkgen.spice -- track, sample, register and hold phases from clk
* ----------------------------------------------------------------------------

.subckt clkgen clk phi1 phi1_n phi1e phi1e_n phic clk_sel phi2 phir vdd vss

* Each delay is an rppd resistor that discharges a cap_cmim ramp node
* through a 1 um NMOS, read by a minimum inverter. Only the rising edge of
* the trigger is delayed. Its falling edge resets the ramp through a 2 um
* PMOS within a nanosecond. Sizes are from gmid/size_clkgen.py. Each
* series stack holds its middle node at a rail through a minimum device
* while its lower device is off, because a floating middle node let Newton
* diverge in a long time step.

* ============================================================================
* Hold end, clk rising edge delayed 8.5 ns
* ============================================================================

XMPL1 late_ramp  clk       vdd vdd sg13_hv_pmos w=2u   l=0.4u   $ resets the ramp
XMNL1 late_tail  clk       vss vss sg13_hv_nmos w=1u   l=0.45u  $ 1.4 kOhm, small against the resistor
XRL   late_tail  late_ramp vss rppd w=0.5u l=194u               $ 100 kOhm
XCL   late_ramp  vss       cap_cmim w=7.6u l=7.6u               $ 86 fF
XMNL2 late       late_ramp vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum load on the ramp
XMPL2 late       late_ramp vdd vdd sg13_hv_pmos w=1u   l=0.4u
XMNL3 late_n     late      vss vss sg13_hv_nmos w=0.5u l=0.45u
XMPL3 late_n     late      vdd vdd sg13_hv_pmos w=1u   l=0.4u

* ============================================================================
* Track enable, late delayed 8 ns
* ============================================================================
* phi1 and phi1e start only this long after phi2 has ended, which sets
* their non-overlap.

XMPT1 track_ramp late       vdd vdd sg13_hv_pmos w=2u   l=0.4u   $ resets the ramp
XMNT1 track_tail late       vss vss sg13_hv_nmos w=1u   l=0.45u
XRT   track_tail track_ramp vss rppd w=0.5u l=194u               $ 100 kOhm
XCT   track_ramp vss        cap_cmim w=7.3u l=7.3u               $ 79 fF
XMNT2 track_on   track_ramp vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum load on the ramp
XMPT2 track_on   track_ramp vdd vdd sg13_hv_pmos w=1u   l=0.4u

* ============================================================================
* Bottom-plate and comparator clocks
* ============================================================================
* A falling clk reaches phi1e through two gates, so the sampling instant
* follows the pin closely. phic is driven from phi1e itself and cannot rise
* before the bottom plates have opened. The rising clk edge ends it, so each
* decided comparator holds its flag through the register edge and resets
* apart from the flip at phi2. Both events in one time step stopped the
* solver at reltol 1e-3. The top-plate delay starts from its own inverter,
* so the end of phic cannot close the top plates again.
*
* phi1e_n is an inverter of phi1e and clocks the bottom-plate dummies. It
* rises about 50 ps after phi1e falls, once the bottom-plate units are off,
* so the dummies take their charge from the plates alone. In that gap the
* outputs dip by up to 45 mV for about 60 ps at fast_cold, and they are
* back within 5 mV 0.3 ns after the edge, while the comparators integrate.

XMNE1 phi1e_drive clk         phi1e_tail vss sg13_hv_nmos w=1u   l=0.45u      $ stack of two, relaxed edge
XMNE2 phi1e_tail  track_on    vss        vss sg13_hv_nmos w=1u   l=0.45u
XMPE4 phi1e_tail  track_on    vdd        vdd sg13_hv_pmos w=0.5u l=0.4u       $ stack node high while track_on is low
XMPE1 phi1e_drive clk         vdd        vdd sg13_hv_pmos w=6u   l=0.4u       $ sampling edge, 40 fF in 0.1 ns
XMPE2 phi1e_drive track_on    vdd        vdd sg13_hv_pmos w=2u   l=0.4u
XMNE3 phi1e       phi1e_drive vss        vss sg13_hv_nmos w=10u  l=0.45u ng=2 $ sampling edge, 230 fF in 0.1 ns
XMPE3 phi1e       phi1e_drive vdd        vdd sg13_hv_pmos w=5u   l=0.4u
XMND1 phi1e_n     phi1e       vss        vss sg13_hv_nmos w=2u   l=0.45u      $ relaxed edge at the start of track
XMPD1 phi1e_n     phi1e       vdd        vdd sg13_hv_pmos w=16u  l=0.4u  ng=2 $ dummies close as the plates open, 85 fF in 0.1 ns
XMNC1 phic        phi1e       vss        vss sg13_hv_nmos w=1u   l=0.45u
XMNC2 phic        clk         vss        vss sg13_hv_nmos w=1u   l=0.45u      $ resets the comparators at the converter's sample
XMPC1 phic        phi1e       phic_top   vdd sg13_hv_pmos w=12u  l=0.4u       $ firing edge, 80 fF in 0.2 ns through two in series
XMPC2 phic_top    clk         vdd        vdd sg13_hv_pmos w=12u  l=0.4u
XMNC3 phic_top    clk         vss        vss sg13_hv_nmos w=0.5u l=0.45u      $ stack node low while clk is high
XMNF1 sampled     phi1e       vss        vss sg13_hv_nmos w=0.5u l=0.45u
XMPF1 sampled     phi1e       vdd        vdd sg13_hv_pmos w=0.5u l=0.4u       $ 10 fF of ramp switches

* ============================================================================
* Top-plate clocks, phi1e delayed 10 ns
* ============================================================================
* The top plates open 8.8 ns after the sampling edge at fast_cold and
* 12.8 ns at slow_hot, once the comparators have decided (1.5 ns and
* 3.7 ns) and the outputs have recovered from their kick. Opened 3 ns after
* the edge, the sample was read while that kick still moved the output, and
* through the parasitics of the wider bottom-plate switches it moved the Cs
* voltage by up to 4 mV. The reader of the ramp is twice the minimum, to
* drive the phi1 inverters.

XMPP1 phi1_ramp  sampled    vdd vdd sg13_hv_pmos w=2u   l=0.4u        $ resets the ramp
XMNP1 phi1_tail  sampled    vss vss sg13_hv_nmos w=1u   l=0.45u
XRP   phi1_tail  phi1_ramp  vss rppd w=0.5u l=291u                    $ 150 kOhm
XCP   phi1_ramp  vss        cap_cmim w=5.9u l=5.9u                    $ 52 fF
XMNP2 phi1_late  phi1_ramp  vss vss sg13_hv_nmos w=1u   l=0.45u       $ light load on the ramp
XMPP2 phi1_late  phi1_ramp  vdd vdd sg13_hv_pmos w=2u   l=0.4u
XMNP3 phi1_mid   phi1_late  vss vss sg13_hv_nmos w=2u   l=0.45u       $ drives the phi1_n inverter, 50 fF
XMPP3 phi1_mid   phi1_late  vdd vdd sg13_hv_pmos w=4u   l=0.4u
XMNP4 phi1       phi1_late  vss vss sg13_hv_nmos w=6u   l=0.45u ng=2  $ top plates open, 360 fF in 0.35 ns
XMPP4 phi1       phi1_late  vdd vdd sg13_hv_pmos w=6u   l=0.4u  ng=2
XMNP5 phi1_n     phi1_mid   vss vss sg13_hv_nmos w=3u   l=0.45u
XMPP5 phi1_n     phi1_mid   vdd vdd sg13_hv_pmos w=18u  l=0.4u  ng=2  $ top plates open, 440 fF in 0.4 ns

* ============================================================================
* Register clock, phi1 low for 25 ns
* ============================================================================

XMPS1 select_ramp phi1_n      vdd vdd sg13_hv_pmos w=2u   l=0.4u   $ resets the ramp
XMNS1 select_tail phi1_n      vss vss sg13_hv_nmos w=1u   l=0.45u
XRS   select_tail select_ramp vss rppd w=0.5u l=389u               $ 200 kOhm
XCS   select_ramp vss         cap_cmim w=9.3u l=9.3u               $ 131 fF
XMNS2 select_late select_ramp vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum load on the ramp
XMPS2 select_late select_ramp vdd vdd sg13_hv_pmos w=1u   l=0.4u
XMNS3 select_n    select_late vss vss sg13_hv_nmos w=0.5u l=0.45u
XMPS3 select_n    select_late vdd vdd sg13_hv_pmos w=1u   l=0.4u
XMNS4 clk_sel     select_n    vss vss sg13_hv_nmos w=0.5u l=0.45u  $ 15 fF
XMPS4 clk_sel     select_n    vdd vdd sg13_hv_pmos w=0.5u l=0.4u

* ============================================================================
* Hold clock, clk_sel delayed 16.5 ns and ended by late
* ============================================================================
* The delay lets the controller and the select level shifters settle
* before any hold switch closes.

XMPH1 hold_ramp  clk_sel    vdd vdd sg13_hv_pmos w=2u   l=0.4u   $ resets the ramp
XMNH1 hold_tail  clk_sel    vss vss sg13_hv_nmos w=1u   l=0.45u
XRH   hold_tail  hold_ramp  vss rppd w=0.5u l=389u               $ 200 kOhm
XCH   hold_ramp  vss        cap_cmim w=7.2u l=7.2u               $ 77 fF
XMNH2 hold_on    hold_ramp  vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum load on the ramp
XMPH2 hold_on    hold_ramp  vdd vdd sg13_hv_pmos w=1u   l=0.4u
XMNH3 phi2_n     hold_on    phi2_tail vss sg13_hv_nmos w=0.5u l=0.45u  $ stack of two
XMNH4 phi2_tail  late_n     vss       vss sg13_hv_nmos w=0.5u l=0.45u
XMPH6 phi2_tail  late_n     vdd       vdd sg13_hv_pmos w=0.5u l=0.4u   $ stack node high while late_n is low
XMPH3 phi2_n     hold_on    vdd       vdd sg13_hv_pmos w=0.5u l=0.4u
XMPH4 phi2_n     late_n     vdd       vdd sg13_hv_pmos w=0.5u l=0.4u
XMNH5 phi2       phi2_n     vss       vss sg13_hv_nmos w=0.5u l=0.45u  $ four switch drivers, 30 fF
XMPH5 phi2       phi2_n     vdd       vdd sg13_hv_pmos w=1.5u l=0.4u

* ============================================================================
* S/H reset, the complement of phi2
* ============================================================================
* The S/H stays in closed loop, reset to vcm, except while a capacitor is
* flipped. phir falls 0.2 ns after phi2 rises, long before the slow
* turn-on of the flip switches, and rises over several nanoseconds after
* phi2 falls, once the flip switches are off, so the reset never shorts a
* flipped capacitor.

XMNR  phir       phi2       vss       vss sg13_hv_nmos w=1u   l=0.45u  $ reset opens fast, 15 fF in 0.2 ns
XMPR  phir       phi2       vdd       vdd sg13_hv_pmos w=0.5u l=6u     $ reset closes about 4 ns after phi2 falls

* ============================================================================
* Wire loads
* ============================================================================

XCW1  late_ramp   vss cparasitic c=3f
XCW2  track_ramp  vss cparasitic c=3f
XCW3  phi1_ramp   vss cparasitic c=3f
XCW4  select_ramp vss cparasitic c=3f
XCW5  hold_ramp   vss cparasitic c=3f
XCW6  phi1e_drive vss cparasitic c=3f
XCW7  late        vss cparasitic c=5f
XCW8  late_n      vss cparasitic c=5f
XCW9  track_on    vss cparasitic c=5f
XCW10 sampled     vss cparasitic c=5f
XCW11 phi1_late   vss cparasitic c=5f
XCW12 phi1_mid    vss cparasitic c=5f
XCW13 select_late vss cparasitic c=5f
XCW14 select_n    vss cparasitic c=5f
XCW15 hold_on     vss cparasitic c=10f   $ gate row of phi2_n and its wire
XCW16 phi2_n      vss cparasitic c=10f
XCW17 phi2        vss cparasitic c=35f   $ runs to four switch drivers and the S/H reset dummy
XCW18 phir        vss cparasitic c=10f   $ runs to the S/H reset switch

.ends clkgen

* ----------------------------------------------------------------------------
* array.spice -- matched ladder, feedback dividers and sampling caps
* ----------------------------------------------------------------------------

.subckt array vin vcm_return inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3
+ out0 out1 out2 out3 top0 top1 top2 top3 bottom0 bottom1 bottom2 bottom3 vss

* ============================================================================
* Input attenuator, R/16
* ============================================================================
* Every resistor below is the same rppd unit R (6 x 60 um, about 2.6 kOhm and
* 36 fF). Each is its own instance, because copies made with m share one
* mismatch draw. 16 units in parallel against the ladder's 2R give a = 32/33.

XRA1  vin n0 vss rppd w=6u l=60u    $ 6 x 60 um: 0.08 % sigma per unit
XRA2  vin n0 vss rppd w=6u l=60u
XRA3  vin n0 vss rppd w=6u l=60u
XRA4  vin n0 vss rppd w=6u l=60u
XRA5  vin n0 vss rppd w=6u l=60u
XRA6  vin n0 vss rppd w=6u l=60u
XRA7  vin n0 vss rppd w=6u l=60u
XRA8  vin n0 vss rppd w=6u l=60u
XRA9  vin n0 vss rppd w=6u l=60u
XRA10 vin n0 vss rppd w=6u l=60u
XRA11 vin n0 vss rppd w=6u l=60u
XRA12 vin n0 vss rppd w=6u l=60u
XRA13 vin n0 vss rppd w=6u l=60u
XRA14 vin n0 vss rppd w=6u l=60u
XRA15 vin n0 vss rppd w=6u l=60u
XRA16 vin n0 vss rppd w=6u l=60u

* ============================================================================
* R-2R ladder
* ============================================================================
* n0 has no shunt, so the ladder loads the attenuator with 2R and each
* following node halves the one before.

XRL01  n0    n1         vss rppd w=6u l=60u   $ series R
XRL1A  n1    s1         vss rppd w=6u l=60u   $ shunt 2R, two units in series
XRL1B  s1    vcm_return vss rppd w=6u l=60u
XRL12  n1    n2         vss rppd w=6u l=60u
XRL2A  n2    s2         vss rppd w=6u l=60u
XRL2B  s2    vcm_return vss rppd w=6u l=60u
XRL23  n2    inp3       vss rppd w=6u l=60u
XRL3A  inp3  s3         vss rppd w=6u l=60u
XRL3B  s3    vcm_return vss rppd w=6u l=60u
XRLTA  inp3  t3         vss rppd w=6u l=60u   $ termination 2R
XRLTB  t3    vcm_return vss rppd w=6u l=60u

* ============================================================================
* Tap series resistors
* ============================================================================
* They balance the first-moment delays from vin to each gain-stage input
* against the whole loaded network (gmid/size_array.py). Tap 0 gets the
* least resistance that brings the skew under 0.25 ns, because its noise
* adds to the gain-8 channel. Its six parallel units slow it with their
* substrate capacitance more than a series string of equal value would.
* Tap 3 takes none, so n3 is inp3 itself.

XRT0A  n0    m0         vss rppd w=6u l=60u   $ tap 0: R + R/6
XRT0B  m0    inp0       vss rppd w=6u l=60u
XRT0C  m0    inp0       vss rppd w=6u l=60u
XRT0D  m0    inp0       vss rppd w=6u l=60u
XRT0E  m0    inp0       vss rppd w=6u l=60u
XRT0F  m0    inp0       vss rppd w=6u l=60u
XRT0G  m0    inp0       vss rppd w=6u l=60u
XRT1A  n1    m1         vss rppd w=6u l=60u   $ tap 1: 2 R
XRT1B  m1    inp1       vss rppd w=6u l=60u
XRT2A  n2    inp2       vss rppd w=6u l=60u   $ tap 2: R

* ============================================================================
* Feedback dividers, gain 1 + 14/2 = 8
* ============================================================================
* R2 is 14 units from out to inn, R1 is 2 units from inn to vcm_return. The
* lead capacitor across R2 puts a zero near 35 MHz that cancels the pole of
* the feedback node.

* channel 0
XRF0_1  out0   d0_1   vss rppd w=6u l=60u    $ R2: 14 units in series
XRF0_2  d0_1   d0_2   vss rppd w=6u l=60u
XRF0_3  d0_2   d0_3   vss rppd w=6u l=60u
XRF0_4  d0_3   d0_4   vss rppd w=6u l=60u
XRF0_5  d0_4   d0_5   vss rppd w=6u l=60u
XRF0_6  d0_5   d0_6   vss rppd w=6u l=60u
XRF0_7  d0_6   d0_7   vss rppd w=6u l=60u
XRF0_8  d0_7   d0_8   vss rppd w=6u l=60u
XRF0_9  d0_8   d0_9   vss rppd w=6u l=60u
XRF0_10 d0_9   d0_10  vss rppd w=6u l=60u
XRF0_11 d0_10  d0_11  vss rppd w=6u l=60u
XRF0_12 d0_11  d0_12  vss rppd w=6u l=60u
XRF0_13 d0_12  d0_13  vss rppd w=6u l=60u
XRF0_14 d0_13  inn0   vss rppd w=6u l=60u
XRF0_15 inn0   e0     vss rppd w=6u l=60u    $ R1: 2 units in series
XRF0_16 e0     vcm_return vss rppd w=6u l=60u
XCL0    out0   inn0   cap_cmim w=9u l=9u       $ lead capacitor, about 125 fF

* channel 1
XRF1_1  out1   d1_1   vss rppd w=6u l=60u    $ R2: 14 units in series
XRF1_2  d1_1   d1_2   vss rppd w=6u l=60u
XRF1_3  d1_2   d1_3   vss rppd w=6u l=60u
XRF1_4  d1_3   d1_4   vss rppd w=6u l=60u
XRF1_5  d1_4   d1_5   vss rppd w=6u l=60u
XRF1_6  d1_5   d1_6   vss rppd w=6u l=60u
XRF1_7  d1_6   d1_7   vss rppd w=6u l=60u
XRF1_8  d1_7   d1_8   vss rppd w=6u l=60u
XRF1_9  d1_8   d1_9   vss rppd w=6u l=60u
XRF1_10 d1_9   d1_10  vss rppd w=6u l=60u
XRF1_11 d1_10  d1_11  vss rppd w=6u l=60u
XRF1_12 d1_11  d1_12  vss rppd w=6u l=60u
XRF1_13 d1_12  d1_13  vss rppd w=6u l=60u
XRF1_14 d1_13  inn1   vss rppd w=6u l=60u
XRF1_15 inn1   e1     vss rppd w=6u l=60u    $ R1: 2 units in series
XRF1_16 e1     vcm_return vss rppd w=6u l=60u
XCL1    out1   inn1   cap_cmim w=9u l=9u       $ lead capacitor, about 125 fF

* channel 2
XRF2_1  out2   d2_1   vss rppd w=6u l=60u    $ R2: 14 units in series
XRF2_2  d2_1   d2_2   vss rppd w=6u l=60u
XRF2_3  d2_2   d2_3   vss rppd w=6u l=60u
XRF2_4  d2_3   d2_4   vss rppd w=6u l=60u
XRF2_5  d2_4   d2_5   vss rppd w=6u l=60u
XRF2_6  d2_5   d2_6   vss rppd w=6u l=60u
XRF2_7  d2_6   d2_7   vss rppd w=6u l=60u
XRF2_8  d2_7   d2_8   vss rppd w=6u l=60u
XRF2_9  d2_8   d2_9   vss rppd w=6u l=60u
XRF2_10 d2_9   d2_10  vss rppd w=6u l=60u
XRF2_11 d2_10  d2_11  vss rppd w=6u l=60u
XRF2_12 d2_11  d2_12  vss rppd w=6u l=60u
XRF2_13 d2_12  d2_13  vss rppd w=6u l=60u
XRF2_14 d2_13  inn2   vss rppd w=6u l=60u
XRF2_15 inn2   e2     vss rppd w=6u l=60u    $ R1: 2 units in series
XRF2_16 e2     vcm_return vss rppd w=6u l=60u
XCL2    out2   inn2   cap_cmim w=9u l=9u       $ lead capacitor, about 125 fF

* channel 3
XRF3_1  out3   d3_1   vss rppd w=6u l=60u    $ R2: 14 units in series
XRF3_2  d3_1   d3_2   vss rppd w=6u l=60u
XRF3_3  d3_2   d3_3   vss rppd w=6u l=60u
XRF3_4  d3_3   d3_4   vss rppd w=6u l=60u
XRF3_5  d3_4   d3_5   vss rppd w=6u l=60u
XRF3_6  d3_5   d3_6   vss rppd w=6u l=60u
XRF3_7  d3_6   d3_7   vss rppd w=6u l=60u
XRF3_8  d3_7   d3_8   vss rppd w=6u l=60u
XRF3_9  d3_8   d3_9   vss rppd w=6u l=60u
XRF3_10 d3_9   d3_10  vss rppd w=6u l=60u
XRF3_11 d3_10  d3_11  vss rppd w=6u l=60u
XRF3_12 d3_11  d3_12  vss rppd w=6u l=60u
XRF3_13 d3_12  d3_13  vss rppd w=6u l=60u
XRF3_14 d3_13  inn3   vss rppd w=6u l=60u
XRF3_15 inn3   e3     vss rppd w=6u l=60u    $ R1: 2 units in series
XRF3_16 e3     vcm_return vss rppd w=6u l=60u
XCL3    out3   inn3   cap_cmim w=9u l=9u       $ lead capacitor, about 125 fF

* ============================================================================
* Sampling capacitors
* ============================================================================

XCS0 top0 bottom0 cap_cmim w=25.8u l=25.8u   $ Cs = 1 pF: kT/C 64 uV at the output
XCS1 top1 bottom1 cap_cmim w=25.8u l=25.8u
XCS2 top2 bottom2 cap_cmim w=25.8u l=25.8u
XCS3 top3 bottom3 cap_cmim w=25.8u l=25.8u

.ends array

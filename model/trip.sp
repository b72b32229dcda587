* trip -- trip points of the overrange comparators for the model

* ----------------------------------------------------------------------------
* trip.sp -- trip points of the overrange comparators for the model
* ----------------------------------------------------------------------------
* model/bench.py fills in the corner's header and netlist. Each comparator
* decides once every 40 ns while its input climbs in 0.5 mV steps from
* 10 mV below its threshold, the nominal string taps 2.47 V and 0.53 V.

.include @HEADER@
.include @NETLIST@

Vdd     vdd  0 {vdd}
Vhigh   high 0 2.47
Vlow    low  0 0.53
Vclock  phic 0 pulse(0 {vdd} 200n 200p 200p 99.8n 300n)

Bhigh   climb_high 0 v = 2.46 + 1m * floor(time / 300n)
Blow    climb_low  0 v = 0.52 + 1m * floor(time / 300n)
* Each input sees a gain-stage output in track, about 1 kOhm with Cs.

Rhigh   climb_high out_high 1k
Rlow    climb_low  out_low  1k
XCSH    out_high   0        cap_cmim w=25.8u l=25.8u
XCSL    out_low    0        cap_cmim w=25.8u l=25.8u

XHIGH   out_high high     phic flag_high vdd 0 cmp_hi
XLOW    low      out_low  phic flag_low  vdd 0 cmp_lo
XCH     flag_high 0 cparasitic c=5f
XCL     flag_low  0 cparasitic c=5f

.control
tran 2n 6300n
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(climb_high) v(climb_low) v(flag_high) v(flag_low)
.endc

.end

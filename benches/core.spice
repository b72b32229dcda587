* ----------------------------------------------------------------------------
* core.spice -- analog core with its phases brought out to the bench
* ----------------------------------------------------------------------------
* The front end without clock generator, level shifters and controller,
* for block benches that set the phases themselves. Nets keep the names of
* the top level, so probes read xcore.out0, xcore.top0 and so on.

.include ../spice/channel.spice
.include ../spice/sha.spice

.subckt core vin vcm vcm_return vrefp vrefn ibias hold
+ phi1 phi1_n phi1e phi1e_n phic phi2 phir sel0 sel1 sel2 sel3 vdd vss

XARRAY  vin vcm_return inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3
+       out0 out1 out2 out3 top0 top1 top2 top3 bottom0 bottom1 bottom2 bottom3 vss array
XTHRESH vrefp vrefn high low vss thresh
XBIAS   ibias bias0 bias1 bias2 bias3 bias_sha vdd vss bias

XCH0 inp0 inn0 out0 top0 bottom0 vcm_return sum hold high low
+    phi1 phi1_n phi1e phi1e_n phic phi2 sel0 flag0 flag4 bias0 vdd vss channel
XCH1 inp1 inn1 out1 top1 bottom1 vcm_return sum hold high low
+    phi1 phi1_n phi1e phi1e_n phic phi2 sel1 flag1 flag5 bias1 vdd vss channel
XCH2 inp2 inn2 out2 top2 bottom2 vcm_return sum hold high low
+    phi1 phi1_n phi1e phi1e_n phic phi2 sel2 flag2 flag6 bias2 vdd vss channel
XCH3 inp3 inn3 out3 top3 bottom3 vcm_return sum hold high low
+    phi1 phi1_n phi1e phi1e_n phic phi2 sel3 flag3 flag7 bias3 vdd vss channel

XSHA sum hold vcm phir phi2 bias_sha vdd vss sha

XCWF0 flag0 vss cparasitic c=5f    $ lvl_down inputs
XCWF1 flag1 vss cparasitic c=5f
XCWF2 flag2 vss cparasitic c=5f
XCWF3 flag3 vss cparasitic c=5f
XCWF4 flag4 vss cparasitic c=5f
XCWF5 flag5 vss cparasitic c=5f
XCWF6 flag6 vss cparasitic c=5f
XCWF7 flag7 vss cparasitic c=5f

.ends core

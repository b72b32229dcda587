* ----------------------------------------------------------------------------
* kinrange.spice -- floating-point sampling front end, top level
* ----------------------------------------------------------------------------
* Parent cell: it only wires leaves and is included by the decks.

.include channel.spice
.include sha.spice
.include controller.spice

.subckt kinrange vin vcm vcm_return vrefp vrefn ibias clk rst_n
+ hold exp0 exp1 ovr vdd vddd vss

* ============================================================================
* Passives, thresholds and bias
* ============================================================================

XARRAY  vin vcm_return inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3
+       out0 out1 out2 out3 top0 top1 top2 top3 bottom0 bottom1 bottom2 bottom3 vss array
XTHRESH vrefp vrefn high low vss thresh
XBIAS   ibias bias0 bias1 bias2 bias3 bias_sha vdd vss bias

* ============================================================================
* Clock phases
* ============================================================================

XCLKUP  clk     clk_hv     clk_hv_n vddd vdd vss lvl_up
XCLKGEN clk_hv  phi1 phi1_n phi1e phi1e_n phic clk_sel phi2 phir vdd vss clkgen
XSELCK  clk_sel clk_sel_lv vddd vss lvl_down

* ============================================================================
* Channels, gain 8 a / 2^k
* ============================================================================

XCH0 inp0 inn0 out0 top0 bottom0 vcm_return sum hold high low
+    phi1 phi1_n phi1e phi1e_n phic phi2 sel0 flag0 flag4 bias0 vdd vss channel
XCH1 inp1 inn1 out1 top1 bottom1 vcm_return sum hold high low
+    phi1 phi1_n phi1e phi1e_n phic phi2 sel1 flag1 flag5 bias1 vdd vss channel
XCH2 inp2 inn2 out2 top2 bottom2 vcm_return sum hold high low
+    phi1 phi1_n phi1e phi1e_n phic phi2 sel2 flag2 flag6 bias2 vdd vss channel
XCH3 inp3 inn3 out3 top3 bottom3 vcm_return sum hold high low
+    phi1 phi1_n phi1e phi1e_n phic phi2 sel3 flag3 flag7 bias3 vdd vss channel

XSHA sum hold vcm phir phi2 bias_sha vdd vss sha

* ============================================================================
* Exponent controller and its level shifters
* ============================================================================

XFLAG0  flag0 flag0_lv vddd vss lvl_down
XFLAG1  flag1 flag1_lv vddd vss lvl_down
XFLAG2  flag2 flag2_lv vddd vss lvl_down
XFLAG3  flag3 flag3_lv vddd vss lvl_down
XFLAG4  flag4 flag4_lv vddd vss lvl_down
XFLAG5  flag5 flag5_lv vddd vss lvl_down
XFLAG6  flag6 flag6_lv vddd vss lvl_down
XFLAG7  flag7 flag7_lv vddd vss lvl_down

XCTRL   rst_n clk_sel_lv flag0_lv flag1_lv flag2_lv flag3_lv flag4_lv flag5_lv flag6_lv flag7_lv
+       sel0_lv sel1_lv sel2_lv sel3_lv exp0 exp1 ovr vddd vss controller

XSEL0   sel0_lv sel0 sel0_n vddd vdd vss lvl_up
XSEL1   sel1_lv sel1 sel1_n vddd vdd vss lvl_up
XSEL2   sel2_lv sel2 sel2_n vddd vdd vss lvl_up
XSEL3   sel3_lv sel3 sel3_n vddd vdd vss lvl_up

* ============================================================================
* Wire loads
* ============================================================================

XCWE    phi1e   vss cparasitic c=30f    $ one net along 40 bottom-plate units
XCWEN   phi1e_n vss cparasitic c=25f    $ one net along 8 dummy units and 4 capacitors
XCWC    phic    vss cparasitic c=25f    $ eight comparator clocks
XCWT1   phi1    vss cparasitic c=30f    $ six tgate fingers a channel
XCWT2   phi1_n  vss cparasitic c=30f
XCWH    high    vss cparasitic c=10f
XCWL    low     vss cparasitic c=10f

.ends kinrange

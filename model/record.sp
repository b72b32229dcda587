* record -- core and clock generator on the model's fitting record

* ----------------------------------------------------------------------------
* record.sp -- core and clock generator on the model's fitting record
* ----------------------------------------------------------------------------
* model/bench.py fills in the corner's header and netlist.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/core.spice
.include @ROOT@/benches/references.spice

* ============================================================================
* Supplies
* ============================================================================

Vdd     vdd          0  pwl(0 0 100n {vdd})
Vbias   bias_supply  0  pwl(0 0 100n {vdd})
Vddd    vddd         0  {vddd}
Ibias   bias_supply  ibias 10u

* ============================================================================
* Record
* ============================================================================
* Samples are taken at 1000 + 2000 n ns. Sample 0 and 1 hold vcm - 0.08 and
* vcm + 0.08, in range for every channel, for the gains and offsets. Sample
* 2 sits on a 0.5 V/us ramp for the delays. The gain-8 stage then goes to
* its upper rail, comes back down at 0.5 V/us for the dead time, and
* visits its lower rail. From 7200 ns a 93 kHz sine of 0.1 V, in range for
* gain 8, gives samples 4 to 13 for the agreement with the model.

Vrecord record 0 pwl(0 1.42 2100n 1.42 2120n 1.58 4100n 1.58 4120n 1.45 4900n 1.45
+ 5100n 1.55 5200n 1.75 6000n 1.75 6600n 1.45 6650n 1.25 6950n 1.25 7150n 1.45)
Bsine   vin_source record v = (time >= 7200n) ? 0.05 + 0.1 * sin(2 * pi * 93k * (time - 7200n) - pi / 6) : 0
Rin     vin_source vin 100

* ============================================================================
* Clock and core
* ============================================================================
* The gain-8 channel is selected for good. No step may exceed 5 ns, as in
* the offset bench.

Vclk    clk_source 0 pulse({vddd} 0 1000n 200p 200p 999.8n 2000n)
Rclk    clk_source clk 50
XCLKUP  clk clk_hv clk_hv_n vddd vdd 0 lvl_up
XCLKGEN clk_hv phi1 phi1_n phi1e phi1e_n phic clk_sel phi2 phir vdd 0 clkgen
XSELCK  clk_sel clk_sel_lv vddd 0 lvl_down
XCORE   vin vcm vcm_return vrefp vrefn ibias hold phi1 phi1_n phi1e phi1e_n phic phi2 phir vdd 0 0 0 vdd 0 core
XCHOLD  hold 0 cap_cmim w=25.8u l=25.8u

.control
tran 10n 28u 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vin) v(vcm_return) v(vcm) v(clk) v(phi1e) v(phi1)
+ v(xcore.top0) v(xcore.top1) v(xcore.top2) v(xcore.top3)
+ v(xcore.bottom0) v(xcore.bottom1) v(xcore.bottom2) v(xcore.bottom3)
+ v(xcore.out0) v(hold) v(xcore.high) v(xcore.low)
.endc

.end

* offset -- input-referred offset of the gain-8 channel with the S/H

* ----------------------------------------------------------------------------
* offset.sp -- input-referred offset of the gain-8 channel with the S/H
* ----------------------------------------------------------------------------

.include core.spice
.include references.spice

* ============================================================================
* Supplies
* ============================================================================
* Both ramp up in 100 ns as at power-up, since the run starts with uic.

Vdd     vdd          0  pwl(0 0 100n {vdd})
Vbias   bias_supply  0  pwl(0 0 100n {vdd})

* ============================================================================
* Circuit
* ============================================================================
* vin sits at vcm and the gain-8 channel is selected for good, so the held
* value after one period is the untrimmed offset of amplifier, sampling,
* flip and hold. Real phases come from the clock generator.

Vsig    vin_source 0 1.5
Rin     vin_source vin 100
Ibias   bias_supply ibias 10u
Vddd    vddd 0 {vddd}
* No step may exceed 5 ns. With no ceiling and trtol at 7, 7 of 150 runs
* stopped on a time step too small just after the sampling edge.
Vclk    clk_source 0 pulse({vddd} 0 1000n 200p 200p 999.8n 2000n)
Rclk    clk_source clk 50

XCLKUP  clk clk_hv clk_hv_n vddd vdd 0 lvl_up
XCLKGEN clk_hv phi1 phi1_n phi1e phi1e_n phic clk_sel phi2 phir vdd 0 clkgen
XSELCK  clk_sel clk_sel_lv vddd 0 lvl_down

XCORE   vin vcm vcm_return vrefp vrefn ibias hold phi1 phi1_n phi1e phi1e_n phic phi2 phir vdd 0 0 0 vdd 0 core
XCHOLD  hold 0 cap_cmim w=25.8u l=25.8u

* ============================================================================
* Run
* ============================================================================
* The channel gain is 8 a with the bench's source divider (a = 0.9520).

.param channel_gain = 7.6160
.tran 10n 2u 0 5n uic
.meas tran held find v(hold) at=1990n
.meas tran offset_mv param='1000 * (held - 1.5) / channel_gain'

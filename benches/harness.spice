* ----------------------------------------------------------------------------
* harness.spice -- supplies, references and loads around kinrange
* ----------------------------------------------------------------------------
* Each deck that includes this file defines its own vin_source, clk_source
* and rst_source, which reach the pins through the source impedances below.
* The whole circuit has no DC operating point that ngspice finds reliably,
* so the decks start with uic from a 100 ns supply ramp, as at power-up.
* The clock starts high, so the first 1000 ns track and settle.

.include ../spice/kinrange.spice

* ============================================================================
* Supplies and references
* ============================================================================
* vcm and vcm_return are two pins tied to one reference, so the ladder
* current never reaches the quiet vcm. vcm_return carries up to 0.6 mA of
* signal current and is driven from 1 Ohm, as its pin requires. ibias has a
* supply of its own, so Vdd carries the front end's current alone.

Vdd     vdd          0  pwl(0 0 100n {vdd})
Vddd    vddd         0  pwl(0 0 100n {vddd})
Vcm     vcm_source   0  1.5
Rcm     vcm_source   vcm         10
Rcmr    vcm_source   vcm_return  1
Vrefp   vrefp_source 0  2.5
Rrefp   vrefp_source vrefp       10
Vrefn   vrefn_source 0  0.5
Rrefn   vrefn_source vrefn       10
Vbias   bias_supply  0  pwl(0 0 100n {vdd})
Ibias   bias_supply  ibias       10u

* ============================================================================
* Signal, clock and reset
* ============================================================================

Rin     vin_source   vin         100
Rclk    clk_source   clk         50
Rrst    rst_source   rst_n       50

* ============================================================================
* Front end and its loads
* ============================================================================

XDUT    vin vcm vcm_return vrefp vrefn ibias clk rst_n hold exp0 exp1 ovr vdd vddd 0 kinrange
XCHOLD  hold 0 cap_cmim w=25.8u l=25.8u          $ converter input, 1 pF
XLOAD0  exp0_in exp0 vddd 0 sg13g2_buf_1          $ converter logic inputs
XLOAD1  exp1_in exp1 vddd 0 sg13g2_buf_1
XLOAD2  ovr_in  ovr  vddd 0 sg13g2_buf_1

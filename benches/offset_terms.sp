* offset_terms -- systematic offset terms of the gain-8 channel one by one

* ----------------------------------------------------------------------------
* offset_terms.sp -- systematic offset terms of the gain-8 channel
* ----------------------------------------------------------------------------
* A term is what a one-channel slice holds with that switch real and the
* others ideal, less what it holds with all of them ideal. The real switch
* of an ideal position stays in place with its gate held off, so its
* junctions still load the plates.

.include core.spice
.include references.spice

* ============================================================================
* Supplies
* ============================================================================
* Both ramp up in 100 ns as at power-up, since the run starts with uic.

Vdd     vdd          0  pwl(0 0 100n {vdd})
Vbias   bias_supply  0  pwl(0 0 100n {vdd})

* ============================================================================
* Product channel and clocks
* ============================================================================
* The gain-8 channel of the whole core, with the phases of the clock
* generator, as in the offset bench. Its clocks carry the load of four
* channels, and the slices take buffered copies of them, so every slice
* sees the product's edges.

Vsig    vin_source 0 1.5
Rin     vin_source vin 100
Ibias   bias_supply ibias 10u
Vddd    vddd 0 {vddd}
Vclk    clk_source 0 pulse({vddd} 0 1000n 200p 200p 999.8n 2000n)
Rclk    clk_source clk 50

XCLKUP  clk clk_hv clk_hv_n vddd vdd 0 lvl_up
XCLKGEN clk_hv phi1 phi1_n phi1e phi1e_n phic clk_sel phi2 phir vdd 0 clkgen
XSELCK  clk_sel clk_sel_lv vddd 0 lvl_down

XCORE   vin vcm vcm_return vrefp vrefn ibias hold phi1 phi1_n phi1e phi1e_n phic phi2 phir vdd 0 0 0 vdd 0 core
XCHOLD  hold 0 cap_cmim w=25.8u l=25.8u

* clock copies
* Each copy snaps smoothly to its rail within 0.1 V. The sampling edge of
* the core leaves a glitch of about 20 mV on phi1 and phi1_n through the
* plates and track switches of its own channels. Copied unfiltered into a
* slice with an ideal bottom plate, that glitch moved its held value by
* 0.16 mV, a term that no slice has of its own.

.subckt clean_copy clock copy
Bcopy copy 0 v = v(clock) + ({vdd} - v(clock)) / (1 + exp(({vdd - 0.1} - v(clock)) / 10m))
+ - v(clock) / (1 + exp((v(clock) - 0.1) / 10m))
.ends clean_copy

XCOPY1   phi1     track    clean_copy
XCOPY2   phi1_n   track_n  clean_copy
XCOPY3   phi1e    bottom   clean_copy
XCOPY4   phi1e_n  bottom_n clean_copy
XCOPY5   phic     compare  clean_copy
XCOPY6   phi2     flip     clean_copy
XCOPY7   phir     reset    clean_copy

* ideal flip clock
XFLIPDRIVE flip vdd flip_on flip_on_n vdd 0 swdrv
XCWFLIP    flip_on 0 cparasitic c=4f

XTHRESH  vrefp vrefn high low 0 thresh

* ============================================================================
* Ideal switch
* ============================================================================
* 100 Ohm while its clock stands more than 1 V above its plates, as an NMOS
* switch with its body effect, so it opens where the real one would. Off,
* it leaks 1 pS. One nanosiemens moved the floating plates by a millivolt
* before the flip.

.subckt ideal_switch a b clock
Bswitch a b i = v(a, b) * (1p + 10m / (1 + exp((1 + (v(a) + v(b)) / 2 - v(clock)) / 50m)))
.ends ideal_switch

* ============================================================================
* One-channel slice
* ============================================================================
* The gain-8 channel and the S/H with their own array and bias. Each switch
* position takes either its real clock, with the ideal switch off, or an
* off level, with the ideal switch following the clock. The other three
* capacitors of the array are shorted to vcm_return.

.subckt slice vin vcm vcm_return high low bias_supply hold
+ track track_n bottom bottom_n compare flip select reset reset_n
+ ideal_track ideal_bottom ideal_flip ideal_reset vdd vss

Ibias   bias_supply ibias 10u
XBIAS   ibias bias0 bias1 bias2 bias3 bias_sha vdd vss bias
XARRAY  vin vcm_return inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3
+       out0 out1 out2 out3 top0 vcm_return vcm_return vcm_return
+       bottom0 vcm_return vcm_return vcm_return vss array
XCH0    inp0 inn0 out0 top0 bottom0 vcm_return sum hold high low
+       track track_n bottom bottom_n compare flip select flag_high flag_low bias0 vdd vss channel
XSHA    sum hold vcm reset reset_n bias_sha vdd vss sha
XCHOLD  hold vss cap_cmim w=25.8u l=25.8u
XCWH    flag_high vss cparasitic c=5f
XCWL    flag_low  vss cparasitic c=5f

XTRACK  out0    top0       ideal_track  ideal_switch
XBOTTOM bottom0 vcm_return ideal_bottom ideal_switch
XFLIPT  top0    hold       ideal_flip   ideal_switch
XFLIPB  bottom0 sum        ideal_flip   ideal_switch
XRESET  hold    sum        ideal_reset  ideal_switch

.ends slice

* ============================================================================
* Slices
* ============================================================================
* The reset dummy belongs to the reset position and is held off with the
* real reset switch.

*                          track    track_n bottom  bottom_n compare flip select reset reset_n  ideal: track bottom flip    reset
XIDEAL  vin vcm vcm_return high low bias_supply hold_ideal
+                          0        vdd     0       0        compare flip 0      0     0               track bottom flip_on reset vdd 0 slice
XBOTTOM vin vcm vcm_return high low bias_supply hold_bottom
+                          0        vdd     bottom  bottom_n compare flip 0      0     0               track 0      flip_on reset vdd 0 slice
XTRACK  vin vcm vcm_return high low bias_supply hold_track
+                          track    track_n 0       0        compare flip 0      0     0               0     bottom flip_on reset vdd 0 slice
XFLIP   vin vcm vcm_return high low bias_supply hold_flip
+                          0        vdd     0       0        compare flip vdd    0     0               track bottom 0       reset vdd 0 slice
XRESET  vin vcm vcm_return high low bias_supply hold_reset
+                          0        vdd     0       0        compare flip 0      reset flip            track bottom flip_on 0     vdd 0 slice
XREAL   vin vcm vcm_return high low bias_supply hold_real
+                          track    track_n bottom  bottom_n compare flip vdd    reset flip            0     0      0       0     vdd 0 slice

* ============================================================================
* Run
* ============================================================================
* Every held value is read against vcm and referred to vin through the
* channel gain 8 a with the bench's source divider (a = 0.9520). The gain
* stage's own offset is its output against vcm_return just before the
* sampling edge. The S/H term is what the all-ideal slice holds beyond it,
* and the interaction what the all-real slice holds beyond the sum of all
* terms. total_mv is the product channel itself. It differs from the
* all-real slice by the effect of the phi1 glitch, which the clock copies
* leave out.

.param channel_gain = 7.6160
.tran 10n 2u 0 5n uic

.meas tran output    find v(xcore.out0) at=990n
.meas tran return    find v(vcm_return) at=990n
.meas tran ideal     find v(hold_ideal)  at=1990n
.meas tran bottom_v  find v(hold_bottom) at=1990n
.meas tran track_v   find v(hold_track)  at=1990n
.meas tran flip_v    find v(hold_flip)   at=1990n
.meas tran reset_v   find v(hold_reset)  at=1990n
.meas tran real      find v(hold_real)   at=1990n
.meas tran product   find v(hold)        at=1990n

.meas tran stage          param='output - return'
.meas tran gain_stage_mv  param='1000 * stage / channel_gain'
.meas tran sha_mv         param='1000 * (ideal - 1.5 - stage) / channel_gain'
.meas tran bottom_mv      param='1000 * (bottom_v - ideal) / channel_gain'
.meas tran track_mv       param='1000 * (track_v - ideal) / channel_gain'
.meas tran flip_mv        param='1000 * (flip_v - ideal) / channel_gain'
.meas tran reset_mv       param='1000 * (reset_v - ideal) / channel_gain'
.meas tran slice_mv       param='1000 * (real - 1.5) / channel_gain'
.meas tran interaction_mv param='1000 * (real - bottom_v - track_v - flip_v - reset_v + 3 * ideal) / channel_gain'
.meas tran total_mv       param='1000 * (product - 1.5) / channel_gain'

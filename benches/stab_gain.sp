* stab_gain
* ----------------------------------------------------------------------------
* stab_gain.sp -- gain-stage loop gain at five output levels
* ----------------------------------------------------------------------------

.include ../spice/array.spice
.include ../spice/opamp_gain.spice
.include ../spice/bias.spice
.include ../spice/tgate.spice
.include ../spice/nswitch.spice

* ============================================================================
* Supplies and references
* ============================================================================

Vdd      vdd        0  {vdd}
Vcm      vcm_source 0  1.5
Rcm      vcm_source vcm        10
Rreturn  vcm_source vcm_return 10
Iibias   vdd        ibias      10u
Vin      vin_source 0  1.5
Rin      vin_source vin        100
Vtrack   track      0  0
Vtrackb  trackb     0  0

* The S/H is not in this bench, so its bias output sinks from vdd.
Xbias ibias bias0 bias1 bias2 bias3 vdd vdd 0 bias

Xarray vin vcm_return inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3
+ out0 out1 out2 out3 top0 vcm vcm vcm bottom0 vcm vcm vcm 0 array

* ============================================================================
* Channel 0, loop broken at the op-amp output
* ============================================================================
* Vprobe and Iprobe inject voltage and current in turn. The loop gain follows
* from both runs as T = (Tv Ti - 1) / (Tv + Ti + 2).

Xamp0    inp0 inn0 drive0 bias0 vdd 0 opamp_gain
Vprobe   out0 drive0 dc 0 ac 1
Iprobe   0    drive0 dc 0 ac 0
Xtrack0   out0 top0 track trackb vdd 0 tgate fingers=4
Xtrackd0  out0 out0 trackb track vdd 0 tgate fingers=2

* bottom-plate units and dummies
Xbottom1  bottom0 vcm     track  0 nswitch
Xbottom2  bottom0 vcm     track  0 nswitch
Xbottom3  bottom0 vcm     track  0 nswitch
Xbottom4  bottom0 vcm     track  0 nswitch
Xbottom5  bottom0 vcm     track  0 nswitch
Xbottom6  bottom0 vcm     track  0 nswitch
Xbottom7  bottom0 vcm     track  0 nswitch
Xbottom8  bottom0 vcm     track  0 nswitch
Xbottom9  bottom0 vcm     track  0 nswitch
Xbottom10 bottom0 vcm     track  0 nswitch
Xdummy1   bottom0 bottom0 trackb 0 nswitch
Xdummy2   bottom0 bottom0 trackb 0 nswitch
Xdummyc   bottom0 trackb  cap_cmim w=1.72u l=1.72u

XCcmp0    out0 0 cparasitic c=50f                $ two comparator inputs

* ============================================================================
* Channels 1 to 3
* ============================================================================

Xamp1  inp1 inn1 out1 bias1 vdd 0 opamp_gain
Xamp2  inp2 inn2 out2 bias2 vdd 0 opamp_gain
Xamp3  inp3 inn3 out3 bias3 vdd 0 opamp_gain
XCcmp1 out1 0 cparasitic c=50f
XCcmp2 out2 0 cparasitic c=50f
XCcmp3 out3 0 cparasitic c=50f

* ============================================================================
* Sweep of output level and sampling capacitor
* ============================================================================
* The input is corrected once from the first operating point, so out0 lands
* on each level within a fraction of a mV. level_error_mv reports the worst.

.control
save drive0 out0 vprobe#branch vdd
set worst_pm    = 1000
set worst_ugf   = 1e12
set worst_t0    = 1000
set worst_error = 0
set slope       = 7.62

op
let supply = v(vdd)
set supply = $&supply

foreach level 1.5 2.5 0.5 2.7 0.3
  foreach cs 1 0
    if $cs = 1
      alter vtrack  dc = $supply
      alter vtrackb dc = 0
    else
      alter vtrack  dc = 0
      alter vtrackb dc = $supply
    end

    let vinset = 1.5 + ($level - 1.5)/$slope
    set vinset = $&vinset
    alter vin dc = $vinset
    op
    let vinset = $vinset + ($level - v(out0))/$slope
    alter vin dc = $&vinset
    op
    let error = abs(v(out0) - $level)*1000
    if error > $worst_error
      set worst_error = $&error
    end

    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 100 1g
    set first = $curplot
    let vx = v(drive0)
    let vy = v(out0)

    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 100 1g
    let tv  = -{$first}.vx/{$first}.vy
    let ir  = -i(vprobe)
    let ti  = (1 - ir)/ir
    let t   = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf   when tdb=0
    meas ac phase find tph when tdb=0
    let pm  = phase + 180
    let t0  = tdb[0]
    let mhz = ugf/1e6
    echo level $level cs $cs pm $&pm ugf_mhz $&mhz t0_db $&t0

    if pm < $worst_pm
      set worst_pm = $&pm
    end
    if mhz < $worst_ugf
      set worst_ugf = $&mhz
    end
    if t0 < $worst_t0
      set worst_t0 = $&t0
    end
  end
end

echo phase_margin_deg = $worst_pm
echo unity_gain_mhz = $worst_ugf
echo loop_gain_db = $worst_t0
echo level_error_mv = $worst_error
.endc

.end

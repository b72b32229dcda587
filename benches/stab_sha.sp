* stab_sha
* ----------------------------------------------------------------------------
* stab_sha.sp -- S/H op-amp loop gain in hold and in reset
* ----------------------------------------------------------------------------

.include ../spice/opamp_sha.spice
.include ../spice/bias.spice
.include ../spice/tgate.spice
.include ../spice/nswitch.spice
.include ../spice/sumswitch.spice
.include ../spice/sumdummy.spice

* ============================================================================
* Supplies and references
* ============================================================================

Vdd      vdd        0  {vdd}
Vcm      vcm_source 0  1.5
Rcm      vcm_source vcm 10
Iibias   vdd        ibias 10u
Vhold    phi2       0  0
Vholdb   phi2b      0  0
Vtrack   phi1       0  0
Vtrackb  phi1b      0  0
Vreset   reset      0  0

* The gain stages are not in this bench, so their bias outputs sink from vdd.
Xbias ibias vdd vdd vdd vdd bias_sha vdd 0 bias

* ============================================================================
* Op-amp, loop broken at its output
* ============================================================================
* Vprobe and Iprobe inject voltage and current in turn. The loop gain follows
* from both runs as T = (Tv Ti - 1) / (Tv + Ti + 2). In hold the summing node
* has no DC path, so Ldc closes the loop for the operating point only; it is
* open above a few Hz.

Xsha    vcm summing drive bias_sha vdd 0 opamp_sha
Vprobe  hold drive dc 0 ac 1
Iprobe  0    drive dc 0 ac 0
Ldc     hold summing 1e9
XChold  hold 0 cap_cmim w=25.8u l=25.8u          $ 1 pF converter load
XCwire  hold 0 cparasitic c=20f
Xreset  hold summing reset 0 sumswitch
Xdummy  summing phi2 0 sumdummy
XCsum   summing 0 cparasitic c=10f

* ============================================================================
* Channel 0 sampling capacitor and switches
* ============================================================================

XCs0    top0 bottom0 cap_cmim w=25.8u l=25.8u
Xflip0  hold top0 phi2 phi2b vdd 0 tgate
Xsum0   bottom0 summing phi2 0 sumswitch
Xtrack0 vcm top0 phi1 phi1b vdd 0 tgate fingers=4
Xbot1   bottom0 vcm     phi1  0 nswitch
Xbot2   bottom0 vcm     phi1  0 nswitch
Xbot3   bottom0 vcm     phi1  0 nswitch
Xbot4   bottom0 vcm     phi1  0 nswitch
Xbot5   bottom0 vcm     phi1  0 nswitch
Xbot6   bottom0 vcm     phi1  0 nswitch
Xbot7   bottom0 vcm     phi1  0 nswitch
Xbot8   bottom0 vcm     phi1  0 nswitch
Xbot9   bottom0 vcm     phi1  0 nswitch
Xbot10  bottom0 vcm     phi1  0 nswitch
Xdum1   bottom0 bottom0 phi1b 0 nswitch
Xdum2   bottom0 bottom0 phi1b 0 nswitch
Xdumc   bottom0 phi1b   cap_cmim w=1.72u l=1.72u
Xflipd0 bottom0 bottom0 0 0 sumswitch

* ============================================================================
* Open switches of channels 1 to 3
* ============================================================================

Xflip1  hold vcm 0 vdd vdd 0 tgate
Xflip2  hold vcm 0 vdd vdd 0 tgate
Xflip3  hold vcm 0 vdd vdd 0 tgate
Xsum1   vcm summing 0 0 sumswitch
Xsum2   vcm summing 0 0 sumswitch
Xsum3   vcm summing 0 0 sumswitch

* ============================================================================
* Hold and reset
* ============================================================================

.control
save drive hold summing vprobe#branch vdd
set worst_pm  = 1000
set worst_ugf = 1e12
set worst_t0  = 1000

op
let supply = v(vdd)
set supply = $&supply

foreach mode 1 0
  if $mode = 1
    alter vhold   dc = $supply
    alter vholdb  dc = 0
    alter vtrack  dc = 0
    alter vtrackb dc = $supply
    alter vreset  dc = 0
  else
    alter vhold   dc = 0
    alter vholdb  dc = $supply
    alter vtrack  dc = $supply
    alter vtrackb dc = 0
    alter vreset  dc = $supply
  end

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 100 1g
  set first = $curplot
  let vx = v(drive)
  let vy = v(hold)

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
  echo mode $mode pm $&pm ugf_mhz $&mhz t0_db $&t0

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

echo phase_margin_deg = $worst_pm
echo unity_gain_mhz = $worst_ugf
echo loop_gain_db = $worst_t0
.endc

.end

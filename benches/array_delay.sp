* array_delay -- channel delays of the drawn array at 93 kHz

* ----------------------------------------------------------------------------
* array_delay.sp -- channel delays of the drawn array at 93 kHz
* ----------------------------------------------------------------------------

* ============================================================================
* Array
* ============================================================================
* The source resistance is that of the skew testbench. The plates of the
* sampling capacitors are held at vcm_return, as a node with nothing but
* capacitors on it has no operating point.

Vsig     vin_source 0  dc 1.5 ac 1
Rin      vin_source vin 100
Vreturn  vcm_return 0  1.5
Vtop0    top0       0  1.5
Vtop1    top1       0  1.5
Vtop2    top2       0  1.5
Vtop3    top3       0  1.5
Vbot0    bottom0    0  1.5
Vbot1    bottom1    0  1.5
Vbot2    bottom2    0  1.5
Vbot3    bottom3    0  1.5

XDUT vin vcm_return inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 out0 out1 out2 out3
+ top0 top1 top2 top3 bottom0 bottom1 bottom2 bottom3 0 array

* ============================================================================
* Gain stages
* ============================================================================
* Ideal op-amps close the dividers, so the delays hold the array alone and
* every channel's divider carries its own signal, which the crosstalk
* between dividers needs. Each input carries the 55 fF that the gain stage
* shows in closed loop, the load for which the tap resistors were balanced.

Cinp0    inp0  0  55f
Cinp1    inp1  0  55f
Cinp2    inp2  0  55f
Cinp3    inp3  0  55f
Cinn0    inn0  0  55f
Cinn1    inn1  0  55f
Cinn2    inn2  0  55f
Cinn3    inn3  0  55f

Eamp0    out0  vcm_return  inp0 inn0  1e4
Eamp1    out1  vcm_return  inp1 inn1  1e4
Eamp2    out2  vcm_return  inp2 inn2  1e4
Eamp3    out3  vcm_return  inp3 inn3  1e4

* ============================================================================
* Run
* ============================================================================
* The delay at 93 kHz is the phase lag over the angular frequency, as in
* the skew testbench. array_skew_ns is the largest difference of the four.

.control
ac lin 1 93k 93k
let w = 2 * pi * 93e3
let delay0_ns = -1e9 * ph(v(out0)) / w
let delay1_ns = -1e9 * ph(v(out1)) / w
let delay2_ns = -1e9 * ph(v(out2)) / w
let delay3_ns = -1e9 * ph(v(out3)) / w
let gain0 = mag(v(out0))
let gain1 = mag(v(out1))
let gain2 = mag(v(out2))
let gain3 = mag(v(out3))

let delays = vector(4)
let delays[0] = delay0_ns
let delays[1] = delay1_ns
let delays[2] = delay2_ns
let delays[3] = delay3_ns
let array_skew_ns = vecmax(delays) - vecmin(delays)

print gain0 gain1 gain2 gain3
print delay0_ns delay1_ns delay2_ns delay3_ns
print array_skew_ns
.endc

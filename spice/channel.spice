* ----------------------------------------------------------------------------
* channel.spice -- one gain channel: amplifier, switches, comparators
* ----------------------------------------------------------------------------
* Parent cell: it only wires leaves and is included by the decks, never
* listed as a cell. The channel's passives live in the shared array.

.subckt channel inp inn out top bottom vcm_return sum hold high low
+ phi1 phi1_n phi1e phi1e_n phic phi2 sel flag_high flag_low bias vdd vss

* ============================================================================
* Gain stage
* ============================================================================
* The bottom plates sample against vcm_return, the node that the ladder and
* the dividers return to. Every channel's sample is then the same multiple
* of vin - vcm_return, so the drop across the return pin's impedance scales
* all channels alike and the ratios hold. After the flip the sample sits on
* the quiet vcm of the S/H.

XAMP    inp    inn    out    bias   vdd    vss    opamp_gain

* ============================================================================
* Sampling switches and their charge dummies
* ============================================================================
* Ten bottom-plate units and four track fingers hold the Cs lag under 1 ns
* at slow_hot. Each unit is a separate device of one geometry, so that the
* plate sees the same junctions whatever the count.
*
* The bottom-plate dummies sit on phi1e_n, which rises about 50 ps after
* phi1e falls, once the units have opened, so they take back their whole
* charge from the plate and none from vcm_return. A dummy of half the
* switch width took back too much, because the units give most of their
* channel to the low-impedance vcm_return as they open, and four units on
* eight left -0.70 mV input-referred at typ. Two units take back the part
* that grows with the gate overdrive, and the capacitor the part that
* follows vdd alone, both fitted over the five corners.
*
* The track dummy is half the track switch on the output side, clocked
* opposite. phi1_n lags phi1 by about 0.3 ns, so the output still dips by
* up to 90 mV as the top plates open at fast_cold. They open 9 to 13 ns
* after the sampling edge, once the comparators have decided at fast_cold
* and slow_hot, so that dip does not reach the flags.

XTRACK    out    top        phi1    phi1_n vdd vss tgate fingers=4   $ about 0.35 ns of Cs lag at slow_hot
XTRACKD   out    out        phi1_n  phi1   vdd vss tgate fingers=2   $ half the track switch

XSAMPLE1  bottom vcm_return phi1e   vss            nswitch             $ ten units: about 0.4 ns of Cs lag at slow_hot
XSAMPLE2  bottom vcm_return phi1e   vss            nswitch
XSAMPLE3  bottom vcm_return phi1e   vss            nswitch
XSAMPLE4  bottom vcm_return phi1e   vss            nswitch
XSAMPLE5  bottom vcm_return phi1e   vss            nswitch
XSAMPLE6  bottom vcm_return phi1e   vss            nswitch
XSAMPLE7  bottom vcm_return phi1e   vss            nswitch
XSAMPLE8  bottom vcm_return phi1e   vss            nswitch
XSAMPLE9  bottom vcm_return phi1e   vss            nswitch
XSAMPLE10 bottom vcm_return phi1e   vss            nswitch

XDUMMY1   bottom bottom     phi1e_n vss            nswitch             $ channel charge that stays on the plate
XDUMMY2   bottom bottom     phi1e_n vss            nswitch
XDUMMYC   bottom phi1e_n    cap_cmim w=1.72u l=1.72u                   $ 4.4 fF: overlap charge of the ten units

* ============================================================================
* Flip onto the sample-and-hold
* ============================================================================

XDRIVE  phi2   sel    on     on_n   vdd    vss    swdrv
XFLIPT  top    hold   on     on_n   vdd    vss    tgate
XFLIPB  bottom sum    on     vss                  sumswitch

* flip dummy
* An equal sumswitch on the bottom plate, on from track until phi2. It
* gives back its channel as the flip switch takes one, so the flip leaves
* no charge on the summing node.

XFLIPD  bottom bottom on_n   vss                  sumswitch

* ============================================================================
* Overrange comparators
* ============================================================================
* cmp_lo takes the threshold on its positive input, so its flag is high
* when the output is below the low threshold.

XHIGH   out    high   phic   flag_high vdd vss    cmp_hi
XLOW    low    out    phic   flag_low  vdd vss    cmp_lo

* ============================================================================
* Wire loads
* ============================================================================

XCWO    out    vss    cparasitic c=20f            $ output to six tgate fingers, divider and comparators
XCWB    bottom vss    cparasitic c=4f             $ plate strap along twelve switch devices
XCWD    on     vss    cparasitic c=4f
XCWN    on_n   vss    cparasitic c=4f

.ends channel

* ----------------------------------------------------------------------------
* channel.spice -- one gain channel: amplifier, switches, comparators
* ----------------------------------------------------------------------------
* Parent cell: it only wires leaves and is included by the decks, never
* listed as a cell. The channel's passives live in the shared array.

.subckt channel inp inn out top bottom vcm_return sum hold high low
+ phi1 phi1_n phi1e phic phi2 sel flag_high flag_low bias vdd vss

* ============================================================================
* Gain stage and tracking
* ============================================================================
* The bottom plates sample against vcm_return, the node that the ladder and
* the dividers return to. Every channel's sample is then the same multiple
* of vin - vcm_return, so the drop across the return pin's impedance scales
* all channels alike and the ratios hold. After the flip the sample sits on
* the quiet vcm of the S/H.

XAMP    inp    inn    out    bias   vdd    vss    opamp_gain
XTRACK  out    top    phi1   phi1_n vdd    vss    tgate
XSAMPLE bottom vcm_return phi1e vss               nswitch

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

XCWO    out    vss    cparasitic c=15f            $ output to switch, divider and comparators
XCWD    on     vss    cparasitic c=4f
XCWN    on_n   vss    cparasitic c=4f

.ends channel

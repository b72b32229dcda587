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

* track switch
* Six tgate fingers keep the top plate's share of the Cs lag near
* 0.25 ns at slow_hot. Their charge does not reach the sample, because the
* bottom plate has opened before they do.

XTRACK  out    top    phi1   phi1_n vdd    vss    tgate fingers=6

* ============================================================================
* Bottom-plate sampling
* ============================================================================
* Seven nswitch units, 14 um in all, hold the Cs lag under 1 ns at every
* corner, and sampledummy takes their charge back. A swdrv used as an
* inverter of phi1e drives it about a nanosecond after the sampling edge,
* so it keeps its charge through the flip. The units stay separate devices,
* because one device of seven fingers has less drain junction on the plate
* and moved the held value by 0.54 mV against the dummy. The share of
* channel charge that escapes to vcm_return changes with temperature,
* which no dummy follows, and up to 0.2 mV input-referred remains.

XSAMPLE1 bottom vcm_return phi1e vss              nswitch
XSAMPLE2 bottom vcm_return phi1e vss              nswitch
XSAMPLE3 bottom vcm_return phi1e vss              nswitch
XSAMPLE4 bottom vcm_return phi1e vss              nswitch
XSAMPLE5 bottom vcm_return phi1e vss              nswitch
XSAMPLE6 bottom vcm_return phi1e vss              nswitch
XSAMPLE7 bottom vcm_return phi1e vss              nswitch

* charge return
XINVERT phi1e  vdd    sampling sampled vdd vss    swdrv
XDUMMY  bottom sampled vss                        sampledummy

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
XCWS    sampling vss  cparasitic c=2f
XCWT    sampled  vss  cparasitic c=4f             $ dummy and capacitor

.ends channel

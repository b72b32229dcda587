* ----------------------------------------------------------------------------
* sha.spice -- flip-around sample-and-hold amplifier with its reset
* ----------------------------------------------------------------------------
* Parent cell: it only wires leaves and is included by the decks.

.subckt sha sum hold vcm reset bias vdd vss

XAMP    vcm    sum    hold   bias   vdd    vss    opamp_sha
XRESET  hold   sum    reset  vss                  sumswitch

XCWS    sum    vss    cparasitic c=12f            $ summing node to four flip switches
XCWH    hold   vss    cparasitic c=10f            $ output to four flip switches and the pin

.ends sha

* ----------------------------------------------------------------------------
* sha.spice -- flip-around sample-and-hold amplifier with its reset
* ----------------------------------------------------------------------------
* Parent cell: it only wires leaves and is included by the decks.

.subckt sha sum hold vcm reset reset_n bias vdd vss

XAMP    vcm    sum    hold   bias   vdd    vss    opamp_sha
XRESET  hold   sum    reset  vss                  sumswitch

* reset dummy
* reset_n is phi2, which rises as phir falls, so the dummy forms its channel
* from sum while the reset switch gives its own back. Through hold it sits on
* the virtual ground with a fixed charge, which does not follow the signal.

XDUMMY  sum    reset_n vss                        sumdummy

XCWS    sum    vss    cparasitic c=12f            $ summing node to four flip switches
XCWH    hold   vss    cparasitic c=10f            $ output to four flip switches and the pin

.ends sha

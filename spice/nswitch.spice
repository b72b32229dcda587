* ----------------------------------------------------------------------------
* nswitch.spice -- NMOS switch for plates at vcm
* ----------------------------------------------------------------------------

.subckt nswitch a b on vss fingers=1

* Each finger is 2 um. The bottom-plate switch is seven separate units of
* one finger, and the loop-gain bench models them as one of seven.

XM1 a on b vss sg13_hv_nmos w={fingers*2e-6} l=0.45u ng={fingers}   $ minimum L for the least channel charge a finger
.ends nswitch

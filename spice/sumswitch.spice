* ----------------------------------------------------------------------------
* sumswitch.spice -- NMOS switch onto the S/H summing node
* ----------------------------------------------------------------------------

.subckt sumswitch a b on vss
XM1 a on b vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ minimum width: its channel charge stays on the floating summing node
.ends sumswitch

* ----------------------------------------------------------------------------
* nswitch.spice -- NMOS switch for plates at vcm
* ----------------------------------------------------------------------------

.subckt nswitch a b on vss
XM1 a on b vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends nswitch

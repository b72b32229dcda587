* ----------------------------------------------------------------------------
* sumdummy.spice -- half-width dummy of the S/H reset switch
* ----------------------------------------------------------------------------

.subckt sumdummy node on vss
XM1 node on node vss sg13_hv_nmos w=0.25u l=0.45u ng=1   $ half of sumswitch: takes back the half of its channel left on the summing node
.ends sumdummy

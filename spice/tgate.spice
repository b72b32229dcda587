* ----------------------------------------------------------------------------
* tgate.spice -- transmission gate for the sampling-capacitor top plates
* ----------------------------------------------------------------------------

.subckt tgate a b on onb vdd vss
XMN a on  b vss sg13_hv_nmos w=4u l=0.45u    $ minimum L; about 1 kOhm with the PMOS over 0.3 to 2.7 V
XMP a onb b vdd sg13_hv_pmos w=8u l=0.4u     $ twice the NMOS width for the PMOS mobility
.ends tgate

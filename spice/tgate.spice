* ----------------------------------------------------------------------------
* tgate.spice -- transmission gate for the sampling-capacitor top plates
* ----------------------------------------------------------------------------

.subckt tgate a b on onb vdd vss fingers=1

* Each finger is 4 um of NMOS and 8 um of PMOS. The track switch takes six
* and its charge dummy three.

XMN a on  b vss sg13_hv_nmos w={fingers*4e-6} l=0.45u ng={fingers}   $ minimum L; about 1 kOhm a finger with the PMOS over 0.3 to 2.7 V
XMP a onb b vdd sg13_hv_pmos w={fingers*8e-6} l=0.4u  ng={fingers}   $ twice the NMOS width for the PMOS mobility
.ends tgate

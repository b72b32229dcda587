* ----------------------------------------------------------------------------
* sampledummy.spice -- charge return for the bottom-plate switch
* ----------------------------------------------------------------------------

.subckt sampledummy plate clk vss

* The bottom-plate switch of seven 2 um units leaves about 20 fC on the
* plate as it opens. The dummy unit takes back the part that grows with
* vdd, the capacitor the overlap part, which does not. clk rises about a
* nanosecond after the sampling edge.

XM1 plate clk   plate vss sg13_hv_nmos w=2u l=0.45u ng=1   $ one unit of the bottom-plate switch
XC  plate clk         cap_cmim     w=1.6u l=1.6u            $ 3.8 fF: overlap charge of the seven units

.ends sampledummy

* Bench reference current

* The output must have a compliance. An ideal 10 uA into iref has no DC path until the bias cell's
* enable latch resolves, and the 1 Tohm shunt then turns optran's first steps to NaN.
.subckt iref_mirror vin out

* draw 10 uA through the diode
* The sink returns its current to vin, so that a deck's VIN current holds the mirrored 10 uA
* alone, as it did with an ideal source, and the iq, shutdown and vinok figures keep their meaning.
isink in vin 10u
xin in in vin vin sg13_hv_pmos w=40u l=4u ng=4

* mirror it 1:1 into out, within 1 % down to 0.27 V across the output
xout out in vin vin sg13_hv_pmos w=40u l=4u ng=4

.ends iref_mirror

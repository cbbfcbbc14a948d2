* Bench reference current

* A reference into iref needs a compliance. iref has no DC path until the bias cell's enable
* latch resolves, and an ideal source would then push its 10 uA into the 1 Tohm shunt.
.subckt iref_mirror vin out

* draw 10 uA through the diode
* The sink returns its current to vin, so that a deck's VIN current holds only the 10 uA that
* the macro draws at iref, which the iq, shutdown and vinok figures assume.
isink in vin 10u
xin in in vin vin sg13_hv_pmos w=40u l=4u ng=4

* mirror it 1:1 into out, within 1 % down to 0.27 V across the output
xout out in vin vin sg13_hv_pmos w=40u l=4u ng=4

.ends iref_mirror

* ----------------------------------------------------------------------------
* lyntap_iso.spice  isolation resistor and secondary ESD clamp
* ----------------------------------------------------------------------------

.subckt lyntap_iso out pad vdd vss

* isolation resistor
xriso   out   pad   vss       rppd         w=2u    l=11.5u b=0 $ 1.5 kOhm: R_iso C_L of 30 ns at 20 pF, divider error 0.15 % into 1 MOhm

* Secondary clamp behind R_iso, one diode each way at the size of the kit's
* secondary diodes. While the host's primary clamp holds the pad at 5 V,
* R_iso carries about 2 mA into the clamp (0.7 mA for each volt across it).
* The lower diode is a dpantenna with its p+ on vss and its well on out,
* because the kit's dantenna model stops ngspice transients when out passes
* 3 n V_T of reverse bias (104 mV at 125 C), inside the input range.
xdclp   out   vdd             dpantenna    w=1.26u l=27.78u    $ out to vdd: reverse biased over the input range, under 5 pA in the model
xdcln   vss   out             dpantenna    w=1.26u l=27.78u    $ vss to out, well on out: under 5 pA in the model

.ends lyntap_iso

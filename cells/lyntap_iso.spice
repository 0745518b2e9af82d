* ----------------------------------------------------------------------------
* lyntap_iso.spice  isolation resistor and secondary ESD clamp
* ----------------------------------------------------------------------------

.subckt lyntap_iso out pad vdd vss

* isolation resistor
xriso   out   pad   vss       rppd         w=2u    l=11.5u b=0 $ 1.5 kOhm: R_iso C_L of 30 ns at 20 pF, divider error 0.15 % into 1 MOhm

* Secondary clamp behind R_iso. While the host's primary clamp holds the pad
* at 5 V, R_iso carries about 2 mA into the clamp (0.7 mA for each volt
* across it), so one diode of the kit's pair of each kind is enough.
xdclp   out   vdd             dpantenna    w=1.26u l=27.78u    $ out to vdd: 4 pA at 125 C, reverse biased over the input range
xdcln   vss   out             dantenna     w=1.26u l=27.78u    $ vss to out: 0.79 nA at fast_hot with out at vdd

.ends lyntap_iso

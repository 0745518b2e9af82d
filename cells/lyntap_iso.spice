* ----------------------------------------------------------------------------
* lyntap_iso.spice  isolation resistor and secondary ESD clamp
* ----------------------------------------------------------------------------
.subckt lyntap_iso out pad vdd vss
xriso   out   pad   vss       rppd         w=2u    l=11.5u b=0 $ 1.5 kOhm: R_iso C_L of 30 ns at 20 pF, divider error 0.15 % into 1 MOhm
* secondary clamp behind R_iso, as the kit's own pad cells draw it
xdclp   out   vdd             dpantenna    w=1.26u l=27.78u    $ out to vdd, one of the kit's two secondary diodes
xdcln   vss   out             dantenna     w=1.26u l=27.78u    $ vss to out, one of the kit's two secondary diodes
.ends lyntap_iso

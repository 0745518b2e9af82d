* ----------------------------------------------------------------------------
* lyntap_iso.spice  series isolation resistor to the pad
* ----------------------------------------------------------------------------

.subckt lyntap_iso out pad vss

xriso   out   pad   vss       rppd         w=2u    l=11.5u b=0 $ 1.5 kOhm: R_iso C_L of 30 ns at 20 pF, divider error 0.15 % into 1 MOhm

.ends lyntap_iso

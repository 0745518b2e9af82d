* ----------------------------------------------------------------------------
* tap.inc  whole tap with its supply, reference, pad and drivers
* ----------------------------------------------------------------------------
* Each bench sets the parameters v0 to v3 (node levels) and defines the
* sources src0 to src3, rst_src, pd_src, sel0_src, sel1_src and clk_src.
* The supply and reference ramp up from zero with rst_n held low, because
* the operating point of the powered-down tap fails at slow_cold: most of
* its nodes then hang on femtoampere leakage.

.include ../cells/lyntap.spice

* supply and reference, ramped in the first microsecond
vdd     vdd   0     pwl(0 0 1u {vdd})
ibias   ibias 0     pwl(0 0 1u 1u)

* The host's mirror drain and the wire to it load the pin with about 1 pF,
* which takes the charge that the vbp line dumps on ibias as power-down ends.
cibias  ibias 0     1p

* tap
xdut    in0   in1   in2   in3   pad   ibias sel0  sel1  pd    clk   rst_n vdd 0 lyntap

* pad load
cpad    pad   0     {cload}
rpad    pad   0     1meg

* node source impedance
rsrc0   src0  in0   10k
rsrc1   src1  in1   10k
rsrc2   src2  in2   10k
rsrc3   src3  in3   10k

* digital drivers, on a supply of their own so that i(vdd) is the tap's
vdrv    vdrv  0     pwl(0 0 1u {vdd})
xbrst   rst_n rst_src  vdrv 0 sg13g2_buf_1
xbpd    pd    pd_src   vdrv 0 sg13g2_buf_1
xbsel0  sel0  sel0_src vdrv 0 sg13g2_buf_1
xbsel1  sel1  sel1_src vdrv 0 sg13g2_buf_1
xbclk   clk   clk_src  vdrv 0 sg13g2_buf_2

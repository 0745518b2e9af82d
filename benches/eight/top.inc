* ----------------------------------------------------------------------------
* top.inc  eight-channel tap with its supply, reference, pad and drivers
* ----------------------------------------------------------------------------
* The bench defines the sources src0 to src7, rst_src, pd_src, sel0_src,
* sel1_src, sel2_src and clk_src. Supply, reference and pin loads are those
* of the four-channel tap.inc.

.include ../../cells/lyntap8.spice

* supply and reference, ramped in the first microsecond
vdd     vdd   0     pwl(0 0 1u {vdd})
ibias   ibias 0     pwl(0 0 1u 1u)
cibias  ibias 0     1p

* tap
xdut    in0   in1   in2   in3   in4   in5   in6   in7   pad   ibias sel0  sel1  sel2  pd    clk   rst_n vdd 0 lyntap8

* pad load
cpad    pad   0     {cload}
rpad    pad   0     1meg

* node source impedance
rsrc0   src0  in0   10k
rsrc1   src1  in1   10k
rsrc2   src2  in2   10k
rsrc3   src3  in3   10k
rsrc4   src4  in4   10k
rsrc5   src5  in5   10k
rsrc6   src6  in6   10k
rsrc7   src7  in7   10k

* digital drivers, on a supply of their own so that i(vdd) is the tap's
vdrv    vdrv  0     pwl(0 0 1u {vdd})
xbrst   rst_n rst_src  vdrv 0 sg13g2_buf_1
xbpd    pd    pd_src   vdrv 0 sg13g2_buf_1
xbsel0  sel0  sel0_src vdrv 0 sg13g2_buf_1
xbsel1  sel1  sel1_src vdrv 0 sg13g2_buf_1
xbsel2  sel2  sel2_src vdrv 0 sg13g2_buf_1
xbclk   clk   clk_src  vdrv 0 sg13g2_buf_2

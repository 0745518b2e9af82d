* ----------------------------------------------------------------------------
* control.inc  second eight-channel control on its own supply, vddctrl
* ----------------------------------------------------------------------------

xctrl   clk   rst_n sel0  sel1  sel2  pd    cch0  cch1  cch2  cch3  cch4  cch5  cch6  cch7  cpd   cpark vddctrl 0 lyntap_ctrl8

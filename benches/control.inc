* ----------------------------------------------------------------------------
* control.inc  second control on its own supply, vddctrl
* ----------------------------------------------------------------------------

xctrl   clk   rst_n sel0  sel1  pd    cch0  cch1  cch2  cch3  cpd   cpark vddctrl 0 lyntap_ctrl

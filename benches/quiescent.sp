* quiescent.sp  enabled supply current with clk running at 50 MHz
* ----------------------------------------------------------------------------
* A second lyntap_ctrl on its own supply sees the same inputs, so its current
* is the control's share of the total.

.param vdd=1.2 cload=20p
.param v0=0.30 v1=0.20 v2=0.10 v3={vdd-0.65}
.include tap.inc

* node levels
vsrc0   src0  0     {v0}
vsrc1   src1  0     {v1}
vsrc2   src2  0     {v2}
vsrc3   src3  0     {v3}

* control sequence, free-running clock
vrst    rst_src  0  pwl(0 0 0.2u 0 0.201u {vdd})
vpd     pd_src   0  pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
vsel0   sel0_src 0  0
vsel1   sel1_src 0  0
vclk    clk_src  0  pulse(0 {vdd} 0.5u 0.2n 0.2n 9.8n 20n)

* control alone
vddctrl vddctrl 0   {vdd}
xctrl   clk   rst_n sel0  sel1  pd    cch0  cch1  cch2  cch3  cpd   vddctrl 0 lyntap_ctrl

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) i(vddctrl)
tran 1n 16u
meas tran idd_avg avg i(vdd) from=12u to=16u
meas tran ctrl_avg avg i(vddctrl) from=12u to=16u
let idd_ua = -1e6 * idd_avg
let ctrl_ua = -1e6 * ctrl_avg
print idd_ua ctrl_ua
.endc
.end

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

* control sequence; the clock runs in a burst to set the state, then
* free-running from 10 us through the average
vrst    rst_src  0  pwl(0 0 1.5u 0 1.501u {vdd})
vpd     pd_src   0  pwl(0 0 1u {vdd} 1.6u {vdd} 1.601u 0)
vsel0   sel0_src 0  0
vsel1   sel1_src 0  0
vclk1   clk_src  ck1 pulse(0 {vdd} 2u 0.2n 0.2n 9.8n 20n 5)
vclk2   ck1      0   pulse(0 {vdd} 10u  0.2n 0.2n 9.8n 20n)

* control alone
vddctrl vddctrl 0   pwl(0 0 1u {vdd})
.include control.inc

* rshunt and cshunt put 1 TOhm and 0.1 fF from every node to ground.
* Without rshunt the route bench at fs, 125 C, 1.08 V stopped with 'timestep
* too small' on ibias, and without cshunt the change bench stopped on nodes
* of the control at clock edges.
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
save i(vdd) i(vddctrl)
tran 5n 12u
meas tran idd_avg avg i(vdd) from=10.5u to=12u
meas tran ctrl_avg avg i(vddctrl) from=10.5u to=12u
let idd_ua = -1e6 * idd_avg
let ctrl_ua = -1e6 * ctrl_avg
print idd_ua ctrl_ua
.endc
.end

* settle.sp  0.1 to 0.4 V step through the mux to the pad
* ----------------------------------------------------------------------------
* Channel 0 is selected with one burst of clk, the clock stops, and the node
* steps at 14 us with 10 ns edges behind its 10 kOhm source. The tap is
* awake by about 8 us at every corner, and the run ends 8 us after the
* slowest settling.

.param vdd=1.2 cload=20p
.param v1=0.20 v2=0.30 v3={vdd-0.65}
.include tap.inc

* node levels
vsrc0   src0  0     pwl(0 0.1 14u 0.1 14.01u 0.4)
vsrc1   src1  0     {v1}
vsrc2   src2  0     {v2}
vsrc3   src3  0     {v3}

* control sequence
vrst    rst_src  0  pwl(0 0 1.5u 0 1.501u {vdd})
vpd     pd_src   0  pwl(0 0 1u {vdd} 1.6u {vdd} 1.601u 0)
vsel0   sel0_src 0  0
vsel1   sel1_src 0  0
vclk    clk_src  0  pulse(0 {vdd} 2u 0.2n 0.2n 9.8n 20n 5)

* rshunt and cshunt put 1 TOhm and 0.1 fF from every node to ground.
* Without rshunt the route bench at fs, 125 C, 1.08 V stopped with 'timestep
* too small' on ibias, and without cshunt the change bench stopped on nodes
* of the control at clock edges.
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad)
tran 5n 30u
wrdata settle.txt v(pad)
.endc
.end

* route.sp  each channel routed to the pad in turn
* ----------------------------------------------------------------------------
* Whole tap: reset, leave power-down, then select channels 0 to 3 through clk.
* The clock runs only in bursts of five cycles, so the windows between them
* are quiet.

.param vdd=1.2 cload=20p
.param v0=0.10 v1=0.20 v2=0.30 v3={vdd-0.65}
.include tap.inc

* node levels
vsrc0   src0  0     {v0}
vsrc1   src1  0     {v1}
vsrc2   src2  0     {v2}
vsrc3   src3  0     {v3}

* control sequence
vrst    rst_src  0  pwl(0 0 1.5u 0 1.501u {vdd})
vpd     pd_src   0  pwl(0 0 1u {vdd} 1.6u {vdd} 1.601u 0)
vsel0   sel0_src 0  pwl(0 0 12u 0 12.001u {vdd} 22u {vdd} 22.001u 0 32u 0 32.001u {vdd})
vsel1   sel1_src 0  pwl(0 0 22u 0 22.001u {vdd})

* four bursts in series, five cycles each
vclk1   clk_src  ck1 pulse(0 {vdd} 2u    0.2n 0.2n 9.8n 20n 5)
vclk2   ck1      ck2 pulse(0 {vdd} 12.1u 0.2n 0.2n 9.8n 20n 5)
vclk3   ck2      ck3 pulse(0 {vdd} 22.1u 0.2n 0.2n 9.8n 20n 5)
vclk4   ck3      0   pulse(0 {vdd} 32.1u 0.2n 0.2n 9.8n 20n 5)

* rshunt and cshunt put 1 TOhm and 0.1 fF from every node to ground.
* Without rshunt the route bench at fs, 125 C, 1.08 V stopped with 'timestep
* too small' on ibias, and without cshunt the change bench stopped on nodes
* of the control at clock edges.
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
save v(pad) v(in0) v(in1) v(in2) v(in3)
tran 5n 42u
meas tran pad0 find v(pad) at=11.9u
meas tran pad1 find v(pad) at=21.9u
meas tran pad2 find v(pad) at=31.9u
meas tran pad3 find v(pad) at=41.9u
meas tran node0 find v(in0) at=11.9u
meas tran node1 find v(in1) at=21.9u
meas tran node2 find v(in2) at=31.9u
meas tran node3 find v(in3) at=41.9u
let errors = vector(4)
let errors[0] = abs(pad0 - node0)
let errors[1] = abs(pad1 - node1)
let errors[2] = abs(pad2 - node2)
let errors[3] = abs(pad3 - node3)
let routed = errors le 8e-3
let routed_channels = mean(routed) * length(routed)
let worst_error_mv = 1e3 * vecmax(errors)
print routed_channels worst_error_mv
.endc
.end

* route.sp  each of eight channels routed to the pad in turn
* ----------------------------------------------------------------------------
* Whole eight-channel tap: reset, leave power-down, then select channels 0
* to 7 through clk. Neighbouring nodes sit 50 mV apart, so a channel routed
* to the wrong node misses the 8 mV band, and each change is a small step
* that settles within the 6 us window after the first.

.param vdd=1.2 cload=20p
.param v0=0.10 v1=0.15 v2=0.20 v3=0.25 v4=0.30 v5=0.35 v6=0.40 v7={vdd-0.65}
.include top.inc

* node levels
vsrc0   src0  0     {v0}
vsrc1   src1  0     {v1}
vsrc2   src2  0     {v2}
vsrc3   src3  0     {v3}
vsrc4   src4  0     {v4}
vsrc5   src5  0     {v5}
vsrc6   src6  0     {v6}
vsrc7   src7  0     {v7}

* control sequence, channel K from 0.1 us before its burst
vrst    rst_src  0  pwl(0 0 1.5u 0 1.501u {vdd})
vpd     pd_src   0  pwl(0 0 1u {vdd} 1.6u {vdd} 1.601u 0)
vsel0   sel0_src 0  pwl(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd} 30u {vdd} 30.001u 0
+                       36u 0 36.001u {vdd} 42u {vdd} 42.001u 0 48u 0 48.001u {vdd})
vsel1   sel1_src 0  pwl(0 0 18u 0 18.001u {vdd} 30u {vdd} 30.001u 0 42u 0 42.001u {vdd})
vsel2   sel2_src 0  pwl(0 0 30u 0 30.001u {vdd})

* eight bursts in series, five cycles each
vclk1   clk_src  ck1 pulse(0 {vdd} 2u    0.2n 0.2n 9.8n 20n 5)
vclk2   ck1      ck2 pulse(0 {vdd} 12.1u 0.2n 0.2n 9.8n 20n 5)
vclk3   ck2      ck3 pulse(0 {vdd} 18.1u 0.2n 0.2n 9.8n 20n 5)
vclk4   ck3      ck4 pulse(0 {vdd} 24.1u 0.2n 0.2n 9.8n 20n 5)
vclk5   ck4      ck5 pulse(0 {vdd} 30.1u 0.2n 0.2n 9.8n 20n 5)
vclk6   ck5      ck6 pulse(0 {vdd} 36.1u 0.2n 0.2n 9.8n 20n 5)
vclk7   ck6      ck7 pulse(0 {vdd} 42.1u 0.2n 0.2n 9.8n 20n 5)
vclk8   ck7      0   pulse(0 {vdd} 48.1u 0.2n 0.2n 9.8n 20n 5)

* rshunt and cshunt as in the four-channel bench
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
save v(pad) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
tran 5n 54u
meas tran pad0 find v(pad) at=11.9u
meas tran pad1 find v(pad) at=17.9u
meas tran pad2 find v(pad) at=23.9u
meas tran pad3 find v(pad) at=29.9u
meas tran pad4 find v(pad) at=35.9u
meas tran pad5 find v(pad) at=41.9u
meas tran pad6 find v(pad) at=47.9u
meas tran pad7 find v(pad) at=53.9u
meas tran node0 find v(in0) at=11.9u
meas tran node1 find v(in1) at=17.9u
meas tran node2 find v(in2) at=23.9u
meas tran node3 find v(in3) at=29.9u
meas tran node4 find v(in4) at=35.9u
meas tran node5 find v(in5) at=41.9u
meas tran node6 find v(in6) at=47.9u
meas tran node7 find v(in7) at=53.9u
let errors = vector(8)
let errors[0] = abs(pad0 - node0)
let errors[1] = abs(pad1 - node1)
let errors[2] = abs(pad2 - node2)
let errors[3] = abs(pad3 - node3)
let errors[4] = abs(pad4 - node4)
let errors[5] = abs(pad5 - node5)
let errors[6] = abs(pad6 - node6)
let errors[7] = abs(pad7 - node7)
let routed = errors le 8e-3
let routed_channels = mean(routed) * length(routed)
let worst_error_mv = 1e3 * vecmax(errors)
print routed_channels worst_error_mv
.endc
.end

* change.sp  charge moved into the host's nodes at a change of channel
* ----------------------------------------------------------------------------
* Whole tap: reset, leave power-down on channel 0, then select channels 1, 2
* and 3 through clk. Each node is a host node, 10 kOhm with 1 pF on it.
* Nodes 0 and 1 sit at the bottom of the range and nodes 2 and 3 at the top,
* so the changes from 0 to 1 and from 2 to 3 move no signal charge and show
* the switches' own kick, while the change from 1 to 2 adds the bus's charge
* for the step. Each charge is the integral of the source current over
* 1.5 us from the clock edge that opens the old channel.

.param vdd=1.2 cload=20p
.param v0=0.10 v1=0.10 v2={vdd-0.65} v3={vdd-0.65}
.include tap.inc

* host node capacitance
cnode0  in0   0     1p
cnode1  in1   0     1p
cnode2  in2   0     1p
cnode3  in3   0     1p

* The extraction holds no n-well to substrate junction, so each drawn well
* of the mux gets its junction's capacitance here, sized from the layout.
.include wells.inc

* node levels
vsrc0   src0  0     {v0}
vsrc1   src1  0     {v1}
vsrc2   src2  0     {v2}
vsrc3   src3  0     {v3}

* control sequence
vrst    rst_src  0  pwl(0 0 1.5u 0 1.501u {vdd})
vpd     pd_src   0  pwl(0 0 1u {vdd} 1.6u {vdd} 1.601u 0)
* The select inputs change with 10 ns edges. With 1 ns edges this deck
* stopped on the clamp diodes at the select edge at 22 us (typical).
vsel0   sel0_src 0  pwl(0 0 9u 0 9.01u {vdd} 12u {vdd} 12.01u 0 22u 0 22.01u {vdd})
vsel1   sel1_src 0  pwl(0 0 12u 0 12.01u {vdd})

* Four bursts in series, five cycles each, with 1 ns edges. The first edge
* of each later burst opens the old channel, at 9.1, 12.1 and 22.1 us, and
* the pad has 10 us to settle after the step.
vclk1   clk_src  ck1 pulse(0 {vdd} 2u     1n   1n   9n   20n 5)
vclk2   ck1      ck2 pulse(0 {vdd} 9.1u   1n   1n   9n   20n 5)
vclk3   ck2      ck3 pulse(0 {vdd} 12.1u  1n   1n   9n   20n 5)
vclk4   ck3      0   pulse(0 {vdd} 22.1u  1n   1n   9n   20n 5)

* rshunt and cshunt put 1 TOhm and 0.1 fF from every node to ground.
* Without rshunt the route bench at fs, 125 C, 1.08 V stopped with 'timestep
* too small' on ibias, and without cshunt this bench stopped on nodes of the
* control at clock edges. It still stopped on ibias and on the clamp diodes
* at select and clock edges at slow_cold, until the clock's edges were
* slowed from 0.2 to 1 ns and trtol cut from 7 to 1, at a quarter more run
* time.
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16 trtol=1
.control
set num_threads=1
save v(pad) v(xdut.bus) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3)
tran 5n 24u

* charge into each node, positive into the node
meas tran q0 integ i(vsrc0) from=9.1u to=10.6u
meas tran q1 integ i(vsrc1) from=9.1u to=10.6u
meas tran q1_step integ i(vsrc1) from=12.1u to=13.6u
meas tran q2_step integ i(vsrc2) from=12.1u to=13.6u
meas tran q2 integ i(vsrc2) from=22.1u to=23.6u
meas tran q3 integ i(vsrc3) from=22.1u to=23.6u
let released_low_fc = -1e15 * q0
let selected_low_fc = -1e15 * q1
let released_top_fc = -1e15 * q2
let selected_top_fc = -1e15 * q3
let released_step_fc = -1e15 * q1_step
let selected_step_fc = -1e15 * q2_step
print released_low_fc selected_low_fc released_top_fc selected_top_fc
print released_step_fc selected_step_fc
let each = vector(4)
let each[0] = abs(released_low_fc)
let each[1] = abs(selected_low_fc)
let each[2] = abs(released_top_fc)
let each[3] = abs(selected_top_fc)
let charge_fc = vecmax(each)
print charge_fc

* Bus over three clock cycles from each opening edge, which hold the
* two-cycle break and the close of the new channel, and the pad around the
* changes without a step.
meas tran bus_min1 min v(xdut.bus) from=9.1u to=9.16u
meas tran bus_max1 max v(xdut.bus) from=9.1u to=9.16u
meas tran bus_min2 min v(xdut.bus) from=12.1u to=12.16u
meas tran bus_max2 max v(xdut.bus) from=12.1u to=12.16u
meas tran bus_min3 min v(xdut.bus) from=22.1u to=22.16u
meas tran bus_max3 max v(xdut.bus) from=22.1u to=22.16u
meas tran pad_low_before find v(pad) at=9.1u
meas tran pad_low_min min v(pad) from=9.1u to=12u
meas tran pad_low_max max v(pad) from=9.1u to=12u
meas tran pad_top_before find v(pad) at=22.1u
meas tran pad_top_min min v(pad) from=22.1u to=24u
meas tran pad_top_max max v(pad) from=22.1u to=24u
let lows = vector(3)
let lows[0] = bus_min1
let lows[1] = bus_min2
let lows[2] = bus_min3
let highs = vector(3)
let highs[0] = bus_max1
let highs[1] = bus_max2
let highs[2] = bus_max3
let bus_low_mv = 1e3 * vecmin(lows)
let bus_high_mv = 1e3 * vecmax(highs)
let swing = vector(4)
let swing[0] = abs(pad_low_min - pad_low_before)
let swing[1] = abs(pad_low_max - pad_low_before)
let swing[2] = abs(pad_top_min - pad_top_before)
let swing[3] = abs(pad_top_max - pad_top_before)
let pad_kick_mv = 1e3 * vecmax(swing)
print bus_low_mv bus_high_mv pad_kick_mv
.endc
.end

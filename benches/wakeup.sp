* wakeup.sp  wake-up, power-down entry and wake-up again at the pad
* ----------------------------------------------------------------------------
* Reset is released with pd asserted, so the tap stays down and the clock
* gate stays shut, with every channel open and the bus parked at vss. pd
* then falls, and the burst at 3 us closes channel 0 and clears pd_ana on
* its first edge, so the first wake is also the first close after reset.
* The park holds the bus at vss for as long as reset lasts, so this wake
* stands for a wake after a long reset. The running tap is powered down by
* the burst at 11.6 us, with channel 0 left closed, and woken by the burst
* at 14.6 us. Node 0 is a host node, 10 kOhm with 1 pF on it.

.param vdd=1.2 cload=20p
.param level=1
.param v0={level == 1 ? 0.1 : vdd - 0.65} v1=0.20 v2=0.30 v3=0.10
.include tap.inc

* host node capacitance
cnode0  in0   0     1p

* node levels
vsrc0   src0  0     {v0}
vsrc1   src1  0     {v1}
vsrc2   src2  0     {v2}
vsrc3   src3  0     {v3}

* control sequence
vrst    rst_src  0  pwl(0 0 1.5u 0 1.501u {vdd})
vpd     pd_src   0  pwl(0 0 1u {vdd} 2.5u {vdd} 2.501u 0 11.1u 0 11.101u {vdd} 14.1u {vdd} 14.101u 0)
vsel0   sel0_src 0  0
vsel1   sel1_src 0  0

* three clock bursts of five cycles, one source each in series
vclk1   clk_a    0     pulse(0 {vdd} 3u 0.2n 0.2n 9.8n 20n 5)
vclk2   clk_b    clk_a pulse(0 {vdd} 11.6u 0.2n 0.2n 9.8n 20n 5)
vclk3   clk_src  clk_b pulse(0 {vdd} 14.6u 0.2n 0.2n 9.8n 20n 5)

* rshunt and cshunt put 1 TOhm and 0.1 fF from every node to ground.
* Without rshunt the route bench at fs, 125 C, 1.08 V stopped with 'timestep
* too small' on ibias, and without cshunt the change bench stopped on nodes
* of the control at clock edges.
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Both ends of the input range, each at three pad loads. Each case is a
* (name, level, load) triple from the lists below.
set names  = ( low_5p low_20p low_50p high_5p high_20p high_50p )
set levels = ( 1      1       1       2       2        2 )
set loads  = ( 5p     20p     50p     5p      20p      50p )
*
* The charge into node 0 is taken over 1.5 us from each wake's first edge,
* positive into the node. At the first wake it is the bus's own charge to
* the node's level, and at the power-down entry and the second wake only
* what the buffer itself moves. The larger of those two is the row's.
set first = 0
set again = 0
foreach case 1 2 3 4 5 6
  set name = $names[$case]
  alterparam level = $levels[$case]
  alterparam cload = $loads[$case]
  reset
  save v(pad) v(xdut.vbp) v(xdut.bus) i(vsrc0)
  tran 5n 21.6u
  wrdata wakeup_{$name}.txt v(pad) v(xdut.vbp)
  meas tran bus_parked find v(xdut.bus) at=2.9u
  meas tran q_first integ i(vsrc0) from=3u to=4.5u
  meas tran q_entry integ i(vsrc0) from=11.6u to=13.1u
  meas tran q_again integ i(vsrc0) from=14.6u to=16.1u
  let first_fc = -1e15 * q_first
  let entry_fc = -1e15 * q_entry
  let again_fc = -1e15 * q_again
  let bus_parked_{$name}_mv = 1e3 * bus_parked
  let charge_first_{$name}_fc = first_fc
  let charge_entry_{$name}_fc = entry_fc
  let charge_again_{$name}_fc = again_fc
  print bus_parked_{$name}_mv charge_first_{$name}_fc charge_entry_{$name}_fc charge_again_{$name}_fc
  let this = abs(first_fc)
  if this > $first
    set first = $&this
  end
  let this = abs(again_fc)
  if abs(entry_fc) > this
    let this = abs(entry_fc)
  end
  if this > $again
    set again = $&this
  end
  destroy all
end
let reset_charge_fc = $first
let wake_charge_fc = $again
print reset_charge_fc wake_charge_fc
.endc
.end

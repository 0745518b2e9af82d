* stability.sp  loop gain of the buffer with the pad load
* ----------------------------------------------------------------------------
* The unity-gain wire is broken by a series source between out and inn. The
* input is a gate, so this voltage injection gives the loop gain exactly.
* The loop is measured at both ends of the input range and at 0.3 V, then at
* 0.3 V with the boost held: a current into the tail node (tail2 and tail4,
* the tail at 2 I_B and at its limit of 4 I_B), and a sink on the rise line
* (rise2 and riselim), which raises the tail and the output stage's share
* together as a rising step does.

.param vdd=1.2 cload=20p

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0

* buffer
xbias   ibias vbp   pd_ana pd_n vdd 0                lyntap_bias
xcore   inp   inn   out   vbp   pd_ana pd_n vdd 0    lyntap_core
xiso    out   pad   vdd 0 lyntap_iso

* input level: 0.1 V, 0.3 V or the top of the range
.param level=2
vin     src   0     {level == 1 ? 0.1 : level == 2 ? 0.3 : vdd - 0.65}

* the blocks, and the path from the source to inp
.include input.inc

* held boost
.param held=0
itail   vdd   xcore.xinput.tail  {held == 1 ? 1u : held == 2 ? 3u : 0}
irise   xcore.rise 0             {held == 3 ? 0.16u : held == 4 ? 1u : 0}

* loop break and pad load
vinj    inn   out   dc 0 ac 1
cpad    pad   0     {cload}
rpad    pad   0     1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Three input levels at rest, then the boost held at 0.3 V in. Each state
* is a (name, level, held) triple from the lists below.
set names  = ( low mid high tail2 tail4 rise2 riselim )
set levels = ( 1   2   3    2     2     2     2 )
set helds  = ( 0   0   0    1     2     3     4 )
foreach state 1 2 3 4 5 6 7
  set name = $names[$state]
  alterparam level = $levels[$state]
  alterparam held = $helds[$state]
  reset
  op
  let idd_{$name}_ua = -1e6 * i(vdd)
  print idd_{$name}_ua
  ac dec 40 1 1g
  let loop = -v(out) / v(inn)
  let first = v(xcore.out1) / v(inn)
  let a0_{$name}_db = db(loop[0])
  let a1_{$name}_db = db(first[0])
  print a0_{$name}_db a1_{$name}_db
  let t_re = real(loop)
  let t_im = imag(loop)
  wrdata loop_{$name}.txt t_re t_im
end
.endc
.end

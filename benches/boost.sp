Lyntap input stage: tail boost against input difference
* ----------------------------------------------------------------------------
* boost.sp  tail boost of the input stage, dc sweep
* ----------------------------------------------------------------------------

.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_input.spice

.param vdd   = 1.2
.param vcm   = 0.3
.param vout1 = 0.26

* supply, reference and static control
Vdd     vdd    0      {vdd}
Ibias   ibias  0      1u
Vpd     pd_ana 0      0

* input difference (inp - inn) around the common mode
Vcm     cm     0      {vcm}
Vdiff   diff   0      0
Einp    inp    cm     diff 0  0.5
Einn    inn    cm     diff 0 -0.5

* out1 is held at its closed-loop level so the pair drains keep their V_SD
* while the stage runs open loop.
Vout1   out1   0      {vout1}

xbias   ibias vbp pd_ana pd_n vdd 0 lyntap_bias
xdut    inp inn out1 rise vbp pd_n vdd 0 lyntap_input

.control
set num_threads=1

save v(diff) @n.xdut.xmtail.nsg13_lv_pmos[ids]
save @n.xdut.xm1.nsg13_lv_pmos[ids] @n.xdut.xm1a.nsg13_lv_pmos[ids] @n.xdut.xm1b.nsg13_lv_pmos[ids]
save @n.xdut.xm2.nsg13_lv_pmos[ids] @n.xdut.xm2a.nsg13_lv_pmos[ids] @n.xdut.xm2b.nsg13_lv_pmos[ids]
save @n.xdut.xmlim1.nsg13_lv_pmos[ids] @n.xdut.xmlim2.nsg13_lv_pmos[ids] @n.xdut.xmlim3.nsg13_lv_pmos[ids]

dc Vdiff -0.3 0.3 1m

* side totals, main device and both sense fingers
let side1 = @n.xdut.xm1.nsg13_lv_pmos[ids] + @n.xdut.xm1a.nsg13_lv_pmos[ids] + @n.xdut.xm1b.nsg13_lv_pmos[ids]
let side2 = @n.xdut.xm2.nsg13_lv_pmos[ids] + @n.xdut.xm2a.nsg13_lv_pmos[ids] + @n.xdut.xm2b.nsg13_lv_pmos[ids]
let spread = abs(side1 - side2)

* every boost unit draws through the limiter
let boost = @n.xdut.xmlim1.nsg13_lv_pmos[ids] + @n.xdut.xmlim2.nsg13_lv_pmos[ids] + @n.xdut.xmlim3.nsg13_lv_pmos[ids]
let tail = @n.xdut.xmtail.nsg13_lv_pmos[ids] + boost

* quiescent point and peak
meas dc tail_rest find tail at=0 >> measures.log
meas dc boost_rest find boost at=0 >> measures.log
meas dc tail_peak max tail >> measures.log

let tail_ua = tail_rest * 1e6
let boost_rest_na = boost_rest * 1e9
echo "tail_ua = $&tail_ua"
echo "boost_rest_na = $&boost_rest_na"

* Each crossing is looked for only where the sweep reaches it, so no meas
* can fail and leave a stale value behind.
let positive = v(diff) ge 0
let negative = v(diff) le 0
let boost_low  = boost_rest + 0.1u
let boost_high = boost_rest + 0.5u
let boost_peak_pos = vecmax(boost * positive)
let boost_peak_neg = vecmax(boost * negative)

* slope of the boost from 0.1 to 0.5 I_B above rest, each side of zero
let sides = 0
let slope_sum = 0
if boost_peak_pos > boost_high
  meas dc spread_pos_low  find spread when boost=boost_low  rise=1 >> measures.log
  meas dc spread_pos_high find spread when boost=boost_high rise=1 >> measures.log
  let slope_sum = slope_sum + 0.4u / (spread_pos_high - spread_pos_low)
  let sides = sides + 1
end
if boost_peak_neg > boost_high
  meas dc spread_neg_low  find spread when boost=boost_low  fall=last >> measures.log
  meas dc spread_neg_high find spread when boost=boost_high fall=last >> measures.log
  let slope_sum = slope_sum + 0.4u / (spread_neg_high - spread_neg_low)
  let sides = sides + 1
end
if sides > 0
  let k = slope_sum / sides
  echo "k = $&k"
end

* A stage without its tail current gives no ratio.
if tail_rest > 0.5u
  let tail_ratio = tail_peak / tail_rest
  echo "tail_ratio = $&tail_ratio"

  * first difference that doubles the tail, the smaller of the two sides
  let tail_norm = tail / tail_rest
  let doubling = 1
  if vecmax(tail_norm * positive) > 2
    meas dc double_pos when tail_norm=2 rise=1 >> measures.log
    let doubling = double_pos
  end
  if vecmax(tail_norm * negative) > 2
    meas dc double_neg when tail_norm=2 fall=last >> measures.log
    if -double_neg < doubling
      let doubling = -double_neg
    end
  end
  if doubling < 1
    let doubling_mv = doubling * 1e3
    echo "doubling_mv = $&doubling_mv"
  end
end

.endc

.end

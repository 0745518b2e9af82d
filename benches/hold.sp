* hold.sp  hold time of C_c in power-down
* ----------------------------------------------------------------------------
* The buffer runs in unity gain on a static node and is powered down at 2 us
* by a step on pd_ana, from which the bias block makes pd_n as in the tap.
* The pad load is 5 pF, the smallest allowed, because the pad then falls
* fastest and takes out, and with it C_c's floating top plate, towards and
* below vss soonest.
*
* The hold time runs from the power-down until the voltage across C_c has
* left its running value by 10 mV. The run stops 20 us after the power-down,
* which is shorter than the hold time at the cold corners. There the hold
* time is extrapolated: the deviation at the end of the run is carried on at
* the droop rate of the last 5 us. That rate still holds the pad's last
* decay through the top plate's parasitic capacitance, so an extrapolated
* figure is low rather than high.
*
* The top plate is probed by its name in the extracted core
* (xcore.xoutput_comp, which the schematic calls xcore.xoutput.comp), so the
* deck runs on the extracted core only. The extraction takes that name from
* the schematic through LVS, so the probe fails while the core's layout and
* schematic differ.

.param vdd=1.2 cload=5p
.param level=1
.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_core.spice
.include ../cells/lyntap_iso.spice

* supply, reference and power-down step
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    pwl(0 0 2u 0 2.01u {vdd})

* buffer in unity gain
xbias   ibias vbp   pd_ana pd_n vdd 0                lyntap_bias
xcore   inp   out   out   vbp   pd_ana pd_n vdd 0    lyntap_core
xiso    out   pad   vdd 0 lyntap_iso

* node at either end of the input range
vin     src   0     {level == 1 ? 0.1 : vdd - 0.65}
rsrc    src   inp   10k

* pad load
cpad    pad   0     {cload}
rpad    pad   0     1meg

* No rshunt is set. At slow_cold 1 TOhm on the top plate would drain C_c
* about 20 times faster than the devices and the pad's decay do.
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set names  = ( low high )
foreach level 1 2
  set name = $names[$level]
  alterparam level = $level
  reset
  save v(out) v(pad) v(xcore.xoutput_comp) v(xcore.out1)
  tran 5n 22u
  let held = v(xcore.xoutput_comp) - v(out)
  wrdata hold_{$name}.txt v(out) v(pad) v(xcore.xoutput_comp) v(xcore.out1)

  * running value and droop
  meas tran running avg held from=1.5u to=1.95u
  meas tran middle find held at=17u
  meas tran final find held at=22u
  let rate = (final - middle) / 5e-6
  let last = final - running
  let worst = vecmax(abs(held - running))

  * crossing within the run, or the end of the run carried on at its rate
  if worst >= 0.01
    let drift = held - running
    if last > 0
      meas tran crossing when drift=0.01 cross=1
    else
      meas tran crossing when drift=-0.01 cross=1
    end
    let hold_us = 1e6 * (crossing - 2e-6)
  else
    if rate >= 0
      let hold_us = 20 + 1e6 * (0.01 - last) / (abs(rate) + 1e-12)
    else
      let hold_us = 20 + 1e6 * (0.01 + last) / (abs(rate) + 1e-12)
    end
  end
  let held_mv = 1e3 * running
  set held_{$name} = "$&held_mv"
  set droop_{$name} = "$&rate"
  set hold_{$name} = "$&hold_us"
  destroy all
end

echo "held_low_mv = $held_low"
echo "held_high_mv = $held_high"
echo "droop_low_uv_per_us = $droop_low"
echo "droop_high_uv_per_us = $droop_high"
echo "hold_low_us = $hold_low"
echo "hold_high_us = $hold_high"
let low = $hold_low
let high = $hold_high
let hold_us = (low + high - abs(low - high)) / 2
print hold_us
.endc
.end

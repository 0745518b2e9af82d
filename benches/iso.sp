* iso.sp  isolation resistor and clamp leakage on out
* ----------------------------------------------------------------------------
* out and pad are held by sources. With 0.1 V across R_iso its resistance is
* the pad source's current. With pad at the level of out no current flows
* in R_iso, so the clamp diodes alone load out: the dpantenna's leakage is
* the supply's current, and the net current into out is what the buffer
* must deliver. The out capacitance is taken at 1 MHz with pad moving along.

.param vdd=1.2 cload=20p
.include ../cells/lyntap_iso.spice

* supply and levels: 0.43 V for R_iso, then both ends of the input range and vdd
.param which=0 drop=0.1
.param level={which == 1 ? 0.1 : which == 2 ? vdd - 0.65 : which == 3 ? vdd : 0.43}
vdd     vdd   0     {vdd}
vout    out   0     dc {level}          ac 1
vpad    pad   0     dc {level - drop}   ac 1
xiso    out   pad   vdd   0     lyntap_iso

.control
set num_threads=1

* R_iso at 0.43 V on out
op
let r_iso_kohm = 0.1 / i(vpad) / 1e3
print r_iso_kohm

* clamp leakage
alterparam drop = 0
set worst = 0
foreach which 1 2 3
  alterparam which = $which
  reset
  op
  let leak_vdd_na = -1e9 * i(vdd)
  let leak_out_na = -1e9 * i(vout)
  let level_v = v(out)
  print level_v leak_vdd_na leak_out_na
  let size = abs(leak_out_na)
  if size > $worst
    set worst = "$&size"
  end
end
let clamp_leak_na = $worst
print clamp_leak_na

* capacitance on out
alterparam which = 0
reset
ac lin 1 1meg 1meg
let c_out_ff = 1e15 * imag(-i(vout)) / (2 * pi * 1e6)
print c_out_ff
.endc
.end

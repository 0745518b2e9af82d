Lyntap input stage: tail current against input difference, written out
* ----------------------------------------------------------------------------
* boost_sweep.sp  the boost bench's sweep as a table for the datasheet
* ----------------------------------------------------------------------------
* The circuit is that of benches/boost.sp. The datasheet script compares the
* rest current printed here with the boost bench's tail_ua, so the two decks
* cannot drift apart unnoticed.

.include ../../cells/lyntap_bias.spice
.include ../../cells/lyntap_input.spice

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

* out1 held at its closed-loop level, as in the boost bench
Vout1   out1   0      {vout1}

xbias   ibias vbp pd_ana pd_n vdd 0 lyntap_bias
xdut    inp inn out1 rise vbp pd_n vdd 0 lyntap_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(diff) @n.xdut.xmtail.nsg13_lv_pmos[ids]
save @n.xdut.xmlim1.nsg13_lv_pmos[ids] @n.xdut.xmlim2.nsg13_lv_pmos[ids] @n.xdut.xmlim3.nsg13_lv_pmos[ids]

dc Vdiff -0.3 0.3 1m

* every boost unit draws through the limiter
let boost = @n.xdut.xmlim1.nsg13_lv_pmos[ids] + @n.xdut.xmlim2.nsg13_lv_pmos[ids] + @n.xdut.xmlim3.nsg13_lv_pmos[ids]
let tail = @n.xdut.xmtail.nsg13_lv_pmos[ids] + boost

meas dc tail_rest find tail at=0 >> measures.log
let tail_ua = tail_rest * 1e6
echo "tail_ua = $&tail_ua"

let diff_mv = 1e3 * v(diff)
let tail_sweep_ua = 1e6 * tail
wrdata boost_sweep.txt diff_mv tail_sweep_ua
.endc

.end

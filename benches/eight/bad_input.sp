* bad_input.sp  nodes outside the input range
* ----------------------------------------------------------------------------
* First run: the selected node sits at 0 V, below the range. The buffer
* follows it as far down as its output goes, and the tail current must stay
* within the limit that the limiter sets. Then each deselected node in turn
* sits at 0 V and at vdd while the selected one is at the top of the range,
* and at vdd once more with the selected one at the bottom, where the off
* PMOS sees the most drain voltage. Channel 0 is selected while nodes 1 to 7
* are tested, and channel 1 while node 0 is.
*
* The two stages are instantiated here on their own, not through lyntap_core,
* because the tail current is read from device probes, which only the
* schematic keeps. The row is a schematic row.

.param vdd=1.2 vtop={vdd-0.65}
.include ../../cells/lyntap_mux8.spice
.include ../../cells/lyntap_bias.spice
.include ../../cells/lyntap_input.spice
.include ../../cells/lyntap_output.spice
.include ../../cells/lyntap_iso.spice

* test case: selected channel, node at a rail (-1 for none), that rail at vdd,
* selected node at 0 V, 0.1 V or the top (place 0, 1, 2)
.param selected=0 victim=-1 high=0 place=0
.param rail={high ? vdd : 0}
.param level={place == 2 ? vtop : (place == 1 ? 0.1 : 0)}
.param level0={selected == 0 ? level : 0.1}
.param level1={selected == 1 ? level : 0.2}

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0
vpark   park  0     0
vch0    ch0   0     {selected == 0 ? vdd : 0}
vch1    ch1   0     {selected == 1 ? vdd : 0}
vch2    ch2   0     0
vch3    ch3   0     0
vch4    ch4   0     0
vch5    ch5   0     0
vch6    ch6   0     0
vch7    ch7   0     0

* tap in unity gain
xmux    in0 in1 in2 in3 in4 in5 in6 in7 ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n park out bus vdd 0 lyntap_mux8
xbias   ibias vbp   pd_ana pd_n vdd 0                              lyntap_bias
xinput  bus   out   out1  rise  vbp   pd_n  vdd 0                  lyntap_input
xoutput out1  rise  out   vbp   pd_ana vdd  0                      lyntap_output
xiso    out   pad   vdd 0 lyntap_iso
rpad    pad   0     1meg

* node source impedance
rsrc0   src0  in0   10k
rsrc1   src1  in1   10k
rsrc2   src2  in2   10k
rsrc3   src3  in3   10k
rsrc4   src4  in4   10k
rsrc5   src5  in5   10k
rsrc6   src6  in6   10k
rsrc7   src7  in7   10k

* node levels
vsrc0   src0  0     {victim == 0 ? rail : level0}
vsrc1   src1  0     {victim == 1 ? rail : level1}
vsrc2   src2  0     {victim == 2 ? rail : 0.3}
vsrc3   src3  0     {victim == 3 ? rail : vtop}
vsrc4   src4  0     {victim == 4 ? rail : 0.2}
vsrc5   src5  0     {victim == 5 ? rail : 0.3}
vsrc6   src6  0     {victim == 6 ? rail : vtop}
vsrc7   src7  0     {victim == 7 ? rail : 0.1}

.control
set num_threads=1

* selected node at 0 V
op
let boost = @n.xinput.xmlim1.nsg13_lv_pmos[ids] + @n.xinput.xmlim2.nsg13_lv_pmos[ids] + @n.xinput.xmlim3.nsg13_lv_pmos[ids]
let tail_ua = 1e6 * abs(@n.xinput.xmtail.nsg13_lv_pmos[ids] + boost)
let pad_mv = 1e3 * v(pad)
print tail_ua pad_mv

* each deselected node at either rail
set zero = 0
set top = 0
set bottom = 0
foreach node 0 1 2 3 4 5 6 7
  set selected = 0
  if $node = 0
    set selected = 1
  end
  set worst = 0
  foreach case 0 1 2
    alterparam selected=$selected
    alterparam victim=$node
    if $case = 0
      alterparam high=0
      alterparam place=2
    end
    if $case = 1
      alterparam high=1
      alterparam place=2
    end
    if $case = 2
      alterparam high=1
      alterparam place=1
    end
    reset
    op
    let this = 1e9 * abs(i(vsrc$node))
    if this > $worst
      set worst = $&this
    end
    if $case = 0
      if this > $zero
        set zero = $&this
      end
    end
    if $case = 1
      if this > $top
        set top = $&this
      end
    end
    if $case = 2
      if this > $bottom
        set bottom = $&this
      end
    end
  end
  set node$node = $worst
end

let leak_node0_na = $node0
let leak_node1_na = $node1
let leak_node2_na = $node2
let leak_node3_na = $node3
let leak_node4_na = $node4
let leak_node5_na = $node5
let leak_node6_na = $node6
let leak_node7_na = $node7
print leak_node0_na leak_node1_na leak_node2_na leak_node3_na leak_node4_na leak_node5_na leak_node6_na leak_node7_na
let leak_zero_na = $zero
let leak_vdd_na = $top
let leak_vdd_low_na = $bottom
let leak = vector(3)
let leak[0] = leak_zero_na
let leak[1] = leak_vdd_na
let leak[2] = leak_vdd_low_na
let leak_bad_na = vecmax(leak)
print leak_zero_na leak_vdd_na leak_vdd_low_na leak_bad_na
.endc
.end

* forced.sp  stage currents with out1 and out held by sources
* ----------------------------------------------------------------------------
* The loop is opened: out and inn sit on one source at the level, out1 on a
* source at its closed-loop level, and vdiff sets the input difference.
* i(vf1) is the current that the first stage pushes into out1, i(vfo) the
* current that the second stage pushes into out. The rise line's voltage
* along the sweep maps that line to the output share in the step run. The
* run fills in the fields between @ signs.

.param level=@level@ v1q=@v1q@

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0

* core with its nodes held
xbias   ibias vbp   pd_ana pd_n vdd 0                 lyntap_bias
xcore   inp   outn  outn  vbp   pd_ana pd_n vdd 0     lyntap_core
vfo     outn  0     {level}
vf1     xcore.out1  0  dc {v1q} ac 1
vdiff   inp   outn  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* first-stage current and output share against the input difference
dc vdiff -0.3 0.3 2m
let stage1 = i(vf1)
let stage2 = i(vfo)
wrdata difference.txt stage1 stage2 v(xcore.rise)

* second stage against out1
dc vf1 0 @vdd@ 2m
let stage1 = i(vf1)
let stage2 = i(vfo)
wrdata driver.txt stage1 stage2

* output conductance at the level
dc vfo @out_low@ @out_high@ 5m
let stage1 = i(vf1)
let stage2 = i(vfo)
wrdata output.txt stage1 stage2

* compensation seen from out1, out held
ac dec 10 1k 10meg
let y1_re = real(i(vf1))
let y1_im = imag(i(vf1))
let yo_re = real(i(vfo))
let yo_im = imag(i(vfo))
wrdata passives.txt y1_re y1_im yo_re yo_im
.endc
.end

* dc_error.sp  untrimmed DC error from node to pad
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels. The node sweeps the input range twice,
* with the other nodes at the top and then at the bottom of the range.

.param vdd=1.2 vtop={vdd-0.65}
.param near=0.3 far={vtop} pdown=0
.include static.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsrc0 0.08 0.45 0.01
wrdata sweep_top.txt v(src0) v(pad)
alterparam far=0.1
reset
dc vsrc0 0.08 0.45 0.01
wrdata sweep_bottom.txt v(src0) v(pad)
.endc
.end

* dc_error.sp  untrimmed DC error from node to pad
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels. The node sweeps the input range twice,
* with the other nodes at the top and then at the bottom of the range.

.param vdd=1.2 vtop={vdd-0.65}
.include static.inc

* node levels
vsrc0   src0  0     0.3
vsrc1   src1  0     {vtop}
vsrc2   src2  0     {vtop}
vsrc3   src3  0     {vtop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsrc0 0.08 0.45 0.01
wrdata sweep_top.txt v(src0) v(pad)
alter vsrc1 dc=0.1
alter vsrc2 dc=0.1
alter vsrc3 dc=0.1
dc vsrc0 0.08 0.45 0.01
wrdata sweep_bottom.txt v(src0) v(pad)
.endc
.end

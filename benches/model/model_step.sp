* model_step.sp  the settle bench's step on the model
* ----------------------------------------------------------------------------
* The node steps from 0.1 to 0.4 V at 14 us with 10 ns edges behind 10 kOhm,
* as in the settle bench; the model starts from its operating point.

.param cload=@cload@
.include model.inc

vsrc    src   0     pwl(0 0.1 14u 0.1 14.01u 0.4)
rsrc    src   in    10k
nbuf    in    out   pad   0     lyntap
cpad    pad   0     {cload}
rpad    pad   0     1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 30u
wrdata settle.txt v(pad) v(out)
.endc
.end

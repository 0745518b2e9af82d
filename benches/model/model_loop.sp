* model_loop.sp  loop gain of the fitted model at the step's final level
* ----------------------------------------------------------------------------
* The model closes its unity-gain loop inside, so the loop gain comes from
* the closed-loop response: out over its own input node bus is T/(1 + T).

.param level=@level@ cload=@cload@
.include model.inc

vin     in    0     dc {level} ac 1
nbuf    in    out   pad   0     lyntap
cpad    pad   0     {cload}
rpad    pad   0     1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1 1g
let closed = v(out) / v(nbuf#bus)
let loop = closed / (1 - closed)
let t_re = real(loop)
let t_im = imag(loop)
wrdata model_loop.txt t_re t_im
.endc
.end

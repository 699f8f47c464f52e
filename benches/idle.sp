* Sante idle rail draw, load off, buck enabled
.include ../cells/sante.sp
.include rig.sp
.include rail.sp
.param t_from=2u t_to=4u

* Enable the buck 20 ns after the operating point, so the inductor starts with no current.
vbuck buck_s 0 pwl 0 0 20n 0 22n {vccd}
rbuck buck_s buck_en 1k

* envelope held at 2.5 V, no load
venv env_s 0 dc 2.5
renvr env_s env {renv}
rkelvin vout vsense 10m

.ic v(vout)=2.5
.tran 1n 4u

* whole ripple periods of the rail, so its ripple current averages out
.meas tran irail_ma avg par('-i(vrail)*1000') from=1.059u to=4u
.meas tran ilx avg i(lbuck) from={t_from} to={t_to}
.meas tran ilx_ma param='ilx*1000'

.control
run
let meas_on = v(xdut.gp) lt 1.5
let meas_t0 = 1.059u
let meas_t1 = 4u
.endc
.include measure/edges.inc

.include end.inc
.end

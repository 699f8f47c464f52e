* Sante buck resuming after the high-side reverse-current stop
.include ../cells/sante.sp
.include rig.sp
.include rail.sp

* Enable the buck 20 ns after the operating point, so the inductor starts with no current.
vbuck buck_s 0 pwl 0 0 20n 0 22n {vccd}
rbuck buck_s buck_en 1k

* envelope at 2.5 V, above the battery from 1 us to 3 us, then at 2.5 V again
* The step up catches the high side carrying current when the reverse-current detector stops it.
venv env_s 0 pwl 0 2.5 1u 2.5 1.05u 3.5 3u 3.5 3.05u 2.5
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

.ic v(vout)=2.5
.tran 1n 6u
.meas tran il_high avg i(lbuck) from=2u to=3u
.meas tran il_high_ma param='il_high*1000'
.meas tran il_low avg i(lbuck) from=4u to=6u
.meas tran il_low_ma param='il_low*1000'
.meas tran lx_over_vbat_v max par('v(lx)-v(vbat)') from=0.1u to=6u

* high-side turn-ons once the envelope is back below the battery
.control
run
let meas_on = v(xdut.gp) lt 1.5
let meas_t0 = 3.05u
let meas_t1 = 6u
.endc
.include measure/edges.inc

.include end.inc
.end

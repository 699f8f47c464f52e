* Sante buck disabled while the low side carries current
.include ../cells/sante.sp
.include rig.sp
.include rail.sp
.param t_step=3u t_off=3.25u

* buck enabled after the start, disabled 250 ns after the envelope steps down, within the low side's on time
vbuck buck_s 0 pwl 0 0 0.2u 0 0.201u {vccd} {t_off} {vccd} {t_off+1n} 0
rbuck buck_s buck_en 1k

* envelope steps from 2.5 to 1.5 V, so the low side closes with the inductor near the load current
venv env_s 0 pwl 0 2.5 {t_step} 2.5 {t_step+5n} 1.5
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

.ic v(vout)=2.5
.tran 1n 4u
.meas tran il_off find i(lbuck) at={t_off}
.meas tran il_off_ma param='il_off*1000'
.meas tran gn_off_v find v(xdut.gn) at={t_off}
.meas tran lx_min_v min v(lx) from={t_off} to=4u

.control
run
.endc
.include end.inc
.end

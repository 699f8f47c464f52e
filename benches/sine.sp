* Sante 1 MHz sine envelope, efficiency and tracking
.include ../cells/sante.sp
.include rig.sp
.include rail.sp
.param fenv=1meg t_from=3u t_to=5u
.csparam rload={rload}

* Enable the buck 20 ns after the operating point, so the inductor starts with no current.
vbuck buck_s 0 pwl 0 0 20n 0 22n {vccd}
rbuck buck_s buck_en 1k

* envelope through its source impedance
venv env_s 0 dc 2.5 sin(2.5 1 {fenv})
renvr env_s env {renv}

* load and Kelvin sense
rl vout 0 {rload}
rkelvin vout vsense 10m

.ic v(vout)=2.5
.tran 1n 5u

* two whole envelope cycles after three of settling
.include measure/power.inc
.meas tran irail_ma avg par('-i(vrail)*1000') from={t_from} to={t_to}
.meas tran lx_over_vbat_v max par('v(lx)-v(vbat)') from={t_from} to={t_to}

.control
run
let meas_on = v(xdut.gp) lt 1.5
let meas_t0 = 3u
let meas_t1 = 5u

* linear stage's current against its source limit's lowest allowed level, from the buck's enable on
let source_current = v(vout) / rload - i(lbuck)
let source_floor = 1.25 * v(vout) / 50 + 10m
let source_headroom = (source_floor - source_current) * 1000
meas tran source_headroom_ma min source_headroom from=0.1u to=5u

* buck's peak-limit stops and idle entries
let limit_on = (v(xdut.xdrv.ilim) gt v(vbat) / 2) + (v(xdut.xdrv.idle) gt v(vbat) / 2)
let limit_n = length(limit_on)
let limit_rise = (limit_on[1,limit_n-1] - limit_on[0,limit_n-2]) gt 0.5
let buck_limit_events = mean(limit_rise) * length(limit_rise)
echo "buck_limit_events = $&buck_limit_events"
.endc
.include measure/edges.inc

.include end.inc
.end

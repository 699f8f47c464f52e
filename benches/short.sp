* Sante output shorted to ground and released
.include ../cells/sante.sp
.include rig.sp
.include rail.sp
.param t_short=1u t_arm=2u t_latest=3u t_end=7u
.csparam t_short={t_short} t_end={t_end} rload={rload}

* Enable the buck 20 ns after the operating point, so the inductor starts with no current.
vbuck buck_s 0 pwl 0 0 20n 0 22n {vccd}
rbuck buck_s buck_en 1k

* envelope at 2.5 V, 50 Ohm load
venv env_s 0 dc 2.5
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

* short of the output to ground through 0.1 Ohm
sshort vout 0 short_on 0 short_switch
.model short_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e9

* Release the short as MPH opens, the peak of the buck's cycle, at the first opening after the short has lasted
* 1 us, or at t_latest if the buck idles and MPH never closes by then.
bhigh_on high_on 0 v = (time > t_arm) * (v(xdut.gp) < v(vbat) / 2)
barm 0 armed i = 1m * (v(high_on) > 0.5)
carm armed 0 1p
bfire 0 fired i = 1m * (v(armed) > 0.5) * (v(high_on) < 0.5)
cfire fired 0 1p
bshort short_on 0 v = (time > t_short) * (time < t_latest) * (v(fired) < 0.5)

* Average LX over 10 ns for its lowest level. The dead time of the high side's last opening, a few ns in MNL's
* body diode as in every cycle, then reads a few tens of mV, while a current left in the diode reads its full drop.
rlx_avg lx lx_avg 10k
clx_avg lx_avg 0 1p

.ic v(vout)=2.5 v(armed)=0 v(fired)=0
.tran 1n {t_end}

.control
* Give the inductor its DC resistance alone. The rig's series resistance stands for the Q at 1 MHz and drains
* the inductor about ten times faster, which would hide the current the limits must hold.
alter rind = 0.15
run
meas tran t_release when v(short_on)=0.5 fall=1

* limits during the short
meas tran il_peak_a max i(lbuck) from=$&t_short to=$&t_release
let irail_ma = -i(vrail) * 1000
meas tran irail_peak_ma max irail_ma from=$&t_short to=$&t_release
meas tran lx_min_v min v(lx_avg) from=$&t_short to=$&t_release

* macro's own dissipation over the last microsecond of the short
let t_cycle = t_release - 1u
let p_in = -v(vrail) * i(vrail) + v(vbat) * i(vbatpin)
let p_out = v(vout) * v(vout) / rload + v(vout) * v(vout) / 0.1 + (v(lx) - v(vout)) * i(lbuck)
let p_macro = p_in - p_out
meas tran pmacro_w avg p_macro from=$&t_cycle to=$&t_release

* recovery after release
meas tran il_release_a find i(lbuck) at=$&t_release
meas tran vout_release_peak_v max v(vout) from=$&t_release to=$&t_end
let t_window = t_end - 2u
meas tran il_after avg i(lbuck) from=$&t_window to=$&t_end
let il_after_ma = il_after * 1000
echo "il_after_ma = $&il_after_ma"
let settle_sig = v(vout)
let settle_ref = 2.5
let settle_band = 0.05
let settle_t0 = t_release
let settle_hold = 1u
.endc
.include measure/settle.inc

.include end.inc
.end

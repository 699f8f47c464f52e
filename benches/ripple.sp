* Sante rail-ripple rejection, envelope held
.include ../cells/sante.sp
.include rig.sp

* rail with its ripple at the pin, the ripple in a source of its own
vraildc vrail_dc 0 dc {vdd}
.param ripple_gain=1
vrail vrail vrail_dc dc 0 sin(0 {vripple*ripple_gain} {fripple})

* Enable the buck 20 ns after the operating point, so the inductor starts with no current.
vbuck buck_s 0 pwl 0 0 20n 0 22n {vccd}
rbuck buck_s buck_en 1k

* envelope held at the level under test
venv env_s 0 dc {vout}
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

* keep the measured vectors only
.save v(vout) v(vrail)

* Keep the default solver. The difference of the two runs is mostly the shift of the switching edges between
* them, so KLU's rounding alone moved psrr_db by up to 1 dB at tt.
.option sparse
.ic v(vout)={vout}
.tran 1n 7.9u

* four ripple periods after 2 us of settling, the buck's own ripple taken out
.include measure/rejection.inc
.control
let meas_f = 680e3
let meas_t0 = 2u
.endc
.include measure/tone.inc

.include end.inc
.end

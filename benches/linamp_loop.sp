* Sante linear amplifier alone, follower loop
.include ../cells/lvlshift.sp
.include ../cells/bias.sp
.include ../cells/hyscomp.sp
.include ../cells/trimcomp.sp
.include ../cells/linamp.sp
.param vout=2.5

* apply the supplies and reference
vrail vrail 0 dc {vdd}
vccdsrc vccd 0 dc {vccd}
iref 0 iref dc {iref}

* drive the enable and the mid-scale trim code through source resistance
ven en_s 0 dc {vccd}
ren en_s en 1k
vtest test_s 0 dc 0
rtest test_s test 1k
vt4 trim4_s 0 dc {vccd}
rt4 trim4_s trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* place the linear stage of the macro, its sense outputs loaded by the comparators
xlsen vccd vrail 0 en enr enr_b lvlshift
xbias vrail 0 iref enr 0 ib_lin ib_hys ib_trim rail_ok bias
xlin vrail vccd 0 env vsense vout ib_lin enr trim4 trim3 trim2 trim1 trim0 isense itrim 0 linamp
xhys vrail 0 isense vout ib_hys enr comp hyscomp
xtrc vrail vccd 0 itrim ib_trim test trim_cmp trimcomp

* load the output bus
cw_vout vout 0 2p $ wire estimate, output bus to the pad
cw_isense isense 0 0.2p $ wire estimate, sense line across the macro
rl vout 0 {rload}

* hold the envelope at the level under test
venv env_s 0 dc {vout} ac 0
renvr env_s env {renv}

* inject at the sense input
vinj vout x dc 0 ac 0
iinj 0 x dc 0 ac 0
vsns x vsense dc 0

* keep the probe and closed-loop vectors only
.save v(x) i(vsns) v(vout) v(env_s)

.control
alter vinj ac = 1
ac dec 100 100k 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 100 100k 1g
alter iinj ac = 0
alter venv ac = 1
ac dec 100 100k 1g
let tian_vb = ac1.v(x)
let tian_ib = ac2.i(vsns)
let tian_cl = v(vout) / v(env_s)
.endc
.include measure/tian.inc

.include end.inc
.end

* Sante linear loop, buck disabled
.include ../cells/sante.sp
.include rig.sp
.include rail.sp
.param vout=2.5

* buck disabled, so LX rests on the damping switch with the inductor in place
vbuck buck_en 0 dc 0

* envelope at the level under test
venv env_s 0 dc {vout} ac 0
renvr env_s env {renv}
rl vout 0 {rload}

* probe at the sense input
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

* Write the loop gain, phase and closed-loop response for the datasheet
.control
wrdata loop_gain.txt tian_mag tian_ph tian_cl_db
.endc

.include end.inc
.end

* Sante test rig: supplies, references, logic inputs, inductor and the macro

* defaults for a run by hand; the corner's values follow and win
.param vdd=5.0 vbat=3.6 vccd=1.8 rload=50 renv=50 qind=30 vripple=0.02 fripple=680e3 iref=10e-6 fclk=2e6
.param lind=10u

* battery through its wiring and decoupling
vbatsrc vbats 0 dc {vbat}
rbat vbats vbat_dec 0.1
cbat vbat_dec 0 10u
vbatpin vbat_dec vbat dc 0
vccdsrc vccd 0 dc {vccd}
iref 0 iref dc {iref}

* enable and mid-scale trim code through source resistance
* EN steps from en_from to en_to at t_en; both default to VCCD, so EN stays high.
.param en_from={vccd} en_to={vccd} t_en=1m
ven en_s 0 pwl 0 {en_from} {t_en} {en_from} {t_en+2n} {en_to}
ren en_s en 1k
vtest test_s 0 dc 0
rtest test_s test 1k
vt4 trim4_s 0 dc {vccd}
rt4 trim4_s trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* inductor of stated Q
lbuck lx lr {lind}
rind lr vout {2*3.14159265*1e6*lind/qind}

xdut vrail vbat vccd 0 env vout vsense lx iref en buck_en test trim4 trim3 trim2 trim1 trim0 trim_cmp sante

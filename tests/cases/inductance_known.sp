* Known inductance for the inductance measure
* 0.1 uH and 0.5 Ohm in series with 2 uF, driven by 1 A. The capacitor takes 16 to 80 mOhm off the reactance in
* the band, so the fit must use the band's points alone (tests/test_measures.py works the same sum).
iin 0 a dc 0 ac 1
rs a b 0.5
ls b c 0.1u
cs c 0 2u
.control
ac dec 100 100k 100meg
let induct_z = v(a)
let induct_f1 = 1e6
let induct_f2 = 5e6
.endc
.include ../../benches/measure/inductance.inc
.end

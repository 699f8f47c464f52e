* Inductance measure with no impedance
iin 0 a dc 0 ac 1
rs a 0 0.5
.control
ac dec 100 100k 100meg
let induct_f1 = 1e6
let induct_f2 = 5e6
.endc
.include ../../benches/measure/inductance.inc
.end

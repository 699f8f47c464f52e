* Known loop for the loop-gain measure
* Amplifier of gain 100 with poles at 1, 40 and 200 MHz and 100 Ohm of output resistance, feeding back into
* 900 Ohm with 2 pF at its inverting input. The expected figures come from the same network worked by hand
* (tests/test_measures.py).
vin vin 0 dc 0 ac 0
e1 p1 0 vin fb 100
r1 p1 p1o 1k
c1 p1o 0 {1/(2*3.14159265*1e6*1e3)}
e3 p3 0 p1o 0 1
r3 p3 p3o 1k
c3 p3o 0 {1/(2*3.14159265*200e6*1e3)}
e2 p2 0 p3o 0 1
r2 p2 out 100
c2 out 0 {1/(2*3.14159265*40e6*100)}
vi out x dc 0 ac 0
ii 0 x dc 0 ac 0
vsns x fb dc 0
rfb fb 0 900
cfb fb 0 2p
.control
alter vi ac = 1
alter ii ac = 0
alter vin ac = 0
ac dec 100 10k 1g
alter vi ac = 0
alter ii ac = 1
ac dec 100 10k 1g
alter ii ac = 0
alter vin ac = 1
ac dec 100 10k 1g
let tian_vb = ac1.v(x)
let tian_ib = ac2.i(vsns)
let tian_cl = v(out) / v(vin)
.endc
.include ../../benches/measure/tian.inc
.end

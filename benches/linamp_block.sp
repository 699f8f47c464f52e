* Sante linear amplifier block at its quiescent point
* defaults for a run by hand, overridden by the corner
.param vdd=5.0 vccd=1.8 renv=50 iref=10e-6

* supplies and reference
vrail vrail 0 dc {vdd}
vccdsrc vccd 0 dc {vccd}
iref 0 iref dc {iref}
renable vrail enr 1k

* mid-scale trim code through source resistance
vt4 trim4_s 0 dc {vccd}
rt4 trim4_s trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* envelope, held at 2.5 V for the operating point, stepping 1.5 to 3.5 V in the transient
venv env_s 0 dc 2.5 ac 0 pulse(1.5 3.5 300n 1n 1n 400n 1u)
renvr env_s env {renv}

* linamp and bias as the top wires them, VSENSE at VOUT
xbias vrail 0 iref enr ib_lin ib_hys ib_trim rail_ok bias
xlin vrail vccd 0 env vout vout ib_lin enr trim4 trim3 trim2 trim1 trim0 isense itrim gndo linamp
vgndo gndo 0 dc 0

* next stages
xhys vrail 0 isense vout ib_hys comp hyscomp
xtrc vrail vccd 0 itrim ib_trim test trim_cmp trimcomp
rtest 0 test 1k

* wire estimates
cw_vout vout 0 2p $ wire estimate, output bus to the pad
cw_isense isense 0 0.2p $ wire estimate, sense line across the macro
cw_comp comp 0 0.1p $ wire estimate, comparator to the driver
cw_itrim itrim 0 0.2p $ wire estimate, Iq sense line to trimcomp

* Leave the load open at Iq, so that the output pair idles at its quiescent current.
rl vout 0 1e9
iload vout 0 dc 0

* Return a Thevenin load to the output's own level, so the loop is read at Iq with 50 Ohm of load
vthev thev 0 dc 2.5
rthev vout thev 1e9
iinj 0 vout dc 0 ac 0

.control
set num_threads=1

* Read the offset and Iq at 2.5 V
op
let offset_mv = (v(vout) - v(env)) * 1000
let iq_ma = i(vgndo) * 1000
let rail = v(vrail)
set rail = "$&rail"
echo "offset_mv = $&offset_mv"
echo "iq_ma = $&iq_ma"

* Inject a current at VOUT for the output impedance
alter iinj ac = 1
ac dec 200 100k 100meg
let induct_z = v(vout)
let induct_f1 = 1e6
let induct_f2 = 5e6
.endc
.include measure/inductance.inc

.control
alter iinj ac = 0

* Close the loop into the Thevenin load for the bandwidth at the in-service point
alter rthev = 50
alter venv ac = 1
ac dec 100 100k 1g
let service_db = db(v(vout) / v(env_s)) - db(v(vout)[0] / v(env_s)[0])
meas ac service_hz when service_db=-3 fall=1
let bw_mhz = service_hz / 1e6
echo "bw_mhz = $&bw_mhz"
alter venv ac = 0
alter rthev = 1e9

* Step the envelope into 50 Ohm for the slew rate
alter rl = 50
tran 0.2n 800n
let slew_low = 1.5 + 0.2 * 2
let slew_high = 1.5 + 0.8 * 2
meas tran rise_low when v(vout)=$&slew_low rise=1
meas tran rise_high when v(vout)=$&slew_high rise=1
meas tran fall_high when v(vout)=$&slew_high fall=1
meas tran fall_low when v(vout)=$&slew_low fall=1
let slew_vus = 1.2 / (rise_high - rise_low) / 1e6
echo "slew_vus = $&slew_vus"
let slew_vus = 1.2 / (fall_low - fall_high) / 1e6
echo "slew_vus = $&slew_vus"

* Drive the envelope to the rails against the output stage's rated currents
alter rl = 1e9
alter venv dc = $rail
alter iload dc = 80m
op
let vout_high_v = v(vout)
echo "vout_high_v = $&vout_high_v"
alter venv dc = 0
alter iload dc = -60m
op
let vout_low_v = v(vout)
echo "vout_low_v = $&vout_low_v"

.endc
.include end.inc
.end

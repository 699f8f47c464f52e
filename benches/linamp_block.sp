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
xbias vrail 0 iref enr 0 ib_lin ib_hys ib_trim rail_ok bias
xlin vrail vccd 0 env vout vout ib_lin enr trim4 trim3 trim2 trim1 trim0 isense itrim gndo linamp
vgndo gndo 0 dc 0

* next stages
xhys vrail 0 isense vout ib_hys enr comp hyscomp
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
ihigh vout 0 dc 0 pwl(0 0 1u 0)

* Return a Thevenin load to the output's own level, so the loop is read at Iq with 50 Ohm of load
vthev thev 0 dc 2.5
rthev vout thev 1e9
iinj 0 vout dc 0 ac 0

* Force VOUT through 1 ohm in steps of 0.5 V for the source limit, left open until then
vforce force 0 dc 0 pwl(0 0 0.5u 0 0.51u 0.5 1u 0.5 1.01u 1 1.5u 1 1.51u 1.5 2u 1.5 2.01u 2 2.5u 2 2.51u 2.5
+ 3u 2.5 3.01u 3 3.5u 3 3.51u 3.5 4u 3.5)
rforce force vout 1e9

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
* Ramp the sourced load up in a transient: an operating point with 80 mA drawn from the start can settle with
* the source limit holding VOUT below ground.
alter rl = 1e9
alter venv dc = $rail
alter @venv[pulse] = [ $rail $rail 0 1n 1n 1u 2u ]
alter @ihigh[pwl] = [ 0 0 1u 80m ]
tran 2n 1.5u
meas tran high_end find v(vout) at=1.49u
let vout_high_v = high_end
alter @ihigh[pwl] = [ 0 0 1u 0 ]
echo "vout_high_v = $&vout_high_v"
alter venv dc = 0
alter iload dc = -60m
op
let vout_low_v = v(vout)
echo "vout_low_v = $&vout_low_v"

* Step VOUT from 0 to 3.5 V with the envelope held above it, so the loop asks for all it can give
alter iload dc = 0
alter venv dc = 4
alter @venv[pulse] = [ 4 4 0 1n 1n 1u 2u ]
alter rforce = 1
tran 2n 4u
let isrc = i(vforce) * 1000
let isrc_margin_ma = 1e3
let level = 0
while level < 8
  let read_at = (level + 1) * 500n - 10n
  meas tran isrc_level find isrc at=$&read_at
  let level_v = level * 0.5
  echo "isrc at $&level_v V: $&isrc_level mA"
  let margin = isrc_level - (1.25 * level_v / 50 * 1000 + 10)
  if level = 0
    let isrc_short_ma = isrc_level
  end
  if margin < isrc_margin_ma
    let isrc_margin_ma = margin
  end
  let level = level + 1
end
echo "isrc_short_ma = $&isrc_short_ma"
echo "isrc_margin_ma = $&isrc_margin_ma"

.endc
.include end.inc
.end

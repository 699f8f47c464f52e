* Sante Iq trim and trimmed Iq over temperature and rail
.include "@HEADER@"
.include "@NETLIST@"
.param trimming=@TRIMMING@

* Supply the rail with its ripple, load off
vrail_set rail_dc 0 dc 5.0
vrail vrail rail_dc dc 0 sin(0 {vripple} {fripple})
vccdsrc vccd 0 dc {vccd}
iref 0 iref dc {iref}
venv env_s 0 dc 2.5
renvr env_s env {renv}
renable vrail enr 1k

* Place the blocks, VSENSE tied to VOUT
xbias vrail 0 iref enr 0 ib_lin ib_hys ib_trim rail_ok bias
xlin vrail vccd 0 env vout vout ib_lin enr trim4 trim3 trim2 trim1 trim0 isense itrim gndo linamp
vgndo gndo 0 dc 0
xtrc vrail vccd 0 itrim ib_trim test trim_cmp trimcomp

* Load linamp and bias as hyscomp does
xrsense isense vout 0 sky130_fd_pr__res_high_po w=1 l=29.6 m=10 mult=10 $ 1 kohm, as in hyscomp
xmhysbias ib_hys ib_hys vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in hyscomp

* Add wire estimates
cw_vout vout 0 2p $ wire estimate, output bus to the pad
cw_isense isense 0 0.2p $ wire estimate, sense line across the macro
cw_itrim itrim 0 0.2p $ wire estimate, Iq sense line to trimcomp

* Drive the tester pins through source resistance
vtest test_s 0 pwl(0 0 2u 0 2.002u {trimming*vccd})
rtest test_s test 1k
vpin4 pin4_s 0 dc 0
vpin3 pin3_s 0 dc 0
vpin2 pin2_s 0 dc 0
vpin1 pin1_s 0 dc 0
vpin0 pin0_s 0 dc 0

* Pass the ripple period to the control script
vperiod period 0 dc {1/fripple}

* search circuit begin
* Run trim_ctrl in Icarus, clock and reset through source resistance
* RST_N is held high from the start, with no pulse, as a tester may leave it. Four clock edges with TEST low
* bring the logic to its reset state, and its own wait after TEST rises at 2 us covers trimcomp's start.
vclk clk_s 0 pulse(0 {vccd} {0.25/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
rclk clk_s clk 100
vreset reset_s 0 dc {vccd}
rreset reset_s rst_n 1k
rpin4 pin4_s pin4 1k
rpin3 pin3_s pin3 1k
rpin2 pin2_s pin2 1k
rpin1 pin1_s pin1 1k
rpin0 pin0_s pin0 1k
cw_clk clk 0 5f $ wire estimate, with the flop inputs
cw_rst_n rst_n 0 5f $ wire estimate, with the flop inputs
cw_trim_cmp trim_cmp 0 5f $ wire estimate, with the flop input

* Give the input bridge one threshold at half VCCD. Between two thresholds every edge passes through an
* unknown level, and Icarus counts 0 to x and x to 1 as two rising clock edges.
.model to_logic adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p
.model to_pins dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=0.5n t_fall=0.5n
.model trim_logic d_cosim simulation="ivlng" sim_args=["@VVP@"]
abridge_in [clk rst_n test pin4 pin3 pin2 pin1 pin0 trim_cmp]
+ [d_clk d_rst_n d_test d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_trim_cmp] to_logic
atrim_ctrl [d_clk d_rst_n d_test d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_trim_cmp]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done] trim_logic
abridge_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done]
+ [trim4_s trim3_s trim2_s trim1_s trim0_s done] to_pins

* Drive the linamp pins as logic cells
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
* search circuit end

* measurement circuit begin
* Pass TRIM_PIN to TRIM as trim_ctrl does with TEST low
* Icarus runs once per ngspice process, so this circuit leaves the logic out.
rpin4 pin4_s trim4 1k
rpin3 pin3_s trim3 1k
rpin2 pin2_s trim2 1k
rpin1 pin1_s trim1 1k
rpin0 pin0_s trim0 1k
* measurement circuit end

.control
set num_threads=1

* Run the search at 27 C and 5.0 V
option temp=27
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(vout) v(vccd) v(period) i(vgndo)
tran 20n 17u
let last = length(time) - 1
if time[last] lt 16.99u
  echo "iq: the search run stopped early"
  quit 1
end
let logic_high = 0.5 * v(vccd)[last]
let period = v(period)[0]
let window = 17u - period

* Time DONE
let done_at = -1
meas tran done_at when v(done)=$&logic_high rise=1
if done_at le 0
  echo "iq: DONE did not rise during the search"
  quit 1
end
let done_us = done_at * 1e6

* Read the code back from the pins
* Comparisons use gt and le, because > and < redirect output in a control script.
let bit4 = v(trim4)[last] gt logic_high
let bit3 = v(trim3)[last] gt logic_high
let bit2 = v(trim2)[last] gt logic_high
let bit1 = v(trim1)[last] gt logic_high
let bit0 = v(trim0)[last] gt logic_high
let code = 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0
let done = v(done)[last] gt logic_high
let iq_search = -1
let vout_search = -1
meas tran iq_search avg i(vgndo) from=$&window to=17u
meas tran vout_search avg v(vout) from=$&window to=17u
if done = 0
  echo "iq: the search did not raise DONE within 17 us"
  quit 1
end
echo "iq: DONE rose at $&done_us us, code $&code"
if iq_search le 0
  echo "iq: no Iq at the end of the search"
  quit 1
end
echo "code = $&code" >> figures.txt

* Keep the results as variables, since each run starts a new plot
let window = 3u - period
set window = "$&window"
set iq_search = "$&iq_search"
set vout_search = "$&vout_search"
let volts = 2 * logic_high * bit4
set volts4 = "$&volts"
let volts = 2 * logic_high * bit3
set volts3 = "$&volts"
let volts = 2 * logic_high * bit2
set volts2 = "$&volts"
let volts = 2 * logic_high * bit1
set volts1 = "$&volts"
let volts = 2 * logic_high * bit0
set volts0 = "$&volts"

* Load the same circuit without the logic
* The header's seed restarts the draw, so the mismatch sample is the search's own. The check below
* fails the run when it is not.
source measure.cir
alter vpin4 dc = $volts4
alter vpin3 dc = $volts3
alter vpin2 dc = $volts2
alter vpin1 dc = $volts1
alter vpin0 dc = $volts0
save v(vout) i(vgndo)

* Check the sample at the search point
option temp=27
alter vrail_set dc = 5.0
tran 20n 3u
if time[length(time) - 1] lt 2.99u
  echo "iq: the check run stopped early"
  quit 1
end
let iq_check = -1
let vout_check = -1
meas tran iq_check avg i(vgndo) from=$window to=3u
meas tran vout_check avg v(vout) from=$window to=3u
let iq_step = abs(iq_check / $iq_search - 1)
let vout_step = abs(vout_check - $vout_search)
echo "iq: search and measurement circuits differ by $&iq_step of Iq and $&vout_step V at VOUT"
if iq_step gt 0.01
  echo "iq: the measurement circuit did not keep the search's mismatch sample"
  quit 1
end
if vout_step gt 0.5m
  echo "iq: the measurement circuit did not keep the search's mismatch sample"
  quit 1
end

* Measure Iq with TEST low and the code on TRIM_PIN
set points = 0
foreach temperature -40 27 125
  option temp=$temperature
  foreach rail 4.75 5.25
    alter vrail_set dc = $rail
    tran 20n 3u
    if time[length(time) - 1] lt 2.99u
      echo "iq: the run at $temperature C and $rail V stopped early"
      quit 1
    end
    let iq = -1
    meas tran iq avg i(vgndo) from=$window to=3u
    if iq le 0
      echo "iq: no Iq at $temperature C and $rail V"
      quit 1
    end
    let iq_ma = iq * 1000
    echo "iq_ma = $&iq_ma" >> figures.txt
    let points = $points + 1
    set points = "$&points"
  end
end
if $points ne 6
  echo "iq: $points points measured, not 6"
  quit 1
end
rusage
quit 0
.endc

.end

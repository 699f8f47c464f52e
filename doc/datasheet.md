# Sante datasheet

Sante is an envelope-tracking supply modulator for the LTE power amplifier of an automotive telematics and eCall
unit, delivered as a hard macro on SKY130's 5 V devices. You supply it from the backup Li-ion cell (VBAT), a fixed
5.0 V rail (VRAIL) and the host's logic supply (VCCD), and it drives the amplifier's supply (VOUT) so that it
follows the envelope on ENV.

Two stages share the work. A class-AB linear amplifier on VRAIL is a unity-gain follower, so it sets VOUT and
supplies the fast part of the load current. A hysteretic buck on VBAT supplies the slow part through your external
inductor. A replica of the output stage senses the linear stage's current. When the linear stage sources more than
the comparator's threshold, the high-side switch closes, and when it sinks more than that threshold, the low-side
switch takes over. The buck runs in discontinuous mode, so the inductor current never reverses. The low side opens
when its current reaches zero, and the high side opens when its current would reverse, which happens whenever VOUT
is above VBAT. With both switches open, a damping switch joins LX to VOUT. Envelope peaks above the battery (3.5 V
out from a 3.0 V cell) therefore come from the rail through the linear stage. Because the linear stage never runs
from the battery, battery droop moves neither its bias nor its headroom.

```
                    VRAIL (5 V)                                       VBAT (3.0 to 4.2 V)
                        |                                                    |
 ENV --[50 Ohm]--> +---------+   ISENSE    +---------+  COMP   +---------+  GP/GN/GD  +---------+
                   | linamp  |-----------> | hyscomp |-------> | gatedrv |----------> | pswitch |-- LX --[10 uH]--+
 VSENSE ---------> |         |             +---------+         +---------+            +---------+                 |
 TRIM[4:0] ------> |         |-- VOUT ----------------------------------------------------------------------------+--> PA (50 Ohm)
                   +---------+                                      ^ RAIL_OK, EN, BUCK_EN
                     ^     | ITRIM   +----------+                   |
 IREF --> bias ------+     +-------> | trimcomp |--> TRIM_CMP     bias
            ^ VREF                   +----------+
         bandgap
```

The quiescent current of the output stage is trimmed in production with a 5-bit code. In tester mode the trim logic
`trim_ctrl`, which sits beside the macro on VCCD, searches for the code with the trim comparator against the
reference current (see Trim procedure).

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| VRAIL | supply | 4.75 to 5.25 V | linear stage, comparators and bias |
| VBAT | supply | 3.0 to 4.2 V | buck power stage and its drivers only |
| VCCD | supply | 1.6 to 1.95 V | logic interface |
| GND | ground | 0 V | one ground for power and signal |
| ENV | analog input | 1.5 to 3.5 V | envelope, through a 50 Ohm source |
| VOUT | power output | 1.5 to 3.5 V | supply of the power amplifier (50 Ohm) |
| VSENSE | analog input | equal to VOUT | Kelvin sense of VOUT at the load, the follower's feedback input |
| LX | power | 0 to VBAT | switch node to the external inductor |
| IREF | analog input | 10 uA | temperature-independent reference current into the pin |
| EN | logic input | VCCD | enables the whole macro |
| BUCK_EN | logic input | VCCD | enables the buck |
| TEST | logic input | VCCD | tester mode, turns on the trim comparator |
| TRIM[4:0] | logic input | VCCD | quiescent-current code, binary, 16 at mid-scale |
| TRIM_CMP | logic output | VCCD | high when the output stage's quiescent current is above its target |

The trim logic `trim_ctrl` runs on VCCD with these pins:

| Pin | Direction | Function |
|---|---|---|
| CLK | input | search clock, 2 MHz |
| RST_N | input | reset, active low |
| TEST | input | tester mode, shared with the macro's TEST |
| TRIM_PIN[4:0] | input | the code that you store, passed to TRIM[4:0] while TEST is low |
| TRIM_CMP | input | from the macro's TRIM_CMP |
| TRIM[4:0] | output | to the macro's TRIM[4:0], the trial code while TEST is high |
| DONE | output | high when the search has ended |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VRAIL | 4.75 | 5.0 | 5.25 | V |
| Ripple on VRAIL, amplitude at 680 kHz | | | 20 | mV |
| VBAT | 3.0 | 3.6 | 4.2 | V |
| VCCD | 1.6 | 1.8 | 1.95 | V |
| Temperature | -40 | 27 | 125 | C |
| ENV | 1.5 | | 3.5 | V |
| Source impedance of ENV | | 50 | | Ohm |
| Load on VOUT | | 50 | | Ohm |
| IREF, into the pin | | 10 | | uA |
| Inductor, LX to VOUT | | 10 | | uH |
| Inductor Q at 1 MHz | | 30 | | |
| CLK of `trim_ctrl` | | 2 | | MHz |

## Electrical characteristics

Every figure below is a simulation from one full sign-off run, and the first line of the table names that run.
`scripts/datasheet.py` (`make datasheet RUN=... SPEC=...`) writes the table as
`doc/datasheet/characteristics.md` from the run's `values.csv` and copies it here. Minimum and maximum are the
extremes over the corners, conditions and mismatch samples of the run. They are simulated extremes, not production
test limits. The Source column says whether a figure comes from the model, from the schematics or from the
extracted linear amplifier. The corners are those of the specification:

| Corner | Process | Temperature | VRAIL | VBAT | VCCD | Resistors and capacitors |
|---|---|---|---|---|---|---|
| tt | typical | 27 C | 5.0 V | 3.6 V | 1.8 V | typical |
| ss_cold | slow | -40 C | 4.75 V | 3.0 V | 1.6 V | high |
| ss_hot | slow | 125 C | 4.75 V | 3.0 V | 1.6 V | high |
| ff_cold | fast | -40 C | 5.25 V | 4.2 V | 1.95 V | low |

Where a row's condition names its own VBAT or VRAIL, that value replaces the corner's.

<!-- characteristics begin -->
Generated by `scripts/datasheet.py` from the run .ci/run on e9f4db9. Do not edit the table by hand.

The specification's rows:

| Parameter | Condition | Minimum | Typical (tt) | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| Efficiency | 1 MHz sine envelope from 1.5 to 3.5 V into 50 Ohm, VBAT 3.0 to 4.2 V, VRAIL 4.75 to 5.25 V, battery and rail power counted | 64.31 | 64.77 to 77.32 | 78.45 | % | extracted |
| Efficiency at the nominal point (stretch) | As above with VBAT 3.6 V and VRAIL 5.0 V, typical without mismatch, minimum and maximum over mismatch samples | 79.38 | 79.94 | 80.09 | % | extracted |
| RMS tracking error, noise envelope | Gaussian envelope flat to 5 MHz, 0.4 V rms about 2.5 V, clipped at 1.5 and 3.5 V, share of the 2 V swing | 0.9942 | 1.514 | 2.334 | % | model |
| Closed-loop bandwidth (-3 dB) | VOUT 2.5 V into 50 Ohm, buck disabled | 29.52 | 42.53 | 60.34 | MHz | extracted |
| Phase margin | VOUT 1.5, 2.5 and 3.5 V into 50 Ohm, buck disabled | 87.84 | 89.17 to 91.51 | 93.64 | deg | extracted |
| Rail ripple rejection | 20 mV at 680 kHz on VRAIL, ENV held at 1.5, 2.5 and 3.5 V into 50 Ohm, buck running | 40.73 | 42.9 to 44.4 | 47.77 | dB | extracted |
| VRAIL supply current | No load, ENV 2.5 V, buck enabled | 2.528 | 2.528 | 2.528 | mA | extracted |
| Output-stage quiescent current after trim | Trimmed at 27 C and VRAIL 5.0 V, then at -40, 27 and 125 C with VRAIL 4.75 and 5.25 V, with mismatch | 0.9123 | 0.9227 to 1.089 | 1.097 | mA | extracted |

Further characteristics:

| Parameter | Condition | Minimum | Typical (tt) | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| RMS tracking error, sine envelope | 1 MHz sine envelope from 1.5 to 3.5 V into 50 Ohm, VBAT 3.0 to 4.2 V, VRAIL 4.75 to 5.25 V, share of the 2 V swing | 0.489 | 0.6347 to 0.7351 | 1.051 | % | extracted |
| RMS tracking error at the nominal point | As above with VBAT 3.6 V and VRAIL 5.0 V, typical without mismatch, minimum and maximum over mismatch samples | 0.6286 | 0.6435 | 0.6542 | % | extracted |
| Efficiency, model | 1 MHz sine envelope from 1.5 to 3.5 V into 50 Ohm at each corner's VBAT and VRAIL | 69.07 | 79.6 | 79.6 | % | model |
| Phase margin without load | VOUT 1.5, 2.5 and 3.5 V, load disconnected, buck disabled | 55.52 | 60.83 to 61.48 | 66.8 | deg | extracted |
| Gain margin | VOUT 1.5, 2.5 and 3.5 V into 50 Ohm, buck disabled | 14.57 | 15.62 to 16.2 | 18.65 | dB | extracted |
| Gain margin without load | VOUT 1.5, 2.5 and 3.5 V, load disconnected, buck disabled | 12.16 | 13.04 to 13.54 | 14.13 | dB | extracted |
| Closed-loop peaking | ENV to VOUT above its low-frequency gain, VOUT 1.5, 2.5 and 3.5 V into 50 Ohm and with the load disconnected, buck disabled | 0 | 0 to 0.2523 | 0.6736 | dB | extracted |
| Slew rate | ENV step from 1.5 to 3.5 V and back into 50 Ohm, 20 to 80 %, linear stage alone | 40.06 | 50.63 to 53.04 | 59.55 | V/us | extracted |
| Output inductance of the linear stage | Follower at its quiescent current, 1 to 5 MHz, at ss_hot and ff_cold | 0.03614 |  | 0.09496 | uH | extracted |
| Start-up time | VRAIL ramped from 0 in 2 us with BUCK_EN high, ENV 2.5 V into 50 Ohm, from VRAIL at 95 % until VOUT stays within 50 mV | 0 | 0 | 0 | us | extracted |
| VOUT peak during start-up | As for the start-up time | 2.511 | 2.522 | 2.529 | V | extracted |
| LX peak above VBAT, sine envelope | 1 MHz sine envelope, VBAT 3.0 V, at ss_hot | -0.01938 |  | -0.01938 | V | extracted |
| LX peak above VBAT, envelope above the battery | VBAT 3.0 V, ENV 2.5 V, 3.5 V from 1 to 3 us, then 2.5 V | 0.5505 | 0.6181 | 0.6611 | V | extracted |
| LX lowest level after BUCK_EN falls | BUCK_EN falling while the low side carries current | -0.1374 | -0.03987 | -0.01945 | V | extracted |
| Current into VBAT, flat battery | VBAT 0 V with VRAIL, VCCD, EN and BUCK_EN up, ENV 2.5 V into 50 Ohm | 2.809e-07 | 2.809e-07 | 9.72e-05 | mA | extracted |
| Current into VBAT, discharged battery | VBAT 2.0 V with VRAIL, VCCD, EN and BUCK_EN up, ENV 3.5 V into 50 Ohm | -0.1001 | -0.0871 | -0.07424 | mA | extracted |
| VRAIL current, flat battery | As for the flat battery, the linear stage carrying the load alone | 51.63 | 51.68 | 51.71 | mA | extracted |
| VRAIL current, discharged battery | As for the discharged battery, the linear stage carrying the load alone | 71.69 | 71.74 | 71.76 | mA | extracted |
| VRAIL monitor rising trip | VRAIL at which RAIL_OK rises, ramped at 10 mV/us with its ripple, typical without mismatch, minimum and maximum over mismatch samples at every corner | 4.291 | 4.349 | 4.354 | V | schematic |
| VRAIL monitor hysteresis | Rising less falling trip of RAIL_OK, VRAIL ramped at 10 mV/us with its ripple | 133 | 146.7 | 148.4 | mV | schematic |
| Battery lockout release | VBAT at which the buck is enabled again, VBAT swept down to 1.6 V and up at about 0.11 V/us | 2.164 | 2.483 | 2.783 | V | schematic |
| Battery lockout hysteresis | Release less trip on the same sweep | 158.3 | 167.5 | 176.4 | mV | schematic |
| Reference voltage VREF | Bandgap output near the top of the rail ramp, untrimmed, typical without mismatch, minimum and maximum over mismatch samples at every corner and on the 2 us rail ramp | 1.229 | 1.243 | 1.247 | V | extracted, schematic |
| Standby current from VBAT | EN low, every supply up, ENV 2.5 V, 50 Ohm on VOUT | 0.008992 | 0.01772 | 0.04552 | uA | extracted |
| Standby current from VRAIL | As above, over a whole ripple period, IREF not counted | 0.2292 | 0.3848 | 0.6084 | uA | extracted |
| Standby current from VCCD | As above | -0.0003564 | -0.0003564 | 0.0008186 | uA | extracted |
| Wake-up time | EN rising with every supply up and BUCK_EN high, ENV 2.5 V into 50 Ohm, until VOUT stays within 50 mV | 0.9706 | 1.004 | 1.09 | us | extracted |
| VOUT peak while waking | As for the wake-up time | 2.516 | 2.553 | 2.624 | V | extracted |
| Buck peak current limit | Comparator held high, VOUT 1.5 V, at ss_hot and ff_cold with mismatch and at every corner without | 0.3137 | 0.4259 | 0.5433 | A | schematic |
| VOUT below which the buck idles | VOUT rising at 0.5 V/us | 0.7582 | 0.8665 | 0.9654 | V | schematic |
| Linear stage's source limit, VOUT at 0 V | VOUT forced to 0 V through 1 Ohm, ENV 4 V | 20.23 | 27.61 | 31.68 | mA | extracted |
| Inductor peak, VOUT shorted | VOUT to GND through 0.1 Ohm, ENV 2.5 V, inductor at 0.15 Ohm, at ss_hot and ff_cold | 0.05258 |  | 0.06522 | A | extracted |
| VRAIL peak current, VOUT shorted | As above | 182.6 |  | 221.9 | mA | extracted |
| Dissipation, VOUT shorted | As above, in the short's steady state | 0.1467 |  | 0.1595 | W | extracted |
| VOUT peak after a short | As above, after the short is released | 2.563 |  | 2.689 | V | extracted |
| Recovery after a short | As above, until VOUT stays within 50 mV of ENV | 0.1379 |  | 0.146 | us | extracted |
| TRIM_CMP threshold, Iq/10 | Rising edge of TRIM_CMP, 27 C, VRAIL 5.0 V, TEST high | 101.6 | 101.7 | 101.7 | uA | schematic |
| TRIM_CMP decision time | Iq/10 stepped from 85 to 115 uA, 27 C, VRAIL 5.0 V, TEST high | 35.33 | 40.94 | 48.86 | ns | schematic |

Note. Minimum and maximum are the lowest and highest values over the corners (tt, ss_cold, ss_hot, ff_cold), conditions and mismatch samples of the run. Typical is the value at tt, or the range of its values where tt has several conditions or samples, and is blank for a row that is not run at tt. Every figure is simulated. Source says where it comes from: model is the real-number model with its parameters from the block benches at the same corner, extracted is the linear amplifier as extracted from its layout with the other blocks as schematics, and schematic is a block bench of schematics alone. Rows left out as checks of the design that mean little to a user: `model_agreement`, `logic_bench`, `logic_reset`, `logic_setup_slack`, `logic_hold_slack`, `logic_route_violations`, `resume_switching`, `shifter_high`, `shifter_unpowered`, `source_limit_margin`, `shifter_lost`, `rail_ok_edges`, `buck_off_current`, `dead_time`, `dead_time_samples`, `reverse_current_trip`, `reverse_current_trip_corners`, `zero_current_left`, `zero_current_left_corners`, `zero_current_left_gentle`, `hyscomp_rise`, `hyscomp_rise_corners`, `hyscomp_fall`, `hyscomp_fall_corners`, `output_threshold_rise`, `output_threshold_rise_corners`, `output_threshold_fall`, `output_threshold_fall_corners`, `short_lx_low`, `short_resume_switching`, `peak_limit_blanking`, `peak_limit_handover`, `buck_idle_short`, `sine_no_buck_limit`, `sine_no_source_limit`. Every row of the run, with its limit, is in the run's own table, `spec/table.md` beside its `values.csv`.
<!-- characteristics end -->

In that run the current into VBAT with a discharged battery read -0.1001 mA at ff_cold, 0.1 uA past its -0.1 mA
limit, because the peak limit's reference ran from the low battery while the lockout held the buck off. The reference
is now stopped in the lockout, and the backfeed bench by `signoff sim` on that design reads -0.0766 mA at ff_cold
and -0.0660 mA at tt, with VBAT at 2.0 V and ENV at 3.5 V.

## Trim procedure

Trim the output stage's quiescent current at 27 C with VRAIL at 5.0 V, and only under these conditions: load
disconnected, BUCK_EN low and ENV at 2.5 V. With a load connected, the output device carries less than the
quiescent current, and the search then ends high.

1. With CLK running and RST_N high, raise TEST. `trim_ctrl` waits at least six clocks before it first samples
   TRIM_CMP, because the trim comparator needs about 2 us to start.
2. Wait for DONE. Each bit takes four clocks: the trial code stands for two clocks before TRIM_CMP is sampled, and
   two more clocks pass through the synchroniser.
3. Read TRIM[4:0], lower TEST, and apply the code on TRIM_PIN[4:0] from then on.

The clock edges count from the first rising edge of CLK after TEST rises, or after RST_N rises where that comes
later.

| Event | Rising edge of CLK | At 2 MHz, after TEST rises |
|---|---|---|
| TRIM_CMP first sampled, for the MSB | 7th | 3.0 to 3.5 us |
| MSB decided | 9th | 4.0 to 4.5 us |
| Each later bit decided | every 4th | 2 us apart |
| LSB decided, DONE high | 25th | 12.0 to 12.5 us |

TEST and TRIM_CMP each pass two flops, so either may change at any time with respect to CLK. TRIM follows
TRIM_PIN as soon as TEST falls, with or without a clock, and the search is back at its reset state on the third
rising edge after that. RST_N need not be pulsed: three rising edges of CLK with TEST low bring `trim_ctrl` to its reset state from any
state at power-up.

The search decides the most significant bit first and keeps each bit while TRIM_CMP is low. The trim comparator
trips 1.5 uA above the target of 100 uA of Iq/10, so the search ends on the last code below that trip, which is the
code nearest the target or the one next to it. While TEST is low, `trim_ctrl` holds its search at reset and passes
TRIM_PIN[4:0] to TRIM[4:0].

## Application notes

### Inductor

Connect a 10 uH inductor from LX to VOUT, with a Q of 30 at 1 MHz (about 2.1 Ohm in series). The whole-circuit
benches use that inductor, modelled as an ideal inductance with its series resistance, so the part's saturation and
self-resonance are in no figure. Choose a part whose saturation current is above the peak
inductor current of your envelope. A smaller inductance is not recommended, because the step at VOUT each time the
buck changes switch grows as VBAT/L. A larger one slows the buck and costs efficiency, because the rail then
supplies more of the load.

### Decoupling and wiring

Place 10 uF from VBAT to GND at the pin. The figures assume a battery connection of 0.1 Ohm ahead of that
capacitor. VRAIL was simulated with its 20 mV ripple at 680 kHz applied at the pin, so the rejection figures hold for
ripple that reaches the pin. Connect VSENSE to VOUT at the load, since the follower regulates the voltage that VSENSE
sees. Drive ENV through its 50 Ohm source and feed IREF with 10 uA. The logic inputs were driven through 1 kOhm.

### Power-up order

You can apply VRAIL, VBAT and VCCD in any order. While any of them is absent or out of range, both switches of the
buck are open, the high-side switch cannot conduct from LX to VBAT, and the logic inputs read low. The buck runs only
when BUCK_EN, EN, the rail monitor (RAIL_OK) and the battery lockout all allow it, and that enable sits in the
battery domain, so it holds both switches open while its inputs are unpowered.

| Case | What Sante does | Characteristics that show it |
|---|---|---|
| VRAIL rises last, BUCK_EN already high | Both switches stay open until RAIL_OK rises, so the battery cannot drive VOUT or feed the rail. | Start-up time, VOUT peak during start-up |
| VRAIL ramps slowly through the RAIL_OK trip with its ripple | RAIL_OK has hysteresis, so the buck is enabled once and does not follow the ripple. | VRAIL monitor rising trip, VRAIL monitor hysteresis |
| VBAT connected last (0 V), or a deeply discharged cell | The high side's gate is held at the higher of VBAT and LX, so it stays off, and the battery lockout keeps the buck off. The linear stage carries the load from VRAIL, and the current into the cell stays near zero. | Current into VBAT and VRAIL current, flat and discharged battery |
| VCCD lost while EN and BUCK_EN are high | Every level shifter's output falls without VCCD, so EN, BUCK_EN and TEST read low and the macro turns off. | None in the table |
| EN, BUCK_EN, RAIL_OK or the lockout falls while the buck switches | The zero-current detector ends the last cycle before both switches open, so the low side's body diode does not conduct. | LX lowest level after BUCK_EN falls |

### Standby

Pull EN low to put Sante in standby. The linear stage, its bias, the bandgap and the comparators power down, the
buck ends its last cycle through the zero-current detector, and then gatedrv cuts its own bias and the battery
lockout's divider. Both switches stay open with the bias off, and the damping switch joins LX to VOUT. Every node
that would float is tied to a rail, so the draw does not depend on ENV or on what VOUT does. The standby currents
in the table were taken from a transient with EN falling from a running macro, every supply up, ENV at 2.5 V and
50 Ohm on VOUT. IREF's 10 uA returns to GND through its own pin and is not part of them, so switch it off too if
the host allows. Raising EN wakes the macro: the bias and the lockout start before the buck is enabled, and VOUT
reaches the envelope within the wake-up time in the table.

### Shorted output

A short of VOUT to GND, for example a damaged supply line to the amplifier, is survived. The linear stage's source
current folds back with VOUT, to between 10 and 40 mA at 0 V, while it allows at least 1.25 x VOUT/50 Ohm + 10 mA
at every level up to 3.5 V, so start-up into 50 Ohm and the envelope's crest are not limited. The buck idles while
VOUT is below about 0.8 V, under the envelope's range, so it adds no current to a short, and its peak current limit
of 0.3 to 0.6 A ends any cycle that would carry more. The limit hands the current to the low side, never to its body
diode. Once the short is removed, VOUT returns to the envelope within the recovery time in the table and the buck
switches again. The short bench holds the inductor at its DC resistance of 0.15 Ohm, the hard case for the limits.
Note that the figures are simulated for a few microseconds of short: the macro's dissipation during the short is
in the table, and the junction temperature that it causes depends on your package.

### Outside the operating conditions

Below the battery lockout the buck stays off and the linear stage supplies the whole load from VRAIL, so the rail
current rises to the load current plus the quiescent current and the efficiency falls. The output stage is designed
for 80 mA. Below the RAIL_OK trip the buck is held off as well. A load much heavier than 50 Ohm is held by the
source limit, so VOUT then falls below ENV. Below 1.6 V on VCCD the level shifters may
read a high input as low. ENV outside 1.5 to 3.5 V, VRAIL above 5.25 V, VBAT above 4.2 V and temperatures outside
-40 to 125 C are not simulated, so no figure here covers them. Run the trim only under the conditions of the Trim
procedure. With a load connected the search ends high, and the trim is not simulated at other temperatures or
rails.

## Curves

Each plot names, below its axes, the run that it comes from, which is the run named by the electrical
characteristics. `make datasheet` draws them from that run.

![Efficiency against VBAT at each corner and rail, 1 MHz sine envelope into 50 Ohm](datasheet/efficiency.png)

Efficiency against VBAT on the 1 MHz sine envelope from 1.5 to 3.5 V into 50 Ohm, one line for each corner and
VRAIL, with the specification's 55 % floor.

![Loop gain and phase at VOUT 2.5 V, 50 Ohm and no load, every corner](datasheet/loop_gain.png)

Loop gain and phase of the linear stage at VOUT 2.5 V with the buck disabled, into 50 Ohm (solid) and with the load
disconnected (dashed), at every corner.

![Rail ripple rejection against output level at each corner](datasheet/psrr.png)

Rejection of the 20 mV, 680 kHz ripple on VRAIL at VOUT, against the output level, one line for each corner.

![Trimmed quiescent current against temperature, every corner and sample](datasheet/iq_trimmed.png)

Quiescent current of the output stage after the trim at 27 C and VRAIL 5.0 V, against temperature at VRAIL 4.75
and 5.25 V, one line for each corner and mismatch sample, with the specification's limits of 0.75 and 1.25 mA.

![The model against the transistors on the 1 MHz sine at tt](datasheet/model_sine.png)

The real-number model against the transistors on the 1 MHz sine envelope at tt, over two envelope cycles after
three of settling, with the tracking error VOUT less ENV of each below.

![Layout of the linear amplifier](linamp_layout.png)

The drawn linear amplifier, as `make layout-png` draws it from the layout.

# Sante

Sante is an envelope-tracking supply modulator for the LTE power amplifier of an automotive telematics and eCall
unit, built as a hard macro on SKY130's 5 V devices. It runs from the backup Li-ion cell (3.0 to 4.2 V) and a
fixed 5.0 V rail, from -40 to 125 C. A class-AB linear amplifier on the 5 V rail sets the output and follows the
envelope, while a hysteretic buck on the battery supplies the average load current through an external inductor.
Because the linear stage never runs from the battery, battery droop moves neither its bias nor its headroom, and
envelope peaks above the battery come from the rail.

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

| Block | File | Supply | What it does |
|---|---|---|---|
| bandgap | `cells/bandgap.sp` | VRAIL | 1.24 V reference from a 1:8 PNP pair, power-down, start-up branch |
| bias | `cells/bias.sp` | VRAIL | mirrors from IREF, power-down, RAIL_OK when the divided rail passes VREF, about 4.34 V |
| linamp | `cells/linamp.sp` | VRAIL | folded-cascode OTA with a native input pair, Monticelli class-AB output, cascoded Miller compensation, series RC damping on VOUT, 5-bit Iq trim DAC, 1:100 replica current sense, Iq sense |
| hyscomp | `cells/hyscomp.sp` | VRAIL | compares the linear stage's current, through the replica and 1 kOhm, with +-10 mA, about 20 ns, power-down |
| gatedrv | `cells/gatedrv.sp` | VBAT | enable and battery lockout, zero-current and reverse-current detectors, peak current limit, idle while VOUT is low, dead time, tapered drivers, standby |
| pswitch | `cells/pswitch.sp` | VBAT | high-side PMOS with a switched n-well and a sense finger, low-side NMOS, damping switch from LX to VOUT |
| trimcomp | `cells/trimcomp.sp` | VRAIL, VCCD | Iq/10 against 10·IREF in tester mode |
| lvlshift | `cells/lvlshift.sp` | VCCD to VRAIL or VBAT | logic inputs into the 5 V domains |
| sante | `cells/sante.sp` | all | the top, with the pins below |
| trim_ctrl | `rtl/trim_ctrl.sv` | VCCD | binary search of the trim code in tester mode, TEST and TRIM_CMP through two-flop synchronisers |
| model | `model/sante.sv` | | real-number model of the whole modulator, its parameters from the block benches at each corner |

| Pin | Kind | Level |
|---|---|---|
| VRAIL | supply | 4.75 to 5.25 V, with 20 mV of ripple at 680 kHz |
| VBAT | supply | 3.0 to 4.2 V |
| VCCD | supply | 1.6 to 1.95 V |
| GND | ground | 0 V |
| ENV | analog input | 1.5 to 3.5 V |
| VOUT | power output | 1.5 to 3.5 V into 50 Ohm |
| VSENSE | analog input | Kelvin sense of VOUT at the load |
| LX | power | switch node to the inductor |
| IREF | analog input | 10 uA into the pin |
| EN, BUCK_EN, TEST | logic input | VCCD level |
| TRIM[4:0] | logic input | VCCD level, 16 at mid-scale |
| TRIM_CMP | logic output | VCCD level, high when Iq is above target |

## Results

The figures below come from `.ci/run` (`make test`, both configurations) in a fresh clone of commit e9f4db9 with an
empty HOME, at the corners tt, ss_cold, ss_hot and ff_cold of `signoff/sante.limits.toml`. Each figure is the worst
over the corners, conditions and mismatch samples of its row, and the margin is its distance to the nearer limit
(negative where the row is missed). Every bench that contains linamp (the whole-circuit benches, linamp_block,
linamp_loop, threshold, iq and the transistor half of agreement) simulates linamp as extracted from its layout, with
wiring capacitance and no wiring resistance; the benches of `signoff/sante.toml` take that extraction with its equal
parallel fingers merged (`make extract`). The other blocks are schematics with junction areas and estimated wire
loads. The rows marked model come from the real-number model `model/sante.sv`, whose parameters the model and
agreement benches take from linamp_block, hyscomp_block, drivers and idle at the same corner. The logic rows come
from trim_ctrl's RTL in Icarus and from its routed layout through the stock flow. The run took 50.0 minutes on 8
cores. linamp.toml ended SIGNOFF PASS. sante.toml ended SIGNOFF FAIL with two failures: lx_overshoot, which stands
in `signoff/pending`, and backfeed_low, which read -0.1001 mA at ff_cold with the battery at 2.0 V against -0.1 mA.
The peak limit's reference drew its current from the low battery while the lockout held the buck off. It is now
stopped in the lockout as in standby, and backfeed by `signoff sim` on the mended gatedrv reads -0.0766 mA at
ff_cold and -0.0660 mA at tt. `.ci/run` from a fresh clone of the mended design (1f0f34c, empty HOME) then
exited 0 after 42.0 minutes on 8 cores, with lx_overshoot its one failure, in `signoff/pending`, backfeed_low at
-0.0766 mA and every fault caught. The tables below are still those of the run on e9f4db9. `doc/datasheet.md` gives the
figures of the run on e9f4db9 as minimum, typical and maximum.

| Row | Limit | Worst | Margin | Where | Status |
|---|---|---|---|---|---|
| efficiency | at least 55 % | 64.31 % | +9.314 % | ss_hot vbat=3.0 vdd=5.25; 64.31 to 78.45 over 16 values | met |
| bandwidth | at least 15 MHz | 29.52 MHz | +14.52 MHz | ss_hot vout=2.5; 29.52 to 60.34 over 4 values | met |
| phase_margin | at least 50 deg | 87.84 deg | +37.84 deg | ss_hot vout=3.5; 87.84 to 93.64 over 12 values | met |
| psrr | at least 26 dB | 40.73 dB | +14.73 dB | ss_hot vout=3.5; 40.73 to 47.77 over 12 values | met |
| iq_trimmed | at least 0.75, at most 1.25 mA | 1.097 mA | +0.1525 mA | ff_cold sample 4; 0.9123 to 1.097 over 144 values | met |
| rail_current | at most 4 mA | 2.528 mA | +1.472 mA | tt | met |
| tracking_error (model) | at most 6 % | 2.334 % | +3.666 % | ss_hot; 0.9942 to 2.334 over 4 values | met |
| tracking_tt | at most 6 % | 0.6435 % | +5.356 % | tt vbat=3.6 | met |
| tracking | at most 6 % | 1.051 % | +4.949 % | ss_hot vbat=3.0 vdd=4.75; 0.489 to 1.051 over 16 values | met |
| startup | at most 10 us | 0 us | +10 us | tt; 0 to 0 over 4 values | met |
| model_agreement (model against extracted) | at most 3 pp | 2.223 pp | +0.7773 pp | ff_cold; 0.0233 to 2.223 over 4 values | met |
| logic_bench | at most 0 | 0 | +0 | tt | met |
| logic_reset | at most 0 | 0 | +0 | tt | met |
| logic_setup_slack | at least 0 ns | 196.4 ns | +196.4 ns | tt | met |
| logic_hold_slack | at least 0 ns | 0.117 ns | +0.117 ns | tt | met |
| logic_route_violations | at most 0 | 0 | +0 | tt | met |
| linamp_bandwidth (`signoff/linamp.toml`) | at least 15 MHz | 29.43 MHz | +14.43 MHz | ss_hot vout=2.5; 29.43 to 60.03 over 4 values | met |

The stretch row efficiency_3v6 (at least 70 % at tt and a 3.6 V battery) reads 79.94 %. The project's own rows, from
the same run:

| Row | Limit | Worst | Margin | Where | Status |
|---|---|---|---|---|---|
| startup_peak | at most 3 V | 2.529 V | +0.4707 V | ff_cold; 2.511 to 2.529 over 4 values | met |
| lx_overshoot | at most 0.6 V | 0.6611 V | -0.06115 V | ss_hot vbat=3.0; 0.5505 to 0.6612 over 4 values, 3 outside the limit | missed, in `signoff/pending` |
| resume_switching | at least 25 mA | 47.19 mA | +22.19 mA | ss_cold vbat=3.0; 47.19 to 47.57 over 4 values | met |
| shifter_high | at least 90 % | 100 % | +10 % | tt; 100 to 100 over 4 values | met |
| shifter_unpowered | at most 0.5 V | 5.203e-08 V | +0.5 V | ss_hot; 7.297e-09 to 5.202e-08 over 4 values | met |
| phase_margin_unloaded | at least 45 deg | 55.52 deg | +10.52 deg | ff_cold rload=1000000.0 vout=3.5; 55.52 to 66.8 over 12 values | met |
| gain_margin | at least 10 dB | 14.57 dB | +4.575 dB | ff_cold vout=2.5; 14.57 to 18.65 over 12 values | met |
| gain_margin_unloaded | at least 10 dB | 12.16 dB | +2.159 dB | ff_cold rload=1000000.0 vout=3.5; 12.16 to 14.13 over 12 values | met |
| peaking | at most 1 dB | 0.0001504 dB | +0.9998 dB | ff_cold vout=3.5; 0 to 0.0001504 over 12 values | met |
| peaking_unloaded | at most 1 dB | 0.6736 dB | +0.3264 dB | ff_cold rload=1000000.0 vout=3.5; 0.07639 to 0.6736 over 12 values | met |
| lx_overshoot_sine | at most 0.6 V | -0.01938 V | +0.6194 V | ss_hot vbat=3.0 | met |
| efficiency_mismatch | at least 55 % | 79.38 % | +24.38 % | tt vbat=3.6 sample 4; 79.38 to 80.09 over 4 values | met |
| tracking_mismatch | at most 6 % | 0.6542 % | +5.346 % | tt vbat=3.6 sample 1; 0.6286 to 0.6542 over 4 values | met |
| lout_slow | at most 0.12 uH | 0.09496 uH | +0.02504 uH | ss_hot | met |
| lout_fast | at most 0.08 uH | 0.03614 uH | +0.04386 uH | ff_cold | met |
| source_limit_short | at most 40 mA | 31.68 mA | +8.324 mA | ss_hot; 20.23 to 31.68 over 4 values | met |
| source_limit_margin | at least 0 mA | 10.23 mA | +10.23 mA | ss_cold; 10.23 to 21.68 over 4 values | met |
| slew | at least 30 V/us | 40.06 V/us | +10.06 V/us | ss_hot; 40.06 to 59.55 over 8 values | met |
| shifter_lost | at most 0.5 V | 5.202e-08 V | +0.5 V | ss_hot; 7.297e-09 to 5.202e-08 over 4 values | met |
| backfeed_flat | at least -0.1, at most 0.1 mA | 9.72e-05 mA | +0.0999 mA | ss_hot vbat=0 venv=2.5; 2.809e-07 to 9.72e-05 over 4 values | met |
| backfeed_low | at least -0.1, at most 0.1 mA | -0.1001 mA | -8.67e-05 mA | ff_cold vbat=2.0 venv=3.5; -0.1001 to -0.07424 over 4 values, 1 outside the limit | missed in this run, mended after it (see above) |
| backfeed_flat_rail | at most 83 mA | 51.71 mA | +31.29 mA | ss_hot vbat=0 venv=2.5; 51.63 to 51.71 over 4 values | met |
| backfeed_low_rail | at most 83 mA | 71.76 mA | +11.24 mA | ss_hot vbat=2.0 venv=3.5; 71.69 to 71.76 over 4 values | met |
| rail_ok_edges | at least 1, at most 1 edges | 1 edges | +0 edges | tt; 1 to 1 over 4 values | met |
| rail_ok_hysteresis | at least 100, at most 200 mV | 133 mV | +33.04 mV | ff_cold; 133 to 148.4 over 4 values | met |
| rail_ok_rise | at least 4.15, at most 4.45 V | 4.35 V | +0.1002 V | ss_hot; 4.32 to 4.35 over 4 values | met |
| rail_ok_rise_mismatch | at least 4.15, at most 4.45 V | 4.354 V | +0.09644 V | tt sample 3; 4.291 to 4.354 over 32 values | met |
| vref | at least 1.2152, at most 1.2648 V | 1.236 V | +0.02072 V | ff_cold; 1.236 to 1.243 over 4 values | met |
| vref_mismatch | at least 1.2152, at most 1.2648 V | 1.229 V | +0.01386 V | ff_cold sample 8; 1.229 to 1.247 over 32 values | met |
| vref_startup | at least 1.2152, at most 1.2648 V | 1.236 V | +0.02046 V | ff_cold; 1.236 to 1.243 over 4 values | met |
| buck_off_lx | at least -0.3 V | -0.1374 V | +0.1626 V | ff_cold; -0.1374 to -0.01945 over 4 values | met |
| buck_off_current | at least 10 mA | 26.89 mA | +16.89 mA | ss_hot; 26.89 to 41.33 over 4 values | met |
| dead_time | at least 1, at most 5 ns | 4.262 ns | +0.7377 ns | ss_hot; 1.835 to 4.262 over 8 values | met |
| dead_time_samples | at least 1, at most 5 ns | 4.277 ns | +0.7233 ns | ss_hot sample 5; 3.62 to 4.277 over 16 values | met |
| reverse_current_trip | at least 0 mV | 2.215 mV | +2.215 mV | tt sample 7; 2.215 to 10.98 over 8 values | met |
| reverse_current_trip_corners | at least 0 mV | 6.198 mV | +6.198 mV | ss_cold; 6.198 to 9.037 over 4 values | met |
| zero_current_left | at least -15, at most 0 mA | -13.32 mA | +1.677 mA | tt sample 6; -13.32 to -7.545 over 8 values | met |
| zero_current_left_corners | at least -15, at most 0 mA | -9.242 mA | +5.758 mA | tt; -9.242 to -7.557 over 4 values | met |
| zero_current_left_gentle | at least -15, at most 0 mA | -4.083 mA | +4.083 mA | ff_cold; -5.107 to -4.083 over 4 values | met |
| lockout_release | at most 3 V | 2.783 V | +0.2169 V | ss_cold; 2.164 to 2.783 over 8 values | met |
| lockout_hysteresis | at least 100 mV | 158.3 mV | +58.26 mV | ss_hot; 158.3 to 176.4 over 4 values | met |
| hyscomp_rise | at least 5, at most 15 mA | 11.54 mA | +3.461 mA | tt vout=1.5 sample 7; 9.445 to 11.54 over 24 values | met |
| hyscomp_rise_corners | at least 5, at most 15 mA | 10.78 mA | +4.22 mA | ff_cold vout=1.5; 10.35 to 10.78 over 12 values | met |
| hyscomp_fall | at least -15, at most -5 mA | -12.33 mA | +2.666 mA | tt vout=3.5 sample 6; -12.33 to -9.593 over 24 values | met |
| hyscomp_fall_corners | at least -15, at most -5 mA | -11.05 mA | +3.952 mA | ff_cold vout=3.5; -11.05 to -10.58 over 12 values | met |
| output_threshold_rise | at least 5, at most 15 mA | 11.18 mA | +3.82 mA | tt vout=1.5 sample 2; 9.824 to 11.18 over 24 values | met |
| output_threshold_rise_corners | at least 5, at most 15 mA | 10.51 mA | +4.488 mA | ff_cold vout=1.5; 10.18 to 10.51 over 12 values | met |
| output_threshold_fall | at least -15, at most -5 mA | -8.942 mA | +3.942 mA | tt vout=1.5 sample 2; -10.61 to -8.942 over 24 values | met |
| output_threshold_fall_corners | at least -15, at most -5 mA | -9.672 mA | +4.672 mA | ss_cold vout=1.5; -10.21 to -9.672 over 12 values | met |
| trim_threshold | at least 100.5, at most 102.5 uA | 101.7 uA | +0.802 uA | ff_cold temp=27 vdd=5.0; 101.6 to 101.7 over 4 values | met |
| trim_decision | at most 200 ns | 48.86 ns | +151.1 ns | ss_cold temp=27 vdd=5.0; 35.34 to 48.86 over 4 values | met |
| efficiency_model (model) | at least 55 % | 69.07 % | +14.07 % | ss_hot; 69.07 to 79.6 over 4 values | met |
| short_inductor_peak | at most 0.7 A | 0.06522 A | +0.6348 A | ff_cold; 0.05258 to 0.06522 over 2 values | met |
| short_rail_peak | at most 300 mA | 221.9 mA | +78.12 mA | ff_cold; 182.6 to 221.9 over 2 values | met |
| short_lx_low | at least -0.3 V | -0.03762 V | +0.2624 V | ss_hot; -0.03762 to -0.0216 over 2 values | met |
| short_dissipation | at most 0.3 W | 0.1595 W | +0.1405 W | ss_hot; 0.1467 to 0.1595 over 2 values | met |
| short_release_peak | at most 4 V | 2.689 V | +1.311 V | ff_cold; 2.563 to 2.689 over 2 values | met |
| short_recovery | at most 10 us | 0.146 us | +9.854 us | ff_cold; 0.1379 to 0.146 over 2 values | met |
| short_resume_switching | at least 25 mA | 47.63 mA | +22.63 mA | ss_hot; 47.63 to 49.17 over 2 values | met |
| standby_battery | at most 1 uA | 0.04552 uA | +0.9545 uA | ss_hot; 0.008992 to 0.04552 over 4 values | met |
| standby_rail | at most 5 uA | 0.6084 uA | +4.392 uA | ff_cold; 0.2292 to 0.6084 over 4 values | met |
| standby_vccd | at most 1 uA | 0.0008186 uA | +0.9992 uA | ss_hot; -0.0003564 to 0.0008186 over 4 values | met |
| wake_settle | at most 10 us | 1.09 us | +8.91 us | ss_hot; 0.9706 to 1.09 over 4 values | met |
| wake_peak | at most 3 V | 2.624 V | +0.3759 V | ss_cold; 2.516 to 2.624 over 4 values | met |
| peak_limit | at least 0.3, at most 0.6 A | 0.3387 A | +0.03874 A | ss_hot; 0.3387 to 0.5274 over 8 values | met |
| peak_limit_samples | at least 0.3, at most 0.6 A | 0.3137 A | +0.01374 A | ss_hot sample 2; 0.3137 to 0.5433 over 32 values | met |
| peak_limit_blanking | at most 30 ns | 17.68 ns | +12.32 ns | ss_hot; 11.58 to 17.68 over 4 values | met |
| peak_limit_handover | at least -0.3 V | -0.2463 V | +0.05369 V | ss_hot; -0.2463 to -0.1804 over 8 values | met |
| buck_idle_short | at most 10 mA | 0.00411 mA | +9.996 mA | ss_hot; 0.002384 to 0.00411 over 4 values | met |
| buck_idle_release | at least 0.5, at most 1.2 V | 0.9654 V | +0.2346 V | ss_cold; 0.7582 to 0.9654 over 6 values | met |
| sine_no_buck_limit | at most 0 events | 0 events | +0 events | tt vbat=3.0 vdd=4.75; 0 to 0 over 16 values | met |
| sine_no_source_limit | at least 0 mA | 13.66 mA | +13.66 mA | ss_cold vbat=3.0 vdd=5.25; 13.66 to 33.82 over 16 values | met |
| linamp_gain_margin (`signoff/linamp.toml`) | at least 10 dB | 14.62 dB | +4.615 dB | ff_cold vout=2.5; 14.62 to 16.85 over 4 values | met |
| linamp_peaking (`signoff/linamp.toml`) | at most 1 dB | 0 dB | +1 dB | tt vout=2.5; 0 to 0 over 4 values | met |

A start-up figure of 0 us means that the output was already inside the band when the rail reached 95 %. The four
planted faults were each caught in the same run (the faults check passed 3 of 3 in `signoff/sante.toml` and 1 of 1
in `signoff/linamp.toml`). `doc/crossed_corners.md` gives the block benches at the crossed corners, which CI does not
run. It was not regenerated after the bandgap, the limits and standby: `make crossed` was started and stopped
unfinished for lack of time, and rail_monitor alone ran at every crossed corner by `signoff sim` (design notes,
Bandgap and RAIL_OK on its VREF).

## Getting started

You need ngspice 45, Icarus Verilog, Yosys, Magic, OpenROAD with the stock ORFS flow under `$FLOW_HOME`, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, NumPy and matplotlib, and `signoff`, the project's sign-off
command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

```
make sim     # the whole circuit at tt: every bench of a transistor row, printing its figures
make test    # what CI runs: build, layout, measure tests, then signoff run on each configuration in signoff/
make layout  # draw linamp in Magic into build/layout/ (make layout-png redraws doc/linamp_layout.png)
make extract # extract linamp from its layout and merge its equal parallel fingers, into build/merged/
make crossed # every block bench at the crossed corners, outside CI, into doc/crossed_corners.md
make flow    # trim_ctrl through the stock ORFS flow on sky130hd, into build/flow/trim_ctrl/
make datasheet RUN="..."  # the datasheet's table and curves from a full run's build/signoff/sante/spec
```

`signoff/sante.toml` judges the whole macro, with linamp extracted from its layout and the other blocks as
schematics. It simulates linamp's extraction with each group of equal parallel fingers merged into one device
with a multiplier (`make extract`, `scripts/merge_parallel.py`), which runs about 2.5 times faster than the
extraction written finger by finger (design notes, Benches and measures); signoff matches that netlist with the
schematic before it simulates it. `signoff/linamp.toml` judges the drawn linamp alone: DRC, LVS, extraction,
its bandwidth row and its gain-margin and peaking rows, on its extraction as written.

`.ci/run` installs what the project takes from the package registries, checks the tools and runs `make test`.
While designing, run one bench at one corner, for example
`signoff sim signoff/sante.toml sine --corner tt --at vbat=3.6 --at vdd=5.0`.

## Benches

Every bench is a plain ngspice deck in `benches/`. The whole-circuit benches include the top `cells/sante.sp` and
the test rig `benches/rig.sp` (supplies, battery wiring with its decoupling, IREF, logic inputs through 1 kOhm, the
inductor of Q 30), hold TRIM at the mid-scale code 16, untrimmed, and enable the buck 20 ns after the operating
point, so that the inductor starts with no current. The block benches place their blocks by name, each loaded with
its next stage. The measures they share are in `benches/measure/` and are tested against known answers in
`tests/test_measures.py`. Every deck ends with `benches/end.inc`.

| Bench | Circuit | Conditions | Prints |
|---|---|---|---|
| sine | whole | 1 MHz sine 1.5 to 3.5 V into 50 Ohm, two whole cycles after three of settling | eff_pct, err_pct, ripple_mv, fsw_mhz, lx_over_vbat_v, source_headroom_ma, buck_limit_events |
| loop | whole | buck disabled, inductor and LX in place, loop broken at VSENSE, 100 points a decade from 100 kHz to 1 GHz, crossings interpolated | bw_mhz, ugf_mhz, pm_deg, gm_db, peak_db |
| ripple | whole | envelope held, one run with the rail ripple and one without, Hann-windowed DFT of the difference at 680 kHz over four periods | psrr_db |
| idle | whole | load off, envelope at 2.5 V, buck enabled | irail_ma, edges |
| startup | whole | rail ramping from 0 in 2 us, buck enabled from the start | settle_us, vout_peak_v, vref_v |
| resume | whole | battery 3.0 V, envelope 2.5 V, 3.5 V from 1 to 3 us, then 2.5 V | il_high_ma, il_low_ma, lx_over_vbat_v, edges |
| backfeed | whole | battery at 0 V with the envelope at 2.5 V, or at 2.0 V with 3.5 V, everything else powered | ibat_charge_ma, irail_ma |
| buck_off | whole | BUCK_EN falling 100 ns into the low side's interval after the envelope steps down | lx_min_v, il_off_ma, gn_off_v |
| short | whole | envelope 2.5 V into 50 Ohm, VOUT shorted to ground through 0.1 Ohm from 1 us, released as MPH opens after 1 us of short or after 2 us, inductor at its DC resistance of 0.15 Ohm, at ss_hot and ff_cold | il_peak_a, irail_peak_ma, lx_min_v, pmacro_w, vout_release_peak_v, settle_us, il_after_ma |
| standby | whole | EN falling at 0.3 us from a running macro, every supply up, envelope 2.5 V into 50 Ohm, currents over one ripple period from 2 us | ibat_ua, irail_ua, iccd_ua |
| wake | whole | EN rising at 0.2 us with every supply up and BUCK_EN high, envelope 2.5 V into 50 Ohm | settle_us, vout_peak_v |
| iq | linamp, bias, trimcomp, trim_ctrl in Icarus | RST_N held high, TEST raised at 2 us, trim at 27 C and 5.0 V, then six points | iq_ma, code |
| model | linamp_block, hyscomp_block, drivers and idle at the corner, then `model/sante.sv` in Icarus | the Gaussian envelope (100 us, seed 1) and the 1 MHz sine into 50 Ohm at the corner's battery and rail | track_err_pct, eff_model_pct, err_model_pct, fsw_model_mhz |
| agreement | as model, then the sine deck on transistors at the same corner | the 1 MHz sine at the corner's battery and rail | eff_model_pct, eff_spice_pct, eff_delta_pp |
| trim_flow | trim_ctrl through the stock ORFS flow on sky130hd (no corners) | 2 MHz clock, routed, timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate | setup_slack_ns, hold_slack_ns, route_violations |
| trim_logic | trim_ctrl in Icarus with a real-number model of Iq and trimcomp (`signoff/sante.toml`, no corners) | a search to every code and beyond both ends, RST_N and TEST dropped during searches, then a reset test | failures, unknown_after_reset |
| linamp_block | linamp with bias, hyscomp and trimcomp | follower at Iq with no load, the closed loop into 50 Ohm returned to 2.5 V, a 1.5 to 3.5 V step into 50 Ohm, the output driven to each rail against 80 mA sourced and 60 mA sunk | lout_uh, bw_mhz, slew_vus, offset_mv, iq_ma, vout_high_v, vout_low_v |
| linamp_loop | linamp with bias (`signoff/linamp.toml`) | follower at 2.5 V into 50 Ohm | bw_mhz, pm_deg, gm_db, peak_db |
| drivers | gatedrv and pswitch, LX driven through a source | switching, zero-current stops at 0.15 and 0.375 A/us, reverse-current trip | dead_ns, drv_on_ns, drv_off_ns, esw_nj, ibat_standing_ua, zcd_trip_mv, zcd_left_ma, zcd_trip_steep_mv, zcd_left_steep_ma, rcd_trip_mv, ron_high, ron_low, damp_kohm |
| peak_limit | gatedrv and pswitch, inductor at 0.15 Ohm | comparator held high with VOUT at 1.5 V through two limit stops, then VOUT at 0.05 V, then swept up from 0 V | ilim_a, blank_ns, lx_held_min_v, ilim_short_ma, idle_release_v |
| lockout | gatedrv and pswitch, driver idle | battery swept down to 1.6 V and up to 3.2 V | uvlo_fall_v, uvlo_rise_v, uvlo_hys_mv |
| hyscomp_block | hyscomp with bias | current triangle and step into the sense input at VOUT 1.5, 2.5 and 3.5 V, 10 uA for each mA of output | ih_rise_ma, ih_fall_ma, delay_ns |
| threshold | linamp with bias, hyscomp on ISENSE and trimcomp | follower at 1.5, 2.5 and 3.5 V, its output current swept through each threshold at 1 mA/us | ih_rise_ma, ih_fall_ma |
| trimcomp_block | trimcomp with bias | ITRIM ramped through the target, then stepped | trip_ua, decide_ns |
| rail_monitor | bandgap and bias | VRAIL ramped slowly through the trip with its ripple | rail_ok_rise_v, rail_ok_fall_v, ramp_edges, vref_v, ib_lin_ua, ib_hys_ua, ib_trim_ua, irail_ua |
| lvlshift | level shifter | VCCD rising after its 5 V domain, then VCCD and the input removed while high | out_high_pct, out_unpowered_v, out_lost_v |

ripple_mv is the peak-to-peak of the tracking error over the window. settle_us has no value unless the output
stays within 50 mV for the last 1 us of the run.

The full run on e9f4db9 (the run of the results above) took 50.0 minutes on the 8 cores of its machine. Of that,
the checks of the drawn linamp's own configuration (DRC, LVS, extraction, its fault and linamp_loop) report about
4.6 minutes between them, the specification rows of `signoff/sante.toml` 41.8 minutes and its three faults 5.6
minutes. CI misses both its 30-minute aim and the 45 minutes that the plan's Simulation paragraph allows, and this
stands in `signoff/pending`. `make crossed` ran beside it at the lowest priority on two workers and was stopped
unfinished. The table below gives the elapsed time of each ngspice run at each corner, from the run's own `rusage`
report in the ngspice logs of that run (`scripts/cpu_times.py build/signoff/sante/spec tt ss_cold ss_hot ff_cold
--without trim_logic --without trim_flow`), with the loading of the models included. For the model and agreement
benches it adds up the ngspice runs of the decks that they run; their Icarus runs are not counted, nor is
trim_flow's run of the stock flow (about 2.5 minutes on two threads). Each ngspice run has one thread, so this is
about its CPU time where no more runs than cores share the machine. CPU time differs by up to seven times between
machines.

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| agreement | 281 s, 1 run | 269 s, 1 run | 245 s, 1 run | 333 s, 1 run |
| backfeed | 94 s, 2 runs | 98 s, 2 runs | 92 s, 2 runs | 105 s, 2 runs |
| buck_off | 132 s, 1 run | 107 s, 1 run | 100 s, 1 run | 150 s, 1 run |
| drivers | 404 s, 9 runs | 49 s, 1 run | 386 s, 9 runs | 55 s, 1 run |
| hyscomp_block | 111 s, 27 runs | 11 s, 3 runs | 12 s, 3 runs | 13 s, 3 runs |
| idle | 72 s, 1 run |  |  |  |
| iq | 109 s, 6 runs | 123 s, 6 runs | 131 s, 6 runs | 155 s, 6 runs |
| linamp_block | 28 s, 1 run | 28 s, 1 run | 24 s, 1 run | 30 s, 1 run |
| lockout | 12 s, 1 run | 13 s, 1 run | 14 s, 1 run | 16 s, 1 run |
| loop | 143 s, 6 runs | 119 s, 6 runs | 125 s, 6 runs | 150 s, 6 runs |
| lvlshift | 3 s, 1 run | 3 s, 1 run | 3 s, 1 run | 3 s, 1 run |
| model | 160 s, 1 run | 157 s, 1 run | 127 s, 1 run | 161 s, 1 run |
| peak_limit | 60 s, 1 run | 54 s, 1 run | 506 s, 9 runs | 534 s, 9 runs |
| rail_monitor | 127 s, 9 runs | 127 s, 9 runs | 129 s, 9 runs | 127 s, 9 runs |
| resume | 124 s, 1 run | 131 s, 1 run | 111 s, 1 run | 143 s, 1 run |
| ripple | 1406 s, 3 runs | 1285 s, 3 runs | 1127 s, 3 runs | 2008 s, 3 runs |
| short |  |  | 174 s, 1 run | 255 s, 1 run |
| sine | 1127 s, 9 runs | 501 s, 4 runs | 650 s, 5 runs | 600 s, 4 runs |
| standby | 64 s, 1 run | 69 s, 1 run | 69 s, 1 run | 384 s, 1 run |
| startup | 392 s, 1 run | 300 s, 1 run | 286 s, 1 run | 478 s, 1 run |
| threshold | 267 s, 27 runs | 37 s, 3 runs | 30 s, 3 runs | 30 s, 3 runs |
| trimcomp_block | 9 s, 1 run | 9 s, 1 run | 10 s, 1 run | 9 s, 1 run |
| wake | 119 s, 1 run | 97 s, 1 run | 83 s, 1 run | 152 s, 1 run |

Total: 319.2 minutes of ngspice run time in 285 ngspice runs.
Not counted, since they run no ngspice: trim_flow, trim_logic.

The whole CI's ngspice time, on the same 8-core machine, against the run of aee3a40 (44.4 minutes), whose circuits
and benches are those that this work started from:

| Part | aee3a40 | 7a59a47 | 193b25c | e9f4db9 |
|---|---|---|---|---|
| Specification rows of `signoff/sante.toml` | 269.1 min, 175 runs | 222.7 min, 219 runs | 237.7 min, 255 runs | 319.2 min, 285 runs |
| Fault bias_mirror_digit (efficiency_model) | 9.8 min | 7.8 min | 6.4 min | 9.1 min |
| Fault rcd_widths_swapped (reverse_current_trip) | 9.8 min | 6.3 min | 4.7 min | 6.3 min |
| linamp_loop of `signoff/linamp.toml` | 1.6 min | 1.2 min | 1.4 min | 1.1 min |
| Whole CI | 290.2 min | 238.0 min | 250.2 min | 335.7 min |

The whole CI now takes 116 % of the starting run's ngspice time, against the two thirds that the plan's Simulation
paragraph asks for. The new benches add 43.7 minutes: peak_limit 19.2 (its eight mismatch samples at ss_hot and
ff_cold take 17 of them), standby 9.8, wake 7.5 and short 7.2. The rest comes from the larger circuit that every
whole-circuit bench now carries (the bandgap, the rail divider's 28 units, the limits and standby of gatedrv, and
linamp's source limit): sine, startup, agreement and ripple each take about 20 % more than on 193b25c, ripple 97
minutes against 79. standby took 384 s at ff_cold against 64 to 69 s elsewhere, because its operating point
converged only by ngspice's transient fallback there, which signoff notes. These costs were not taken at one corner
before the benches landed in this run, except short (about 2 minutes at tt) and wake (about 2 minutes at tt) by
`signoff sim` on the design before the limits. The faults' times are the `rusage` lines of their run folders.

The whole-circuit transients took about 20 to 35 s per simulated us in the run on 193b25c (sine at tt with KLU, 997 s for
nine runs of 5 us; ripple at ff_cold with the default solver, 1590 s for three runs of two 7.9 us transients each;
startup at ff_cold, 376 s for its 13 us), against the 10 CPU s of the design review's R8, and the whole run took
250 minutes of ngspice time against R8's 100. Device evaluation takes most of it: the
whole circuit had 530 transistor instances after the merge (199 of them in linamp), each a BSIM4 instance evaluated
at every iteration (design notes, Benches and measures).

## Trim procedure

Trim the output stage's quiescent current at 27 C with VRAIL at 5.0 V, under these conditions only: load
disconnected, BUCK_EN low, ENV at 2.5 V. A connected load makes MNO carry less than Iq, and the search then ends
high.

1. With the clock running and RST_N high, raise TEST. trim_ctrl waits at least six clocks before it first samples
   TRIM_CMP, because trimcomp needs about 2 us to start.
2. Wait for DONE. The search takes four clocks per bit, so each trial code stands for two clocks before TRIM_CMP
   is sampled, and two more clocks pass through the synchroniser. With a 2 MHz clock DONE rises 12.0 to 12.5 us
   after TEST.
3. Read TRIM[4:0], lower TEST, and apply the code on TRIM_PIN[4:0] from then on.

trim_ctrl takes TEST and TRIM_CMP through two flops each, so either may change at any time. The clock edges below
count from the first rising edge after TEST rises, or after RST_N rises where that comes later. TRIM follows
TRIM_PIN as soon as TEST falls, and the logic is back in its reset state on the third rising edge after that.

| Event | Rising clock edge | At 2 MHz, after TEST |
|---|---|---|
| TRIM_CMP first sampled, for the MSB | 7th | 3.0 to 3.5 us |
| MSB decided | 9th | 4.0 to 4.5 us |
| each later bit decided | every 4th | 2 us apart |
| LSB decided, DONE high | 25th | 12.0 to 12.5 us |

trimcomp trips 1.5 uA above the target of 100 uA of Iq/10, so a plain search that keeps each bit while TRIM_CMP
is low ends on the last code below that trip, which is the code nearest the target or the one next to it.

## Documents

- `doc/datasheet.md`: the user guide, with its characteristics table and curves under `doc/datasheet/`, generated by
  `scripts/datasheet.py` from a full run.
- `doc/design_review.rst`: the findings of the design review and the bench or test that covers each.
- `doc/design_notes.md`: design failures met, with cause and fix, attempts at missed limits, and the layout.
- `doc/crossed_corners.md`: the block benches at the crossed corners, generated by `make crossed`.
- `signoff/pending`: every row, block and fault not met or not built yet, with its reason.

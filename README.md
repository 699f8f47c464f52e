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
                                     +----------+
```

| Block | File | Supply | What it does |
|---|---|---|---|
| bias | `cells/bias.sp` | VRAIL | mirrors from IREF, power-down, RAIL_OK above about 4.3 V |
| linamp | `cells/linamp.sp` | VRAIL | folded-cascode OTA with a native input pair, Monticelli class-AB output, cascoded Miller compensation, 5-bit Iq trim DAC, replica current sense, Iq sense |
| hyscomp | `cells/hyscomp.sp` | VRAIL | compares the linear stage's current with +-10 mA, about 20 ns |
| gatedrv | `cells/gatedrv.sp` | VBAT | enable and battery lockout, zero-current and reverse-current detectors, dead time, tapered drivers |
| pswitch | `cells/pswitch.sp` | VBAT | high-side PMOS with a switched n-well, low-side NMOS, damping switch from LX to VOUT |
| trimcomp | `cells/trimcomp.sp` | VRAIL, VCCD | Iq/10 against 10·IREF in tester mode |
| lvlshift | `cells/lvlshift.sp` | VCCD to VRAIL or VBAT | logic inputs into the 5 V domains |
| sante | `cells/sante.sp` | all | the top, with the pins below |
| trim_ctrl | `rtl/trim_ctrl.sv` | VCCD | binary search of the trim code in tester mode |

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

The figures below come from `.ci/run` (`make test`, both configurations) in a fresh clone of commit c9ee846, at
the corners tt, ss_cold, ss_hot and ff_cold of `signoff/sante.limits.toml`. Each figure is the worst over the
corners, conditions and mismatch samples of its row, and the margin is its distance to the nearer limit (negative
where the row is missed). Every bench that contains linamp (the whole-circuit benches, linamp_block, linamp_loop
and iq) simulates linamp as extracted from its layout, with wiring capacitance and no wiring resistance. The other
blocks are schematics with junction areas and estimated wire loads. No figure comes from the model yet.

Note that commit c9ee846 read the buck's detectors through a replica readout, which failed buck_off_lx at ff_cold.
It was withdrawn, then brought back with a longer zero-current blanking (design notes, Crossed corners, sixth
attempt), and no full run has covered that design yet. On it, `signoff sim` of buck_off on the extracted linamp
reads -0.012 to -0.018 V at the four corners, and the drivers bench reads the detector rows given in the design
notes under Crossed corners.

| Row | Limit | Worst | Margin | Where | Status |
|---|---|---|---|---|---|
| efficiency | at least 55 % | 63.57 % | +8.57 % | ss_hot vbat=3.0 vdd=5.25; 63.57 to 79.28 over 16 values | met |
| bandwidth | at least 15 MHz | 37.12 MHz | +22.1 MHz | ss_hot vout=2.5; 37.12 to 78.52 over 4 values | met |
| phase_margin | at least 50 deg | 90.46 deg | +40.5 deg | ss_hot vout=3.5; 90.46 to 97.5 over 12 values | met |
| psrr | at least 26 dB | 42.79 dB | +16.8 dB | ss_hot vout=3.5; 42.79 to 52.36 over 12 values | met |
| iq_trimmed | at least 0.75, at most 1.25 mA | 1.131 mA | +0.119 mA | ff_cold sample 4; 0.8798 to 1.131 over 144 values | met |
| rail_current | at most 4 mA | 2.494 mA | +1.51 mA | tt | met |
| tracking_error | | none | | | not built, in `signoff/pending` |
| tracking_tt | at most 6 % | 0.5462 % | +5.45 % | tt vbat=3.6 | met |
| tracking | at most 6 % | 0.8588 % | +5.14 % | ss_hot vbat=3.0 vdd=4.75; 0.3867 to 0.8588 over 16 values | met |
| startup | at most 10 us | 0 us | +10 us | tt; 0 to 0 over 4 values | met |
| model_agreement | | none | | | not built, in `signoff/pending` |
| logic_bench | | none | | | not built, in `signoff/pending` |
| logic_reset | | none | | | not built, in `signoff/pending` |
| logic_setup_slack | | none | | | not built, in `signoff/pending` |
| logic_hold_slack | | none | | | not built, in `signoff/pending` |
| logic_route_violations | | none | | | not built, in `signoff/pending` |
| linamp_bandwidth (`signoff/linamp.toml`) | at least 15 MHz | 37.02 MHz | +22 MHz | ss_hot vout=2.5; 37.02 to 77.84 over 4 values | met |

The project's own rows, from the same run:

| Row | Limit | Worst | Margin | Where | Status |
|---|---|---|---|---|---|
| startup_peak | at most 3 V | 2.555 V | +0.445 V | ff_cold; 2.522 to 2.554 over 4 values | met |
| lx_overshoot | at most 0.6 V | 0.681 V | -0.081 V | ss_hot vbat=3.0; 0.5686 to 0.681 over 4 values | missed, in `signoff/pending` |
| resume_switching | at least 25 mA | 47.82 mA | +22.8 mA | ff_cold vbat=3.0; 47.82 to 48.94 over 4 values | met |
| shifter_high | at least 90 % | 100 % | +10 % | tt; 100 to 100 over 4 values | met |
| shifter_unpowered | at most 0.5 V | 5.203e-08 V | +0.5 V | ss_hot; 7.297e-09 to 5.202e-08 over 4 values | met |
| phase_margin_unloaded | at least 45 deg | 62.68 deg | +17.7 deg | ff_cold rload=1000000.0 vout=3.5; 62.68 to 75.58 over 12 values | met |
| lx_overshoot_sine | at most 0.6 V | -0.0161 V | +0.616 V | ss_hot vbat=3.0 | met |
| efficiency_mismatch | at least 55 % | 76.43 % | +21.4 % | tt vbat=3.6 sample 2; 76.43 to 78.67 over 4 values | met |
| tracking_mismatch | at most 6 % | 0.5516 % | +5.45 % | tt vbat=3.6 sample 4; 0.5265 to 0.5516 over 4 values | met |
| lout_slow | at most 0.12 uH | 0.0915 uH | +0.0285 uH | ss_hot | met |
| lout_fast | at most 0.08 uH | 0.03553 uH | +0.0445 uH | ff_cold | met |
| slew | at least 30 V/us | 55.95 V/us | +25.9 V/us | ss_hot; 55.95 to 80.92 over 8 values | met |
| shifter_lost | at most 0.5 V | 5.202e-08 V | +0.5 V | ss_hot; 7.297e-09 to 5.202e-08 over 4 values | met |
| backfeed_flat | at least -0.1, at most 0.1 mA | 7.891e-05 mA | +0.0999 mA | ss_hot vbat=0 venv=2.5; 2.914e-07 to 7.891e-05 over 4 values | met |
| backfeed_low | at least -0.1, at most 0.1 mA | -0.05622 mA | +0.0438 mA | ff_cold vbat=2.0 venv=3.5; -0.05622 to -0.04108 over 4 values | met |
| backfeed_flat_rail | at most 83 mA | 51.7 mA | +31.3 mA | ss_hot vbat=0 venv=2.5; 51.63 to 51.7 over 4 values | met |
| backfeed_low_rail | at most 83 mA | 71.73 mA | +11.3 mA | ss_hot vbat=2.0 venv=3.5; 71.66 to 71.73 over 4 values | met |
| rail_ok_edges | at least 1, at most 1 edges | 1 edges | +0 edges | tt; 1 to 1 over 4 values | met |
| rail_ok_hysteresis | at least 100, at most 200 mV | 129.3 mV | +29.3 mV | ss_hot; 129.3 to 144.2 over 4 values | met |
| buck_off_lx | at least -0.3 V | -0.6934 V | -0.393 V | ff_cold; -0.6934 to -0.008638 over 4 values | failed before the sixth detector attempt; -0.018 V at ff_cold on the design now (`signoff sim`) |
| dead_time | at least 1, at most 5 ns | 4.9 ns | +0.1 ns | ss_hot; 2.066 to 4.9 over 8 values | met |
| reverse_current_trip | at least 0 mV | 4.943 mV | +4.94 mV | tt sample 1; 4.943 to 10.31 over 8 values | met |
| reverse_current_trip_corners | at least 0 mV | 6.17 mV | +6.17 mV | ss_cold; 6.17 to 8.975 over 4 values | met |
| zero_current_left | at least -15, at most 0 mA | -11.87 mA | +3.13 mA | tt sample 6; -11.87 to -8.402 over 8 values | met |
| zero_current_left_corners | at least -15, at most 0 mA | -10.12 mA | +4.88 mA | ss_cold; -10.12 to -8.745 over 4 values | met |
| hyscomp_rise | at least 5, at most 15 mA | 11.01 mA | +3.99 mA | tt vout=1.5 sample 8; 9.7 to 11.01 over 24 values | met |
| hyscomp_rise_corners | at least 5, at most 15 mA | 10.77 mA | +4.23 mA | ss_cold vout=1.5; 10.4 to 10.77 over 12 values | met |
| hyscomp_fall | at least -15, at most -5 mA | -11.51 mA | +3.49 mA | tt vout=3.5 sample 2; -11.51 to -10.07 over 24 values | met |
| hyscomp_fall_corners | at least -15, at most -5 mA | -11 mA | +4 mA | ff_cold vout=3.5; -11 to -10.6 over 12 values | met |
| trim_threshold | at least 100.5, at most 102.5 uA | 101.7 uA | +0.803 uA | ff_cold temp=27 vdd=5.0; 101.6 to 101.7 over 4 values | met |
| trim_decision | at most 200 ns | 48.86 ns | +151 ns | ss_cold temp=27 vdd=5.0; 35.33 to 48.86 over 4 values | met |

A start-up figure of 0 us means that the output was already inside the band when the rail reached 95 %.
`doc/crossed_corners.md` gives the block benches at the crossed corners, which CI does not run.

## Getting started

You need ngspice 45, Icarus Verilog, Yosys, Magic, the SKY130 PDK under `$PDK_ROOT`,
Python 3 with pytest and NumPy, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

```
make sim     # the whole circuit at tt: every bench of a transistor row, printing its figures
make test    # what CI runs: build, layout, measure tests, then signoff run on each configuration in signoff/
make layout  # draw linamp in Magic into build/layout/ (make layout-png redraws doc/linamp_layout.png)
make extract # extract linamp from its layout and merge its equal parallel fingers, into build/merged/
make crossed # every block bench at the crossed corners, outside CI, into doc/crossed_corners.md
```

`signoff/sante.toml` judges the whole macro, with linamp extracted from its layout and the other blocks as
schematics. It simulates linamp's extraction with each group of equal parallel fingers merged into one device
with a multiplier (`make extract`, `scripts/merge_parallel.py`), which runs about 2.5 times faster than the
extraction written finger by finger (design notes, Benches and measures); signoff matches that netlist with the
schematic before it simulates it. `signoff/linamp.toml` judges the drawn linamp alone: DRC, LVS, extraction and
its bandwidth row, on its extraction as written.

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
| sine | whole | 1 MHz sine 1.5 to 3.5 V into 50 Ohm, two whole cycles after three of settling | eff_pct, err_pct, ripple_mv, fsw_mhz, lx_over_vbat_v |
| loop | whole | buck disabled, inductor and LX in place, loop broken at VSENSE, 1000 points a decade from 100 kHz to 1 GHz | bw_mhz, ugf_mhz, pm_deg, gm_db |
| ripple | whole | envelope held, one run with the rail ripple and one without, Hann-windowed DFT of the difference at 680 kHz over four periods | psrr_db |
| idle | whole | load off, envelope at 2.5 V, buck enabled | irail_ma, edges |
| startup | whole | rail ramping from 0 in 2 us, buck enabled from the start | settle_us, vout_peak_v |
| resume | whole | battery 3.0 V, envelope 2.5 V, 3.5 V from 1 to 3 us, then 2.5 V | il_high_ma, il_low_ma, lx_over_vbat_v, edges |
| backfeed | whole | battery at 0 V with the envelope at 2.5 V, or at 2.0 V with 3.5 V, everything else powered | ibat_charge_ma, irail_ma |
| buck_off | whole | BUCK_EN falling while the low side carries current | lx_min_v |
| iq | linamp, bias, trimcomp, trim_ctrl in Icarus | trim at 27 C and 5.0 V, then six points | iq_ma, code |
| linamp_block | linamp with bias, hyscomp and trimcomp | follower at Iq with no load, a 1.5 to 3.5 V step into 50 Ohm, the output driven to each rail against 80 mA sourced and 60 mA sunk | lout_uh, slew_vus, offset_mv, iq_ma, vout_high_v, vout_low_v |
| linamp_loop | linamp with bias (`signoff/linamp.toml`) | follower at 2.5 V into 50 Ohm | bw_mhz, pm_deg |
| drivers | gatedrv and pswitch, LX driven through a source | switching, detector trips, battery swept down and up | dead_ns, zcd_trip_mv, zcd_left_ma, rcd_trip_mv, ron_high, ron_low, damp_kohm, uvlo_rise_v, uvlo_fall_v |
| hyscomp_block | hyscomp with bias | current step into the sense input at VOUT 1.5, 2.5 and 3.5 V | ih_rise_ma, ih_fall_ma, delay_ns |
| trimcomp_block | trimcomp with bias | ITRIM ramped through the target, then stepped | trip_ua, decide_ns |
| rail_monitor | bias | VRAIL ramped slowly through the trip with its ripple | rail_ok_rise_v, rail_ok_fall_v, ramp_edges |
| lvlshift | level shifter | VCCD rising after its 5 V domain, then VCCD and the input removed while high | out_high_pct, out_unpowered_v, out_lost_v |

ripple_mv is the peak-to-peak of the tracking error over the window. settle_us has no value unless the output
stays within 50 mV for the last 1 us of the run.

The full run on c9ee846 took 83.7 minutes on the 8 cores of its machine, with `make crossed` running beside it,
and 520 CPU minutes in all. The wider linamp slowed the whole-circuit runs, and a ripple run at tt now takes
over 14 minutes against about 2.3 before, so CI no longer meets its 30-minute aim. The table below is from the
full run of the earlier design. The CPU time of each bench at each corner, from the ngspice logs of that run (`scripts/cpu_times.py
build/signoff/sante/spec tt ss_cold ss_hot ff_cold`), counts analysis alone. Each run also spends about 10 s
loading the models. That `.ci/run` took 25.9 minutes on the 8 cores of its machine, and the drawn linamp's own
configuration (DRC, LVS, extraction, its fault and linamp_loop) took under 3 minutes of it. CPU time differs by up
to seven times between machines.

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| backfeed | 58 s, 2 runs | 60 s, 2 runs | 62 s, 2 runs | 63 s, 2 runs |
| buck_off | 106 s, 1 run | 86 s, 1 run | 81 s, 1 run | 140 s, 1 run |
| drivers | 306 s, 9 runs | 34 s, 1 run | 32 s, 1 run | 42 s, 1 run |
| hyscomp_block | 62 s, 27 runs | 6 s, 3 runs | 6 s, 3 runs | 7 s, 3 runs |
| idle | 32 s, 1 run |  |  |  |
| iq | 85 s, 6 runs | 95 s, 6 runs | 85 s, 6 runs | 84 s, 6 runs |
| linamp_block | 36 s, 1 run | 32 s, 1 run | 31 s, 1 run | 33 s, 1 run |
| loop | 208 s, 6 runs | 218 s, 6 runs | 230 s, 6 runs | 216 s, 6 runs |
| lvlshift | 3 s, 1 run | 2 s, 1 run | 2 s, 1 run | 2 s, 1 run |
| rail_monitor | 3 s, 1 run | 3 s, 1 run | 4 s, 1 run | 3 s, 1 run |
| resume | 85 s, 1 run | 89 s, 1 run | 97 s, 1 run | 92 s, 1 run |
| ripple | 414 s, 3 runs | 361 s, 3 runs | 347 s, 3 runs | 518 s, 3 runs |
| sine | 1013 s, 9 runs | 505 s, 4 runs | 647 s, 5 runs | 647 s, 4 runs |
| startup | 303 s, 1 run | 222 s, 1 run | 220 s, 1 run | 388 s, 1 run |
| trimcomp_block | 6 s, 1 run | 6 s, 1 run | 6 s, 1 run | 5 s, 1 run |

Total: 142.2 CPU minutes of analysis in 167 ngspice runs.

The slowest whole-circuit run, startup at ff_cold, takes 30 CPU seconds per simulated us against the 10 s of the
design review's R8, and the analysis alone is 142 CPU minutes against R8's 100 for the whole run.

## Trim procedure

Trim the output stage's quiescent current at 27 C with VRAIL at 5.0 V, under these conditions only: load
disconnected, BUCK_EN low, ENV at 2.5 V. A connected load makes MNO carry less than Iq, and the search then ends
high.

1. Hold RST_N low and raise TEST. Keep RST_N low for at least 3 us, so that trimcomp's mirrors settle.
2. Release RST_N. With a 2 MHz clock the search takes two clocks per bit and raises DONE after 5 us.
3. Read TRIM[4:0], lower TEST, and apply the code on TRIM_PIN[4:0] from then on.

trimcomp trips half an LSB above the target (101.5 uA against 100 uA of Iq/10), so a plain search that keeps
each bit while TRIM_CMP is low ends on the code nearest the target.

## Documents

- `doc/design_review.rst`: the findings of the design review and the bench or test that covers each.
- `doc/design_notes.md`: design failures met, with cause and fix, attempts at missed limits, and the layout.
- `doc/crossed_corners.md`: the block benches at the crossed corners, generated by `make crossed`.
- `signoff/pending`: every row, block and fault not met or not built yet, with its reason.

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

The figures below come from `.ci/run` (`make test`, both configurations) in a fresh clone of this version, at the
corners tt, ss_cold, ss_hot and ff_cold of `signoff/sante.limits.toml`. Each figure is the worst over the corners
and conditions of its row. Every bench that contains linamp (the whole-circuit benches, linamp_block, linamp_loop
and iq) simulates linamp as extracted from its layout, with wiring capacitance and no wiring resistance. The other
blocks are schematics with junction areas and estimated wire loads. No figure comes from the model yet.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| efficiency | at least 55 % | 63.5 % | ss_hot, VBAT 3.0 V, VRAIL 5.25 V | met |
| bandwidth | at least 15 MHz | 56.2 MHz | ss_hot, 2.5 V | met, extracted linamp |
| phase_margin | at least 50 deg | 87.5 deg | ff_cold, 1.5 V | met, extracted linamp |
| psrr | at least 26 dB | 38.0 dB | ff_cold, 2.5 V | met |
| iq_trimmed | 0.75 to 1.25 mA | 0.893 to 1.150 mA | 24 mismatch samples, six points each | met |
| rail_current | at most 4 mA | 2.51 mA | tt | met |
| tracking_tt | at most 6 % | 0.53 % | tt, VBAT 3.6 V | met |
| tracking | at most 6 % | 0.86 % | ss_hot, VBAT 3.0 V, VRAIL 4.75 V | met |
| startup | at most 10 us | no value at any corner | tt: the output last leaves the band at 12.88 us | missed, in `signoff/pending` |
| tracking_error | at most 6 % | none | | the model is not built |
| model_agreement | at most 3 pp | none | | the model is not built |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route_violations | | none | | the logic's bench and flow are not built |
| efficiency_3v6 (stretch) | at least 70 % | 77.0 % | tt, VBAT 3.6 V | met |
| linamp_bandwidth (`signoff/linamp.toml`) | at least 15 MHz | 55.6 MHz | ss_hot, linamp alone | met, extracted; DRC clean, LVS matched |

The project's own rows, from the same run:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| phase_margin_unloaded | at least 45 deg | 50.1 deg | ss_cold, 3.5 V, no load | met |
| startup_peak | at most 3 V | 2.67 V | ff_cold | met |
| resume_switching | at least 25 mA | 47.7 mA | VBAT 3.0 V | met |
| lx_overshoot | at most 0.6 V | 0.694 V | tt, VBAT 3.0 V | missed, in `signoff/pending` |
| lx_overshoot_sine | at most 0.6 V | -0.016 V | ss_hot, VBAT 3.0 V | met |
| efficiency_mismatch, tracking_mismatch | 55 %, 6 % | 76.6 %, 0.55 % | tt, four samples | met |
| lout_slow, lout_fast | 0.12 uH at ss_hot, 0.08 uH at ff_cold | 0.120 uH, 0.044 uH | | met |
| slew | at least 30 V/us | 76.3 V/us | ss_hot | met |
| shifter_high, shifter_unpowered, shifter_lost | 90 %, 0.5 V, 0.5 V | 100 %, 52 nV, 52 nV | every corner | met |
| backfeed_flat, backfeed_low | -0.1 to 0.1 mA | 0.25 uA, -0.057 mA | VBAT 0 V and 2.0 V | met |
| backfeed_flat_rail, backfeed_low_rail | at most 83 mA | 51.7 mA, 71.7 mA | ss_hot | met |
| rail_ok_edges, rail_ok_hysteresis | exactly 1, 100 to 200 mV | 1, 132 to 147 mV | every corner | met |
| buck_off_lx | at least -0.3 V | -0.236 V | ff_cold | met |
| dead_time | 1 to 5 ns | 2.06 to 4.90 ns | ss_hot highest | met |
| reverse_current_trip | at least 0 mV | 4.1 mV | tt, eight samples; 5.1 mV over the corners | met |
| zero_current_left | -15 to 0 mA | -12.0 mA | tt, eight samples; -7.2 mA over the corners | met |
| hyscomp_rise, hyscomp_fall | 5 to 15 mA, -15 to -5 mA | 9.7 to 11.0 mA, -11.5 to -10.1 mA | tt, eight samples; 10.4 to 10.8 mA, -11.0 to -10.6 mA over the corners | met |
| trim_threshold, trim_decision | 100.5 to 102.5 uA, 200 ns | 101.6 to 101.7 uA, 47 ns | 27 C and 5.0 V at each process | met |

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
make crossed # every block bench at the crossed corners, outside CI, into doc/crossed_corners.md
```

`signoff/sante.toml` judges the whole macro, with linamp extracted from its layout and the other blocks as
schematics. `signoff/linamp.toml` judges the drawn linamp alone: DRC, LVS, extraction and its bandwidth row.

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

The CPU time of each bench at each corner, from the ngspice logs of the same run (`scripts/cpu_times.py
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

# Design notes

Each design failure met while building Sante is kept here with its cause and fix. Attempts at a missed limit are
counted under the row's name. Figures name the deck and corner that gave them. Figures from block decks come from design
decks that are not in the project yet; the whole-circuit figures come from the benches in `benches/`.

## Linear amplifier

**Iq came out at 5.9 mA.** At L = 0.5 um the 5 V devices change their current about 2.1 times over the drain
voltages of the translinear loop. The output, translinear, replica and Iq-sense devices now use L = 1 um (1.06
times).

**Iq moved 3.8 % with the rail.** The PMOS mirrors that feed the trim DAC and the tail reference followed the
rail. Both are cascoded now, which leaves 1.9 % over 4.75 to 5.25 V.

**The PMOS cascode bias needed its own output to start.** It is fed from the NMOS cascode diode instead.

**MPO left saturation at 80 mA and 3.5 V from 4.75 V at ss_hot.** MPO grew from 2000 to 3000 um.

**Slew was 28 to 29 V/us.** The input pair's gm/Id was too high. A narrower pair, a 400 uA tail and 1.8 pF Miller
capacitors give 46 to 54 V/us at tt.

**The doubled tail spread the trim codes.** With the input pair and tail doubled for the start-up row, the six
samples of the iq bench at tt needed codes 9 to 27, against 12 to 22 before. The class-AB branch current is the
folding current less the tail share, so an error in the tail reaches the branch about 2.5 times magnified, and Iq
moves about 1.5 times as much as the branch (iq and linamp_block decks at tt). The 10 um tail reference diode fed a
42:1 mirror. It is now 40 um at four times IBIAS (73 uA at tt), with its PMOS source and cascode at 80 um, and the
same samples need codes 13 to 22. The tail's own width was raised from 424 to 437 um to bring the branch back to
160 uA.

**linamp drew 0.19 mA with ENR low.** Diode-fed bias nodes decayed slowly. Four clamps park them now.

**The output cascodes left saturation at 125 C.** The output gates fall towards the rails as the output devices'
thresholds fall, while the cascode bias diodes hardly move, so xmcascr and xmmircr ran into triode at sf_hot,
fs_hot and ff_hot_low and the output inductance rose to 0.124 to 0.142 uH. Wider bias diodes, a wider input pair
and larger compensation capacitors mend it (see "Output inductance of linamp at 125 C" under Crossed corners).

**Mismatch of multi-finger devices was drawn as for one finger.** The kit scales its mismatch with the instance
parameter mult, not with m, so MNO (m = 100), MNT (m = 10) and the DAC's binary units drew a single finger's
sigma, and the trimmed Iq spread from 0.91 to 1.08 mA at 27 C in the first iq runs. Every m in linamp now comes
with the same mult.

### Gain margin and peaking of the linear loop

**The loop gain stayed within 6 dB of unity for a decade above its crossing with the load disconnected.** The loop
bench on the extracted linamp at ss_hot, 2.5 V and the load open (`signoff sim` with the vectors written) crossed
0 dB at 54.2 MHz and then read -2.0 dB at 78 MHz, -3.7 dB at 123 MHz and -6.2 dB at 195 MHz, where the phase passed
-180 degrees: 75.4 degrees of phase margin but 5.9 dB of gain margin, and the closed loop peaked about 1.4 dB near
155 MHz. Into 50 Ohm the hand deck below read 13.6 to 16.5 dB at ss_hot.

**Cause.** The follower's closed-loop output impedance is inductive by design: L_out, 0.03 to 0.08 uH, is kept low
for the buck's switching steps, and the compensation capacitors return to the cascode sources so that the output
gates carry no Miller load. With no load to damp it, that inductance rings with the output's capacitance, and the
loop gain near the ring stays flat instead of falling. The capacitors' return is not the cause. A hand deck of
linamp alone as linamp_loop places it (schematic, ss_hot, 2.5 V, load open, not in the project) read 4.7 dB of gain
margin and 4.1 dB of peaking, and these changes left the shelf in place or made it worse:

| Attempt, in the hand deck | Gain margin | Other figures |
|---|---|---|
| landed design | 4.7 dB | crossing 58 MHz, peaking 4.1 dB |
| compensation capacitors at four plates instead of three | 4.9 dB | crossing 41 MHz |
| 200 Ohm in series with each compensation capacitor | 1.8 dB | crossing 196 MHz, phase margin 27 degrees |
| each capacitor returned through a common-gate buffer of its own at 160 uA, away from the folding node | 5.0 dB | crossing 175 MHz |
| capacitors returned to the output gates through 300 Ohm, one plate each | 7.8 dB | phase margin 36 degrees |
| 2 pF from each folding node to its rail | 1.5 dB | peaking 15.7 dB |
| cascodes at half width, low-side cascodes at half width, or 70 % of the output arrays | 4.1 to 4.5 dB | |

**Fix.** A series RC from VOUT to GNDO damps the ring: 51 Ohm of plain poly (42 Ohm at ff_cold, 65 Ohm at ss_hot)
and 40 pF of MIM in 23 plates. In the hand deck 100 Ohm with 10 pF gave 9.0 dB and 75 Ohm with 30 pF 13.1 dB. On the
whole circuit (loop bench, schematic linamp) the ring sits lower, because LX and the inductor hang on VOUT through
the damping switch, and the worst point was ss_cold at 3.5 V with the load open: 9.5 dB with 75 Ohm and 30 pF,
10.6 dB with 60 Ohm and 40 pF, 13.0 dB with the kit's 51 Ohm and 40 pF. A lower resistor lowers the unloaded phase
margin, so at ff_cold and 3.5 V the peaking rose to 1.2 dB with 51 Ohm and three plates of compensation. A fourth
plate on each side brought it to 0.2 dB but cut the falling slew at ss_hot from 48.0 to 32.5 V/us (linamp_block,
schematic), so three and a half plates were drawn first: on the schematic 0.50 dB and 38.9 V/us. The extracted
linamp then missed (loop bench at every corner, level and load): the unloaded phase margin at ff_cold fell from 57.6
to 50.8 degrees and the peaking rose to 1.03 to 1.38 dB at 1.5 to 3.5 V, with a worst gain margin of 10.7 dB at
ss_cold and 3.5 V. The extracted linamp slews faster than the schematic (48.2 against 38.9 V/us at ss_hot), so the
fourth plate costs less there: with four plates (6.9 pF a side) the extracted linamp_block reads 40.5 V/us at
ss_hot. A higher resistor (60 Ohm) or a larger capacitor (29 plates) moved the gain margin and the peaking by 0.5 dB
or less at those two points in copies of the extracted runs. The design now has four plates a side, and the loop
bench on the extracted linamp (`signoff sim` at every corner, level and load) reads a gain margin of 10.98 to 16.77
dB, worst at ss_cold, 3.5 V and the load open, peaking of at most 0.63 dB at ff_cold and 3.5 V with the load open,
55.8 to 66.0 degrees of phase margin unloaded and 88.2 to 93.8 degrees into 50 Ohm, and 29.5 MHz of bandwidth at
ss_hot. The RC adds no current, and at the 1 MHz envelope it draws 0.25 mA peak.

### Replica ratio

**The replica read 6 to 43 % away from its ratio.** xmps and xmns were a tenth of a unit finger (2.25/0.75 and
1.2/1 um) for 1:1000. A hand DC deck of linamp_loop's circuit (schematic, output current swept by a load source,
ISENSE through hyscomp's resistor, not in the project) read 1000 x I(ISENSE)/I(VOUT) at 0.81 to 0.97 at -10 mA, 1.00
to 1.13 at +10 mA and up to 1.43 at +2 mA over tt, ss_cold, ss_hot, ff_cold and 1.5 to 3.5 V. The narrow devices
have their own threshold, which moves the ratio most where the output devices run in weak inversion.

**Fix.** A series stack of ten unit fingers for 1:1000 read 0.49 to 0.78 in the same deck, because the long
composite channel has a higher threshold. Each replica is now one whole unit finger of its array (1:100), drawn
inside the array, and hyscomp's sense resistor is ten of its threshold resistor's units in parallel (1 kOhm), so
the threshold stays 100 mV at 10 mA and hyscomp draws no more. The same deck read 0.984 to 0.999 at every corner,
level and current from -10 to +10 mA. The replica now draws a hundredth of the output stage's current.

**The threshold bench read late at 10 mA/us.** hyscomp decides more slowly as its overdrive shrinks, so sweeping
linamp's output current at 10 mA/us read the falling threshold 1.1 mA beyond a DC sweep's. A sweep at 1 mA/us from
-25 to +25 mA and back read within 0.35 mA of a DC sweep (tt at 2.5 V, ss_hot and ff_cold at 1.5 V, schematic) but
took 20 to 33 s a run. The bench now sweeps at 1 mA/us only from 2 to 18 mA either way and fast between, which
reads within 0.06 mA of the whole slow sweep at tt and ff_cold (schematic) in about 9 s a run.

### Source limit

A short of VOUT to ground had no limit: the landed macro gave 0.57 A from the rail for the whole short (sine deck at
tt, VBAT 4.2 V, VRAIL 5.25 V, VOUT shorted through 0.1 Ohm), and the short bench on the landed design at tt (`signoff sim`)
read 0.52 A from the rail, 0.93 A in the inductor and 3.16 W in the macro. linamp now clamps MPO's gate-source voltage at that of a replica
diode, `xmlimr`, a narrow finger (0.42/1.5 um) inside MPO's array, about 1:10000, whose current rises with VOUT.
A native follower, `xmlimf`, 100 times the native diode `xmlimd` that sets its gate, stops gate_p falling below
the replica's gate. It closes no loop through MPO, so it holds within about 15 ns of a short and cannot ring, and
in service gate_p stays above the clamp and the follower is off. The replica's current is 1.9 uA of a 4.4 uA sink
from tail_ref at 0 V, and a 256 kOhm string of high-resistance poly from VOUT into a native 1:1.5 mirror adds the
foldback. linamp grew from 1049.9 x 183.2 um to 1084.1 x 192.2 um (208,338 um2).

linamp_block by `signoff sim` on the extraction, sourced current with VOUT forced through 1 Ohm and ENV at 4 V:

| Corner | 0 V | 0.5 V | 1.5 V | 2.5 V | 3.5 V | Least margin over 1.25 x VOUT/50 Ohm + 10 mA |
|---|---|---|---|---|---|---|
| tt | 27.6 mA | 45.4 mA | 94.5 mA | 136.4 mA | 157.0 mA | 17.6 mA |
| ss_cold | 20.2 mA | 34.1 mA | 83.1 mA | 124.8 mA | 145.1 mA | 10.2 mA |
| ss_hot | 31.7 mA | 50.1 mA | 96.0 mA | 133.4 mA | 129.9 mA | 21.7 mA |
| ff_cold | 25.5 mA | 43.9 mA | 98.0 mA | 144.0 mA | 175.7 mA | 15.5 mA |

Mismatch of the replica was not simulated; the window at 0 V, 10 to 40 mA, is wide against a narrow finger's
spread. What the limit cost, against the runs of the same benches before it: unloaded peaking at ff_cold 0.420,
0.456 and 0.599 dB at 1.5, 2.5 and 3.5 V became 0.459, 0.501 and 0.674 dB, with the gain margin within 0.02 dB
(loop); lout 0.09394 became 0.09496 uH at ss_hot and 0.03574 became 0.03614 uH at ff_cold, and slew at ss_hot
40.27 became 40.06 V/us, from the follower's load on gate_p (linamp_block); the idle rail current at tt rose from
2.496 to 2.528 mA (idle); Iq fell about 0.3 % from the 8.6 uA that the foldback string draws from VOUT at 2.5 V;
and vout_high_v fell by 0.12 to 0.16 V, since the clamp also caps MPO's Vsg near the rail (4.21 V at ss_hot, not
a row). `signoff run signoff/linamp.toml` passed on the drawn limit.

Attempts and failures, each on linamp_block or loop on the extraction unless named:

- **Attempt 1, a sensed-current loop.** A unit finger of MPO into a three-unit resistor divider, compared by a
  native pair with a mirror against a reference 0.7 V above VOUT, drove a PMOS that pulled gate_p up. Stable on
  the schematic, it swung from 0 to 290 mA in the extraction (isrc_short_ma 74 to 192 mA): the loop had 41 dB of
  gain with poles near 2 MHz at gate_p, with the OTA saturated, and near 8 MHz in the mirror, -51 degrees of phase
  margin. An RC of 6 kOhm and 6.9 pF on the clamp's gate made it stable (48 to 63 degrees) but slow, about 1.5 us
  and 0.5 A from the rail before it acted, against the short bench's 300 mA, and its four plates widened linamp by
  132 um, which lifted the unloaded peaking at ff_cold to 1.14 dB. Two plates in the spare corner of the upper row
  gave only 14 to 51 degrees. The cell was put back to its landed state.
- **In attempt 1, the reference current was 2.25 times too high** (54.6 mA at 0 V): IB_LIN is 20 uA, not 10.
- **In attempt 1, the clamp let go** (352 mA at 0 V in a transient, 54.6 mA at the operating point): the sense
  drain rose towards the rail and the pair's source rose above the mirror's diode. Comparing a third of the drain
  held it, before the loop's stability ended the attempt.
- **In attempt 1, its first layout coupled the limit's nets to fold_left (38 fF) and mirror_right (31 fF)**, and the
  unloaded peaking rose from 0.599 to 0.698 dB. Tracks of their own brought the couplings under 9 fF.
- **Attempt 2, the gate clamp above.** A 5 V NMOS follower needed 1.78 V of Vgs with its source near 3.5 V, which
  put its gate above the rail, so the diode and follower are native.
- **A native transconductor from VOUT into limit_ref flattened above 2.5 V**, 67.6 mA at 3.5 V at ss_hot against
  97.5 mA, because its source cannot rise above limit_ref and MPO is in triode with 1.25 V across it. A resistor
  into a native mirror replaced it, and a larger fixed sink lifted the 0 V limit at ss_cold from 7.9 mA.
- **The first layout of attempt 2 put the follower at the far right** and lifted the unloaded peaking at ff_cold to
  0.663 dB, and moving the resistors to the end of the lower row to 1.05 dB, over the row's limit, with 11.40 dB of
  gain margin. With the resistors before the plates and the limit's nets on tracks of their own it reads 0.674 dB.
- **The first replica, 0.5/0.75 um with a 1:3 mirror, added 49 uA to the idle rail current** at tt. The 0.42/1.5 um
  replica with a 1:1.5 mirror and a 4.4 uA sink adds 32 uA.

## Bias

**RAIL_OK from a current into a resistor alone tripped anywhere from 4.07 V to above 5.3 V** and never rose at
ff_cold. It now compares a divider of the rail with a PMOS diode and resistor hung from the rail.

**RAIL_OK followed the rail to 1.8 V during a ramp.** The comparator's output floated. A half-tail sink and a
power-down short of the lower reference diode hold it low.

**RAIL_OK chattered while the rail ramped through its trip** (design review R11). The rail_monitor bench ramps
VRAIL at 10 mV/us from 3.6 to 5.0 V and back with its 20 mV ripple at 680 kHz, and counts RAIL_OK edges on the way
up. The first cell gave 5 edges at tt (4.343 V up, 4.345 V down) and 5 at ss_cold (4.693 V, 4.699 V). The bottom of
the rail divider now carries a 9-square resistor that an NMOS shorts once RAIL_OK is high, so the divided rail drops
and the rail must fall further before RAIL_OK falls. The first try gated the NMOS with RAIL_OK's complement, which
is positive feedback of the wrong sign: -3 mV of hysteresis and still 5 edges at tt. Gated by RAIL_OK itself it
gives the figures below, one edge at every corner.

| Corner | rail_ok_rise_v | rail_ok_fall_v | rail_ok_hys_mv | ramp_edges |
|---|---|---|---|---|
| tt | 4.363 | 4.219 | 143 | 1 |
| ss_cold | 4.701 | 4.557 | 144 | 1 |
| ss_hot | 4.466 | 4.336 | 129 | 1 |
| ff_cold | 4.185 | 4.043 | 142 | 1 |

Note that the rising trip at ss_cold is 49 mV below the lowest rail of that corner (4.75 V), about twice the
ripple's amplitude. The figures move by up to 10 mV with the ripple's phase at the trip, so they changed by that
much when the ramp's floor moved from 3.8 to 3.6 V (see Crossed corners). It was 4.69 V before the change, so the spread of the trip is the landed design's.

**RAIL_OK's rising trip reached 4.80 V on a sample at ss_cold** (design review R12). With twelve mismatch samples
the trip above read 4.701 V nominal and 4.612 to 4.802 V, so a part above the 4.77 V crest of a 4.75 V rail would
never enable the buck. It hung from a PMOS diode's Vsg below the rail, which process and temperature move by
hundreds of mV, and the comparator's 4/2 um pair carried every mV of offset onto the rail several times over. The
trip is now a 10 uA copy of IREF through a high-resistance poly resistor hung from the rail (0.82 V), against a
divider whose top is narrow plain poly and whose bottom is high-resistance poly, with the same switched hysteresis
resistor. The comparator pair is 40/4 um with 8/8 um loads, and every mirror unit of bias below its cascode is
20/16 um, because at 10/2 um the reference diode and one copy differed by 3 % sigma, which the trip carries in
full. IB_LIN, IB_HYS and IB_TRIM moved by less than 0.3 % and the bias block draws 80 uA from the rail against 95
uA before. rail_monitor by `signoff sim`, eight samples at each corner:

| Corner | rail_ok_rise_v | Over 8 samples | rail_ok_fall_v | rail_ok_hys_mv | ramp_edges |
|---|---|---|---|---|---|
| tt | 4.378 | 4.362 to 4.378 | 4.231 | 146 | 1 |
| ss_cold | 4.319 | 4.303 to 4.332 | 4.174 | 145 | 1 |
| ss_hot | 4.494 | 4.479 to 4.495 | 4.336 | 158 | 1 |
| ff_cold | 4.128 | 4.113 to 4.141 | 3.983 | 145 | 1 |

At ss_cold with twelve samples the trip reads 4.288 to 4.348 V (sigma 16 mV). startup at tt and ff_cold read the
same peak as the last full run within 0.2 mV, and idle at tt 2.484 mA against 2.497 mA.

A trip from IREF into one kit resistor cannot hold 4.0 to 4.6 V (plus or minus 7 %) by itself. An operating point
of each resistor at each corner file gives these values, normalised to tt at 27 C:

| Resistor | Resistor corner low, high | Temperature -40, 125 C | Transistor corner ss, ff |
|---|---|---|---|
| high-resistance poly, 0.35 um | -15 %, +14 % | -3 %, +6 % | -3 %, +3 % |
| extra-high-resistance poly, 0.35 um | -15 %, +15 % | 0 | 0 |
| plain poly, 0.33 um | -13 %, +15 % | -6 %, +10 % | +9 %, -7 % |

Every kit resistor moves by about 14 % with the resistor corner, so any product of resistances with the dimension
of one resistance does too. The trip here goes as the high-resistance poly squared over the narrow plain poly, and
the specification's corners pair slow transistors with high resistors and fast with low, where the narrow plain
poly's width moves against the high-resistance poly and most of the spread cancels. The crossed corners that split
that pairing miss badly: at ff_cold_rc_high RAIL_OK does not rise on the bench's ramp to 5.0 V (about 5.6 V from
the table), so the buck would never run there, and at ss_hot_rc_low it rises below the ramp's 3.6 V floor (about
3.4 V). The trip before this change rose at 4.715 and 3.936 V at those two corners. Holding the trip at those
corners needs a reference that does not rest on one resistor's absolute value, a bandgap or a trimmed trip, which
the plan's Blocks section does not call for.

### Bandgap and RAIL_OK on its VREF

RAIL_OK's trip now comes from a bandgap on VRAIL (`cells/bandgap.sp`), so it no longer rests on any resistor's
absolute value. Nine separate PNPs, one at the centre of eight, carry 2 uA each side. Two strings of twenty equal
high-resistance poly units hang from VREF over the two emitters, and two more units lie across the PNPs' difference,
so VREF is one emitter drop plus ten times the difference and moves only with the units' count. It comes out at
1.24 V, the nominal of the VREF rows. A one-stage amplifier with a 4 x 40/20 um native pair drives a PMOS into the
strings, with 2.5 pF from its gate to the rail as the dominant pole. bias divides the rail by 28 equal 50 kOhm
units against VREF through a native 40/4 um pair, so the trip is VREF x 28/8, about 4.34 V, and a PMOS shorts the
top unit once RAIL_OK is high, which gives VREF/8 of hysteresis.

The figures below come from `signoff sim` of rail_monitor with eight samples at each corner of the sign-off and of
`signoff/crossed/sante_crossed.toml`:

| Figure | Limit | Range |
|---|---|---|
| rail_ok_rise_v | 4.15 to 4.45 V | 4.290 (sf_cold, a sample) to 4.352 V (ss_hot, a sample) |
| rail_ok_hys_mv | 100 to 200 mV | 132.9 to 148.6 mV |
| ramp_edges | 1 | 1 at every corner and sample |
| vref_v | 1.2152 to 1.2648 V | 1.2271 (sf_cold, a sample) to 1.2468 V |

The nominal trips are 4.349 V at tt, 4.334 V at ss_cold, 4.350 V at ss_hot, 4.320 V at ff_cold, 4.322 V at
ff_cold_rc_high and 4.349 V at ss_hot_rc_low, where the trip of the resistor reference rose above 5.0 V and below
3.6 V. The bandgap alone (hand decks, not in the project) draws 5.5 uA at ss, -40 C and 4.75 V to 10.0 uA at ff,
125 C and 5.25 V, reads 1.2359 to 1.2450 V from -40 to 125 C at tt, ss and ff, and has 3.4 mV of sigma over
sixteen seeds at tt. Its loop, broken at VREF and measured by double injection at tt, ss_cold, ss_hot, ff_cold and
ff at 125 C, has 72 to 74 degrees of phase margin and 23 to 25 dB of gain margin with 0.5 pF on VREF, 60 to 64
degrees and 17 to 18 dB with 3 pF. A `.noise` run at tt gives 330 uV rms from 10 Hz to 10 MHz, 121 uV of it thermal
noise of the poly units, so the resistors make noise in ngspice. Every operating point, the mismatch seeds
included, lands near 1.24 V and none at zero. startup at tt and ff_cold reads VREF at 1.2429 and 1.2357 V over its
last microsecond.

Failures met on the way, each in the bandgap's hand decks or rail_monitor at tt:

- **The first amplifier locked in a high-current state, VREF 4.85 V.** It had a self-biased tail, weak loads and a
  strong second stage. One stage with a native pair has no such state.
- **The start-up branch stayed on, VREF 2.25 V.** One long PMOS pull-up gave about 5 uA. Four in series give about
  1 uA, and a stronger device releases the kick.
- **VREF's sigma was 8.1 mV (0.65 %)**, mostly the load mirror's. A native pair, long stacked loads and wider
  resistor units bring it to 3.4 mV.
- **VREF dipped to 0.76 V on the 2 us rail ramp and was still 0.86 to 1.16 V at 13 us.** The loads' gate area put
  a pole near 200 kHz and a filter capacitor on VREF another. Smaller loads, no filter capacitor and 2.5 pF of
  compensation let VREF settle within about 5 us.
- **The trip read about 0.1 V high with 207 mV of hysteresis** while the comparator pair was of 5 V devices: with
  1.24 V on its gates the tail fell into triode. The pair is native now.
- **RAIL_OK rose twice on the ramp, the first time at a 1.9 V rail**, where the comparator already works and VREF
  was still near zero. A diode in series with the mirror clipped the output and drew crowbar current (trip 4.79 V,
  48 mV of hysteresis). Instead the start-up kick now holds VREF near the rail, coupled to it by 0.2 pF so that it
  follows a fast ramp, and VREF always settles from above.

## Buck

**An internal node named comp was the port COMP.** SPICE ignores case. The node is comp_bat now.

**The low-side zero-current detector released too slowly.** Its output slewed down from VBAT on microamps, so the
blanking ran out first and MNL opened at about 45 mA. The detector output is clamped low while GN is low.

**The reverse-current sense was hidden by a floating well.** The sense PMOS wells floated up to 3.57 V, and the
body effect masked the reverse current until the inductor reached -98 mA. The sense pair's wells are tied to VBAT.

**Dead time was under 1 ns.** The drivers were too fast, with 0.3 ns edges. The taper is smaller and each side has
two L = 2.5 um delay inverters, for 1.2 to 4.5 ns over the corners.

**The low-side detector tripped at +4.6 mV**, and the inductor current reached -11 mA. Channel-length modulation
offset it. The reference device is 11 um against 10 um, which moves the trip to -2.5 mV.

**hyscomp's falling threshold was 17 mA at ff_cold and 3.5 V.** Its L = 2 um mirrors followed their drain
voltages. All its mirrors are L = 4 um now, with the sink trimmed to 19 uA to centre the thresholds.

**The low-side latch flipped falsely under trapezoidal integration** (7 times in 8 us at VBAT 4.2 V with a 2 ns
step, each followed by 84 ns of body-diode conduction). None appeared with Gear at 2 ns or with trapezoidal steps
of 0.5 ns, so it is a simulator effect. Every simulation runs with `method=gear`.

**MPH chattered at 25 MHz with VOUT at 3.5 V from a 3.6 V battery** (ripple deck at tt in a full sign-off run), and that
one run took 58 CPU seconds per simulated us. The reverse-current detector tripped with LX about 2 mV below VBAT,
on a positive current of a few mA, and cleared again as soon as LX fell. The inductor current stayed near 1.6 mA
and the linear stage carried the load. The detector's sense device is now 16 um against its 20 um reference, so
it trips a few mV above VBAT. In a 3 us run of the same point MPH then stayed closed, the inductor current rose
toward the load current, and the analysis took 23 s instead of 199 s.

**The damping path measured 1.35 to 1.56 kOhm at ss_hot.** The transmission gate is twice as wide now.

**The damping switch closed during every dead time and put 80 mV spikes on VOUT** (startup deck at tt). LX swung
through 850 Ohm into VOUT for the 2 to 4 ns that both switches were open. The damping switch now closes about
20 ns after both switches open, through a weak pull-up into a MIM capacitor, and opens at once. The spikes were
gone in the same run.


**A disable opened both switches at once** (design review R11). The buck_off bench steps the envelope from 2.5 to
1.5 V at 3 us and drops BUCK_EN 250 ns later, while the low side carries 20 to 27 mA at every corner. On a copy of the
landed circuit run with this bench outside the project, LX fell to -0.678 V at tt and -0.536 V at ss_hot (MNL's
body diode). With BUCK_EN falling 100 ns after the step, the bench read -0.714 V at tt in the project before
gatedrv was changed. A disable now reads the comparator as
low and no longer sets the low-side block, so the low side takes over from the high side as in any cycle. It holds
the low side open only once the damping switch has closed, that is once both switches have been open for longer
than the dead time. Every disable source (EN, BUCK_EN, RAIL_OK, battery lockout) enters through the same signal.

Attempts at the buck_off_lx row (at least -0.3 V), at tt with BUCK_EN falling 100 ns after the step:
1. The disable change alone: -0.614 V. The zero-current detector itself opened MNL with +6.8 mA left, because it
   tripped with LX 3 mV below GND (11:10 um reference).
2. A 10.4:10 um reference, tripping with LX 1.1 mV above GND (drivers bench at tt): -0.107 V.
3. The detector pair at 20.4:20 um and L = 2 um, a quarter of the mismatch, tripping 1.8 to 4.5 mV above GND over
   the corners: -0.016 V at tt, -0.035 V at ss_cold, -0.018 V at ss_hot and -0.082 V at ff_cold with BUCK_EN falling
   250 ns after the step (the 100 ns point fell in a high-side phase at ss_hot). The replica readout under
   "Crossed corners" later replaced this pair.

**The battery lockout had almost no hysteresis** (design review, second minor list). Its PMOS across the middle
resistor had about 1 V of gate drive against a body-raised threshold. The hysteresis resistor is now at the bottom
of the divider and an NMOS shorts it while the battery is low. The drivers bench sweeps VBAT from the corner's
level down to 1.6 V and up to 3.2 V and reads 157 to 176 mV of hysteresis (table below).

**The high side's gate held MPH on from the rail when the battery was low or absent** (design review R9). See
Power-up.

**Tying the reverse-current sense pair into the switched well removed the clamp that had caught the residual
reverse current.** With GP's off level at the well, MPH no longer conducts backwards from LX at VBAT plus a
threshold. On the resume bench at tt (battery 3.0 V, envelope 3.5 V) the detector, still tripping 15 mV above VBAT,
opened MPH on about -17 mA, LX rang up to 11.3 V and back below VBAT before the damping switch closed, the detector
cleared and MPH closed again, every 430 ns. The inductor averaged -8.5 mA over the 3.5 V interval against -0.03 mA
on the landed circuit. Three changes fixed it. The detector pair is 37:40 um at L = 2 um, tripping 5.5 to 6.9 mV
above VBAT at the corners with a sigma of 1.8 mV. A latch holds MPH open after a reverse-current stop until the
request ends or the detector has been clear for about 200 ns. The damping switch closes at once after a
reverse-current stop, as after a zero-current stop. A first latch that only the end of the request released left
the buck off on the resume bench (il_low_ma 0 at tt), because the linear stage kept sourcing the load and the
request never ended. The timed release gives 45.3 mA there, against the row's 25 mA, and -0.03 mA over the 3.5 V
interval.

The residual reverse current at a stop was then still not clamped (a clamp to VOUT now takes it, under
"Power-up"). In a copy of the resume deck run outside the
project (tt, battery 3.0 V, envelope stepped from 2.5 to 3.5 V at 2 us) MPH stopped at -8.4 mA and LX peaked at
7.22 V. That is within the 10.5 V drain rating of the switches but puts about 6 V across the zero-current sense
device's gate, so the item stays open.

**The timed release took 700 ns at ss_hot, and the buck stayed off on the sine** (sine bench at ss_hot, battery
3.0 V, rail 5.25 V: 49.6 % against the row's 55 %). Two 0.42/8 um PMOS in series charged the 0.5 pF release
capacitor at about 1.9 V/us there, and the next reverse-current stop of the cycle came first, so the block never
released. The pull-up is now a 1/2 um copy of xmpbias, about 3 uA, behind a switch, into 0.3 pF, so the release
follows the battery bias rather than the corner's threshold. The same point then reads 63.8 %, and resume reads
48.2 to 49.1 mA at tt, ss_cold, ss_hot and ff_cold.

**The resume bench now steps the envelope from 2.5 to 3.5 V at 1 us**, so that the high side carries current
when the reverse-current detector stops it. The peak of LX above the battery then reads 3.73 V at tt, 3.04 V at
ss_hot, 2.42 V at ss_cold and 1.96 V at ff_cold (resume bench, battery 3.0 V) against 0.5 V while the envelope is
held above the battery. The residual current at the stop charges LX with nothing to clamp it, because the
damping path is about 1 kOhm and the high side's body diode goes to the switched well. The row lx_overshoot
(at most 0.6 V) was missed by those figures; the clamp attempts are under "Power-up".

**trimcomp does not trip at -40 C and 4.75 V** (trimcomp_block at ss_cold). Its target source delivers about
49 uA of its 101.5 uA there. The trim runs at 27 C and 5.0 V only, so the rows trim_threshold and trim_decision
judge the comparator at that condition at every process corner (101.6 to 101.7 uA, 35 to 47 ns). The cause was
the bias-sink switch found at sf (see Crossed corners). With the NMOS switch, trimcomp_block at ss_cold with
-40 C and 4.75 V reads 101.62 uA and 57.7 ns, and at tt, ss_hot and ff_cold over -40 and 125 C and 4.75 and
5.25 V it reads 101.62 to 101.72 uA and 34 to 58 ns.

**Dead time reached 5.3 ns at ss_hot** (drivers bench, with the dead time taken between the two gates' mid-battery
crossings). The four delay inverters are L = 2 um instead of 2.5 um, which gives 2.1 to 4.6 ns.

**The damping switch waited 20 ns after a zero-current stop**, while LX rang toward twice VOUT (design review,
second minor list). A stack of three PMOS now charges its delay capacitor at once when the zero-current or the
reverse-current block is set and both switches are open. The 20 ns delay remains after a dead time.

### Peak limit, idle and standby of the buck

The peak limit compares LX with the drain of one finger of MPH's 840 (`xmphs` in pswitch, gate GP, in MPH's
well), which carries a reference current while MPH is on, so the trip follows MPH's own resistance over the
corners. The reference is a threshold over a high-resistance poly resistor, because gatedrv's main bias, the
battery over a resistor, spreads 2.4:1 over the corners against the limit's 2:1 window. The comparator is a
common-gate pair in the switched well, as the reverse-current detector is, blanked for about 14 ns after GP falls.
A limit stop sets a latch that reads the comparator as low, as a disable does, so MNL takes the current after the
dead time, and the zero-current stop that ends the low side's interval clears the latch. The buck also idles while
VOUT is below about one NMOS threshold (0.76 to 0.97 V over the corners). A folded-back limit was not taken: with
VOUT shorted nothing brings the inductor's current down faster than L over the loop's resistance (about 14 us), so
a limit folded to a small current would still hold it for the whole short, and its trip would be a drop of 16 to
35 mV on the finger, where the pair's offset is 10 to 20 % of it. With the idle the inductor keeps at most what it
carried when the short began.

In standby gatedrv sleeps once EN is low and the damping switch has closed, that is once the last cycle has ended:
a switch above the bias resistor and another above the lockout divider open, and every mirror gate and detector
node is tied to a rail. The lockout is held tripped and its pull-down runs through a switch on the bias, so on
waking it cannot release before the bias is back. A timer of about 0.5 us from the limit reference ends the low
side's last interval, as a zero-current stop would.

peak_limit by `signoff sim` (10 uH at 0.15 Ohm, comparator held high, VOUT at 1.5 V), and standby (EN falling from
a running macro, the linear stage as schematic):

| Corner | I_LIM, first stop and after re-arming | Blanking | LX while MNL holds it | Idle release | VBAT in standby |
|---|---|---|---|---|---|
| tt | 0.426 A | 14.1 ns | -0.198 V | 0.867 V | 0.0043 uA |
| ss_cold | 0.413 A | 14.1 ns | -0.180 V | 0.965 V | 0.0090 uA |
| ss_hot | 0.339 A | 17.7 ns | -0.246 V | 0.758 V | 0.046 uA |
| ff_cold | 0.527 A | 11.6 ns | -0.181 V | 0.926 V | 0.0095 uA |

With eight samples I_LIM reads 0.314 to 0.347 A at ss_hot (sigma 11 mA) and 0.476 to 0.543 A at ff_cold (sigma
23 mA), about three sigma inside either limit. Before the change standby drew 183.7 uA from VBAT at tt and 3.6 V.
The limit costs 0.61 pp of efficiency at tt, VBAT 4.2 V (sine by `signoff sim`, 75.95 % against 76.56 % with the old
gatedrv and pswitch): about 0.5 mA through the sense finger while MPH is on and 60 uA of standing reference current,
which raises the drivers bench's ibat_standing_ua from 180 to 238.5 uA at tt. Every figure of drivers and lockout
stays within 0.1 ns, 0.1 mA and 4 mV of the full run on 193b25c.

Failures met, each on peak_limit, drivers, lockout or standby by `signoff sim`:

- **The limit reference rang at about 30 MHz** (I_LIM 0.19 A at tt). The sinks' gates and a capacitor on the
  reference's own node made a second pole in its loop. A separate diode now feeds the sinks, with the capacitor on
  that diode.
- **The blanking lasted 27.5 ns at ss_hot** with an 8 x 8 um capacitor. It is 6 x 6 um now.
- **The dead time grew 0.07 ns at ss_hot** (4.334 against 4.264 ns), because the blanking's inverter loaded
  gp_low, which is on the dead-time path. The blanking reads GP itself.
- **The lockout's trip rose 10 to 12 mV** from the drop on the new bias switch in its source. The divider's top
  resistor is ten squares shorter.
- **Standby drew 286 uA with MNL left closed** at tt and 4.2 V. With the linear stage off, the load drains VOUT and
  the inductor together, so the current dies out without reversing and the zero-current detector never trips, and
  cutting the bias on EN alone took the detector's bias away in mid-cycle. Sleep now waits for the damping switch,
  and the timer ends the last low-side interval.
- **The timer first slept at 2.06 us at ss_hot**, after the bench's window opens. Timed from the limit reference,
  sleep comes 0.48 to 0.63 us after EN falls.
- **Inserting devices in the middle of gatedrv moved the mismatch draws**, and zero_current_left read -15.53 mA on
  tt's fourth sample. Every new device now stands at the end of its subcircuit. The row's own margin is thin:
  sigma 1.9 mA about -10.5 mA.

**The peak limit's reference pushed backfeed_low past its limit.** The full run on e9f4db9 read -0.1001 mA at
ff_cold with the battery at 2.0 V and ENV at 3.5 V, against -0.1 mA (-0.0775 mA on 193b25c): below the lockout the
buck cannot run, but the limit's reference and its mirror kept drawing about 20 uA from the low battery. It now
stops in the lockout as in standby, through a gate of sleep and the lockout's output, and its blanking stays unarmed
until it runs again, so the limit cannot trip falsely as the lockout releases. backfeed by `signoff sim` reads
-0.0766 mA at ff_cold and -0.0660 mA at tt; lockout and peak_limit at every corner and standby and wake at tt and
ss_hot read the same figures as before within rounding.

The timer opens MNL with 0.4 to 3.8 mA left in the inductor, so LX steps to -0.34 to -0.63 V for tens of ns once
after EN falls (standby at every corner). No row holds that step. After a short is released, the buck's first
high-side turn-on finds about 50 mA in MNL and passes the dead time in MNL's body diode, LX at -0.80 V for about
1 ns at ff_cold (short bench), as any turn-on in continuous conduction does, so short_lx_low reads LX from the
short to its release. The idle's own stop as the short begins passes its dead time in the diode too: LX reached
-0.53 V for 0.74 ns at ss_hot (short bench, linamp with its source limit), and normal cycles before the short reach
-0.78 V for about 2 ns at ff_cold. The row therefore reads LX averaged over 10 ns, which leaves such a step at a few
tens of mV and a current left in the diode, as in the design review's case, at its full drop.

### Figures of the drivers, hyscomp and trimcomp benches

The block figures that earlier notes took from design decks outside the project were rerun on the project's block
benches: the drivers bench (gatedrv and pswitch, LX through 10 Ohm), hyscomp_block and trimcomp_block. The
detector rows carry 8 fixed-seed mismatch samples, whose ranges are given in parentheses. The dead time is taken
between the two gates' mid-battery crossings at both edges.

| Figure (drivers bench) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| dead_ns | 2.82 to 3.05 | 2.97 to 3.40 | 4.36 to 4.64 | 2.07 to 2.16 |
| ron_high, Ohm | 0.763 | 0.660 | 1.148 | 0.537 |
| ron_low, Ohm | 0.456 | 0.426 | 0.724 | 0.334 |
| zcd_trip_mv | 2.39 (1.21 to 5.12) | 1.88 (0.76 to 4.49) | 4.53 (3.28 to 7.44) | 1.84 (0.71 to 4.47) |
| zcd_left_ma | -6.2 (-11.9 to -3.7) | -5.3 (-11.1 to -2.8) | -7.1 (-10.8 to -5.5) | -6.4 (-14.1 to -3.1) |
| rcd_trip_mv | 6.85 (4.13 to 9.76) | 5.50 (3.00 to 8.40) | 6.93 (4.31 to 9.72) | 5.12 (2.40 to 8.06) |
| damp_kohm | 0.93 | 0.99 | 1.12 | 0.68 |
| uvlo_rise_v | 2.485 | 2.787 | 2.165 | 2.659 |
| uvlo_fall_v | 2.318 | 2.612 | 2.008 | 2.490 |

The ron_high figure at ss_cold came out 0.718 Ohm in an earlier run of the same bench and its samples spread to 0.78
Ohm, so that reading is not yet understood. The table was taken on the inverter readout of the detectors. The
replica readout's figures are under Crossed corners (sixth attempt). The lockout still rises at 2.17 to 2.79 V
against about 2.7 V in the plan.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ih_rise_ma (hyscomp_block, VOUT 1.5, 2.5, 3.5 V) | 10.75, 10.60, 10.43 | 10.77, 10.60, 10.40 | 10.75, 10.61, 10.42 | 10.73, 10.58, 10.41 |
| ih_fall_ma (hyscomp_block) | -10.62, -10.82, -10.95 | -10.62, -10.82, -10.95 | -10.67, -10.84, -10.94 | -10.60, -10.82, -11.00 |
| delay_ns at 2 mA of overdrive (hyscomp_block) | 30.3, 24.4, 18.6 | 26.5, 21.1, 15.9 | 30.8, 24.7, 18.5 | 29.9, 24.2, 18.7 |
| trip_ua (trimcomp_block) | 101.67 | none | 101.63 | 101.72 |
| decide_ns, 15 uA step (trimcomp_block) | 40.9 | none | 54.9 | 34.4 |

trimcomp gives no trip at ss_cold. At -40 C and 4.75 V its target source delivers about 49 uA of its 101.5 uA,
ITRIM falls to 40 mV and TRIM_CMP stays high. The trim procedure runs at 27 C only, so this does not reach the iq
bench, but the comparator cannot trim at that corner.

**The zero-current stop was late at the service slope** (design review R13). The drivers bench ramped the low
side's current through zero at 0.15 A/us, but in service it falls at VOUT/L, 0.35 A/us at 3.5 V out. With the ramp
at 0.375 A/us the stop left -16.9 mA at ss_cold against the row's -15 mA. The delay was not the reader's: with the
detector's branches at 25 uA its sense node took 35 to 60 ns to swing once LX crossed zero, against 5 to 7 ns for
the reader and logic, and the trip lay about 1.3 mV past zero. The branches now run at about 50 uA (reference and
load 16/2 um, reader 2/2 um) and the sense device is 0.5 % wider than its reference instead of 2 %, which puts the
trip about 0.3 mV above ground at tt. The drivers deck keeps its 0.15 A/us cycle and adds a last cycle at 0.375
A/us. zero_current_left and its corner row read the steep cycle, and a new row holds the gentle one, where a stop
ahead of zero would leave a positive current in MNL's body diode. drivers by `signoff sim`, eight samples at each
corner:

| Corner | zcd_left_steep_ma | Over 8 samples | zcd_left_ma (0.15 A/us) | Over 8 samples |
|---|---|---|---|---|
| tt | -9.17 | -13.25 to -7.46 | -5.05 | -9.14 to -3.33 |
| ss_cold | -8.10 | -12.23 to -6.42 | -4.36 | -8.49 to -2.67 |
| ss_hot | -8.32 | -10.92 to -7.22 | -4.38 | not read |
| ff_cold | -7.52 | -12.98 to -5.23 | -4.09 | up to -1.78 |

The smaller loads spread the current left more, sigma 1.9 mA at tt against 1.26 mA before, and the worst steep
sample keeps 1.75 mA of margin. The detector draws about 50 uA more from the battery (180 uA of standing draw at
tt against 128 uA). The reverse-current rows and the planted fault on its widths did not move: with the fault
applied to a scratch copy, reverse_current_trip read -5.42 mV at tt (four of eight samples below zero).

**Dead time reached 4.9 ns at ss_hot** (design review, third minor list), 0.1 ns inside the limit and with no
mismatch samples. The four dead-time delay stages are now L = 1.5 um in place of 2 um, which gives 4.26 ns at
ss_hot (4.28 ns at most over eight samples) and 1.83 ns at ff_cold, and a row holds eight samples at ss_hot.

**buck_off tested nothing at ff_cold** (design review, third minor list). BUCK_EN fell at a fixed time, after the
low side had already opened at that corner (gn_off_v 0 V). The bench now lowers BUCK_EN once GN has been high for
100 ns in all after the envelope step, and a row holds the inductor's current at that moment to at least 10 mA.
buck_off by `signoff sim`:

| Corner | il_off_ma | gn_off_v | lx_min_v |
|---|---|---|---|
| tt | 46.4 | 3.60 | -0.039 |
| ss_cold | 31.5 | 3.00 | -0.067 |
| ss_hot | 30.3 | 3.00 | -0.022 |
| ff_cold | 34.7 | 4.20 | -0.143 |

## Trim

**Icarus runs only once in an ngspice process**, so a second analysis with d_cosim hangs. The iq bench runs the
search circuit with the logic once at 27 C, then loads the same circuit without the logic in the same ngspice
process, with the found code on TRIM_PIN, and checks that Iq at the search point agrees within 1 %.

**Reset never reached the flops.** RST_N held low from t = 0 gave Icarus no falling edge. The bench pulses RST_N.

**trimcomp started too slowly** with L = 20 um mirrors: the 10 uA reference took 4.5 us to charge about 15 pF of
gate, and the first decisions read Iq high. The mirrors are L = 12 um. The iq bench first held RST_N low for 3 us
after TEST rose. trim_ctrl now waits at least six clocks after TEST rises before it samples TRIM_CMP, so a tester
may raise TEST with RST_N already high. The iq bench holds RST_N high from the start with no pulse at all, and TEST
low for the first four clock edges brings the logic to its reset state before TEST rises at 2 us. After the full
run on a770ccf, which raised TEST at 0.5 us after a power-on pulse of RST_N, the iq bench was changed to this
form, and `signoff sim signoff/sante.toml iq` at the four corners with six samples each gave the same 24 codes and
every Iq within 0.02 uA of that run. The full run on aee3a40 then read iq_trimmed 0.8922 to 1.138 mA, as before.

**trim_ctrl sampled TRIM_CMP with no synchroniser.** TRIM_CMP comes from an analog comparator with no timing
relation to CLK. TEST and TRIM_CMP now pass two flops each, and each bit takes four clocks: the trial code stands
two clocks before the first synchroniser flop takes TRIM_CMP, and two more pass through the synchroniser. At 2 MHz
DONE rises 12.0 to 12.5 us after TEST (14.13 us into the iq bench's search, whose transient is now 17 us instead
of 10).

**The iq bench clocked trim_ctrl twice per period.** Its analog-to-logic bridge had thresholds at 0.3 and 0.7 of
VCCD, and Icarus counts both 0 to unknown and unknown to 1 as rising edges, so the logic saw a 4 MHz clock. DONE
rose at 6.63 us instead of 12.63 us, and each bit had 0.5 us of settling, not the 1 us intended. The iq figures of
the corners-and-layout run (README, run on 3195878) come from that bench. The bridge now has one threshold at half
VCCD. The iq bench at tt with six samples (`signoff sim`) then read codes 11, 9, 12, 19, 14 and 14 and Iq from
0.8998 to 1.1126 mA, against codes 11, 9, 13, 19, 14 and 14 from the earlier logic with the same bridge.

**The last bit can follow the rail ripple.** In tt sample 3 at code 13, Iq/10 lies within the 680 kHz ripple's
swing of trimcomp's trip, so TRIM_CMP follows the ripple and the bit's decision depends on the ripple's phase at
the sample (code 12 in that run). The same happens at ss_cold sample 1 at code 12. Either code lies within half an
LSB of the target, and Iq stays within the row in both runs.

## Trim logic through the stock flow

`benches/trim_flow.sh` runs trim_ctrl through the stock ORFS flow on sky130hd (`flow/trim_ctrl/config.mk`, the
slang front end, 30 % utilisation, two threads), then times the routed design with OpenROAD at each corner with
that corner's Liberty alone, the flow's parasitics and a 5 % derate. The slow corner is ss_n40C_1v60. On this block
it gave less setup slack than ss_100C_1v60 (196.907 against 197.357 ns on the same routed design), and the kit
has no sky130hd library above 100 C, so 125 C is not timed. The fast corner is ff_n40C_1v95. Both corners use the
flow's one nominal parasitics file.

The clock is the tester's 2 MHz (500 ns). TEST, RST_N and TRIM_PIN arrive 0 to 50 ns after the clock edge and
TRIM_CMP 0 to 200 ns after it (trimcomp's decision budget), and the outputs must settle within 250 ns. These input
and output budgets are the design's own assumptions about the tester. On the synchronised logic synthesis gives 88 cells
(776 um2) with 15 flops, the die is 52.85 um square, and the worst hold path is the release of RST_N, whose least input delay is
zero. The flow mends it with hold buffers. `signoff sim signoff/sante.toml trim_flow` on the synchronised logic read
196.41 ns of setup slack, 0.117 ns of hold slack and no routing violation, in about 2.5 minutes on two threads.

## Benches and measures

**The loop-gain measure read the loop backwards.** The first formula, taken as published for Tian's probe, gave
-0.009 at DC on the known loop of `tests/cases/tian_known.sp`, whose loop gain is 90. The published form assumes
the series source and the current probe the other way round. The measure now forms Middlebrook's voltage and
current return ratios from the probe as drawn and combines them as T = (Tv·Ti − 1)/(Tv + Ti + 2). On the known
loop it gives 53.75 MHz and 24.23 degrees, as worked from the element values.

**Every deck ran its transient twice.** In batch mode ngspice runs the analysis again after a control section that
has already run it, and the second pass reported the parameter measures as failed. Each deck now ends with
`quit`.

**The first sine runs drifted with the time step.** With a 5 ns or 2 ns largest step the efficiency at tt read 76 %,
against 81 % at 1 ns and 0.5 ns, because the hysteretic loop's timing was resolved too coarsely. The switching
benches use a 1 ns step.

**The loop bench saw the macro disabled.** EN and the trim bit rose at 5 ns, so the operating point of the AC
analysis, taken at t = 0, had them low. The rig holds static inputs at their level from the start.

**Rail rejection read 11.5 dB at ss_hot and 2.5 V** (ripple deck, first full run). At VBAT 3.0 V the buck switched
near 0.9 MHz, and its 150 mV dips at VOUT leaked into the four-period window at 680 kHz. The ripple bench now runs
twice in one ngspice process, with and without the rail ripple, and takes the DFT of the difference, which gives
38.7 dB at the same point. `tests/cases/tone_difference.sp` holds a 30 mV tone at 0.9 MHz beside 1 mV caused by
the rail: the difference reads 26.02 dB, a single run 6.5 dB.

**Start-up read 7.9 us at tt while the output never stayed in the band.** The measure took the last exit from the
band before the end of a 10 us run, and the switching ripple left the band every cycle. The output must now stay
within the band for the last 1 us of a 13 us run, or the figure has no value.

**The switching benches started with current in the inductor.** sine, ripple, idle and resume took their
operating point with BUCK_EN high and VOUT held by `.ic`, which left 0.4 to 0.65 A in the inductor and VOUT near
6 V at the start (the design review's second minor list). BUCK_EN now rises 20 ns after t = 0 through its 1 kOhm,
so the operating point has both switches open. In the sine deck at tt (VBAT 3.6 V) the inductor then starts at
0 mA, VOUT dips to 2.07 V in the first 5 ns as the output stage leaves the forced operating point, is within
35 mV of the envelope by 20 ns, and stays below 3.50 V for the first 1 us. The figures hold: 79.38 % and 0.90 %
(sine at tt), 2.07 mA (idle at tt), 48.3 mA (resume at tt). A window after two envelope cycles instead of three
read 78.87 % against 79.38 %, so the sine bench keeps three cycles of settling.

**The whole-circuit runs on the extracted linamp were two to three times slower than on the schematic.** The
extraction lists every finger of an array as a device of its own: 587 devices in linamp, 200 of them in the output
stage, against the schematic's few devices with multipliers. ngspice evaluates each at every iteration, so matrix
loading and factoring grew with the count. The first 4 us of the ripple deck at tt and VOUT 2.5 V (one run of
the deck outside the project, two threads) took 149 s of analysis on the extraction as written, 60 s with its equal
fingers merged and 62 s on the schematic, with the same number of time points within 1 %. The LX edges of the two
extracted runs agree within 0.5 ns over the 4 us and the mean VOUT within 0.1 mV. `make extract` now writes
Magic's extraction (`signoff extract`) with each group of equal parallel fingers as one device with a multiplier
(`scripts/merge_parallel.py`, 197 devices), and `signoff/sante.toml` gives it to linamp as its extracted netlist;
signoff matches it with the schematic before it simulates it. Devices are merged only when model, nets and every
parameter agree, so the end fingers of an array, with their larger outer diffusion, stay apart, and every net and
capacitor is kept. `signoff/linamp.toml` still simulates its own extraction as written.

The first merge wrote the count as ngspice's m alone, and the full run on that netlist (`.ci/run` on 7ddf50c)
read iq_trimmed 0.8445 to 1.111 mA against 0.8798 to 1.131 mA in the run on c9ee846. That shift was not traced
sample by sample, but the netlist was wrong on its face: the kit's models divide each
mismatch sigma by sqrt(l·w·mult), and m does not set mult, so a merged group was drawn once with the mismatch of a
single finger, about ten times too much on the output stage's 90 fingers. The fingers of the extraction as written
are drawn one by one and average theirs out, and the schematic gives both m and mult. The merged devices now carry
mult as well as m, and the full run on 3195878 reads iq_trimmed 0.8923 to 1.138 mA. The ripple bench at tt on
the merged netlist (`signoff sim`, three runs side by side with two others on the machine's 8 cores) took 200, 562
and 642 s at 3.5, 1.5 and 2.5 V.

**The README's CPU times counted one analysis of each run.** Each deck ended with `rusage time`, which reports the
analysis time counted since the last analysis or reset began. The ripple deck runs twice, the loop and linamp decks
several times, so their figures were the last analysis alone: for the ripple deck at tt on the schematic, 189 s
printed against more than 400 s of CPU. The decks now end with `rusage`, whose elapsed time counts the whole run,
loading included, and `scripts/cpu_times.py` reads that. With one thread a run and no more runs than cores it is
about the run's CPU time.

## Start-up row (startup.settle_us) and the output impedance

The first cut missed the start-up row at tt. The buck's switching ripple at VOUT left the 50 mV band every cycle:
about -90 mV while the low side was on and +40 mV while the high side was on (startup deck at tt). The inductor
current ramps at VOUT/L = 0.25 A/us while the low side is on, and the linear stage's closed-loop output impedance
near Iq was 0.39 uH at tt and 0.60 uH at ss_hot, against the 0.16 uH of the design review's R7. The budget's
formula 1/(gm·UGF) leaves out about 13 pF of output-gate capacitance, and the output pair gave 30.4 mS at Iq
against the budget's 40 mS.

Attempts, with the output impedance at tt and ss_hot from the linamp block decks (no load, VOUT 2.5 V, 1 to
5 MHz), and the no-load phase margin:
1. Miller compensation with four times the input pair: 0.158 uH but 31.7 degrees with 1.8 pF. With 3.0 and 3.6 pF,
   0.183 and 0.196 uH, 46.9 and 52.0 degrees, and the falling slew down to 30.4 V/us. Not kept.
2. Cascoded (Ahuja) compensation into the folding cascodes as they were: 0.174 uH at tt and 0.279 uH at ss_hot
   with a double input pair and 3.0 pF, which met the start-up row at tt. The cascodes' own 1.1 to 1.3 mS sat in
   series with the capacitors, so the loop gain flattened near crossover: 4.4 dB of gain margin and a 5.3 dB
   closed-loop peak at 115 MHz. Not kept.
3. Miller compensation with MPO at L = 0.75 um, half its gate capacitance: 0.212 uH at tt and 0.344 uH at ss_hot
   with 3.0 pF. The loop rows held, but the start-up row was still missed (last exit at 12.85 us), so 0.21 uH is
   not enough in the whole circuit. Not kept.
4. Cascoded compensation with wide, short cascodes (400/0.5 um PMOS, 200/0.5 um NMOS), a double input pair, 3.5 pF
   from VOUT to each cascode source, MPO and its translinear partners at L = 0.75 um and MNO's unit finger at
   12 um: 0.118 uH at tt and 0.20 uH at ss_hot, about 10 dB of gain margin and no peaking. The start-up row is met
   at tt with the output in the band from 1.12 us on (startup deck at tt). The `linamp_block` bench reads
   0.119 uH at tt, 0.204 uH at ss_hot and 0.077 uH at ff_cold for this design, and the start-up row was still
   missed at ss_hot. Kept as the base of attempt 5.
5. Four 30/1 um native fingers a side in the input pair instead of two, the tail at 800 uA (437 um) and the
   folding sources at 610 um for about 570 uA each, so the cascode branches keep their 160 uA. The tail's
   reference is four times wider and carries four times the current (see the note on the trim codes below). The output pair, its
   gate capacitance and the compensation are unchanged. The output inductance falls to 0.106 uH at ss_hot and
   0.039 uH at ff_cold, and the start-up row is met at every corner. This is the design now, with the figures
   below.

The figures of attempt 5 come from single runs of the project's benches, each at the corner named. The attempt 4
column was run on the same benches before the change.

| Figure | Bench | Corner and point | Attempt 4 | Attempt 5 |
|---|---|---|---|---|
| lout_uh | linamp_block | tt | 0.119 | 0.061 |
| lout_uh | linamp_block | ss_hot | 0.204 | 0.106 |
| lout_uh | linamp_block | ff_cold | 0.077 | 0.039 |
| lout_uh | linamp_block | ss_cold | | 0.044 |
| slew_vus, rising and falling | linamp_block | ss_hot | 41.1 and 34.3 | 82.1 and 82.9 |
| slew_vus, rising and falling | linamp_block | ff_cold | 54.6 and 39.4 | 125.1 and 109.1 |
| bw_mhz | loop | ss_hot, 1.5 to 3.5 V | | 42.2 to 46.9 |
| bw_mhz | loop | ff_cold, 1.5 to 3.5 V | | 96.0 to 97.3 |
| pm_deg | loop | ss_hot, 1.5 to 3.5 V | | 101.2 to 103.8 |
| pm_deg | loop | ff_cold, 1.5 to 3.5 V | | 89.9 to 92.4 |
| pm_deg, load off | loop | ss_hot, 1.5 to 3.5 V | | 77.6 to 77.7 |
| pm_deg, load off | loop | ff_cold, 1.5 to 3.5 V | | 61.7 to 63.6 |
| pm_deg and gm_db, load off | loop | ff_cold, 3.5 V | 77.0 and 12.9 | 61.7 and 6.6 |
| bw_mhz | loop | tt and ss_cold, 1.5 to 3.5 V | | 65.5 to 72.9 |
| pm_deg | loop | tt and ss_cold, 1.5 to 3.5 V | | 89.9 to 92.6 |
| pm_deg, load off | loop | tt and ss_cold, 1.5 to 3.5 V | | 67.6 to 71.0 |
| psrr_db | ripple | ss_hot, 1.5 to 3.5 V | | 43.8 to 45.7 |
| irail_ma | idle | tt | | 2.52 |
| iq_ma, six samples | iq | tt | 0.903 to 1.114 | 0.882 to 1.130 |
| iq_ma, six samples | iq | ss_cold and ss_hot | | 0.896 to 1.143 |
| iq_ma, six samples | iq | ff_cold | | 0.883 to 1.162 |
| settle_us | startup | tt, ss_cold, ss_hot, ff_cold | | 0 at each |
| vout_peak_v | startup | tt, ss_cold, ss_hot, ff_cold | | 2.528, 2.522, 2.523, 2.548 |
| eff_pct | sine | ss_hot, VBAT 3.0 V, VRAIL 4.75 and 5.25 V | | 68.6 and 63.7 |
| err_pct | sine | ss_hot, VBAT 3.0 V, VRAIL 4.75 and 5.25 V | | 0.78 and 0.77 |
| eff_pct and err_pct | sine | tt, VBAT 3.6 V, VRAIL 5.0 V | | 78.6 and 0.45 |
| il_low_ma | resume | tt, VBAT 3.0 V | | 48.3 |

At ss_hot the output stays between 2.471 and 2.503 V from 3 us to the end of the start-up run, against the
50 mV band. That span was read from the same deck with two `meas` lines added by hand, which are not in the
project. The change costs about 0.5 mA of rail current (2.52 mA in the idle deck at tt, against 2.03 mA in the
last full run), and 0.7 pp of efficiency at ss_hot with VBAT 3.0 V and VRAIL 5.25 V (63.7 % against 64.4 %).
The gain margin with the load off falls to 6.6 dB at ff_cold and 3.5 V. Note that the loop rows are judged on
the schematic, so the drawn block must be checked against the same margins once it is extracted.

Earlier tries in the block decks, not kept: a 600 uA tail gave 0.29 and 0.45 uH but a rising slew of 36 V/us and
0.2 mA more rail current. Output devices at L = 0.75 um with Miller compensation gave 0.27 and 0.44 uH, but the Iq
sense then read 16.5 % low with ITRIM at 1 V.

**Budgets that the design does not follow.** The output pair gives 27.7 mS at Iq at tt and 21.5 mS at ss_hot
against the architecture's 40 mS. The output impedance now follows the output-gate capacitance over the product
of the input pair's and the output pair's transconductances, so that line of the budget no longer describes the
design. Iq moves by 4.6 % over 4.75 to 5.25 V against the budget's 3 % share for supply, which brings the Iq
budget to about 22.6 % against 25 %. The iq bench holds the row itself. The buck's battery lockout rises at 2.17 to 2.79 V over the
corners (2.48 V at tt) with 157 to 176 mV of hysteresis (drivers bench), against about 2.7 V in the plan, and
hyscomp takes 16 to 31 ns at 2 mA of overdrive against 20 ns (hyscomp_block bench, VOUT 1.5 to 3.5 V).

**A loop bench that stopped at 100 MHz could not measure the unloaded loop at the cold corners**, whose closed-loop
bandwidth reaches 80 to 140 MHz. The loop bench sweeps to 1 GHz, with 1000 points a decade throughout, and a
figure whose crossing is outside the sweep is printed as nan so that it cannot void the others.

**The efficiency figure jumped by 11 points between two designs whose Iq differed by 1 %** (sine deck at tt,
VBAT 3.6 V). The battery power was taken behind the 0.1 Ohm wiring, whose 10 uF decoupling has a 1 us time
constant, so the capacitor's charge change across the 2 us window counted as battery power. The inductor's stored
energy also differs between the ends of the window, because the buck is not locked to the envelope. The battery
power is now taken at the pin, and the change of the inductor's stored energy is taken off the input
(`tests/cases/power_known.sp` checks both). The same design then reads 79.3 % at tt.

**The start-up row was lost again with the buck-side repairs.** In the full run on the extracted linamp the
startup bench gave no value at any corner. At tt the output stepped by -57 and +88 mV at the buck's switch changes
and last left the 50 mV band at 12.88 us of the 13 us run. The same bench at tt, on the schematic linamp, met the
row with the driver and switches of the fifth attempt swapped back in, and missed it with those of the repairs,
so the cause was in gatedrv or pswitch. Two faults were found in the waveforms of that run.

- The reverse-current detector tripped for about 4 ns at every high-to-low transition, while GP rose and drew the
  switched well down. The raw detector output also closed the damping switch at once, so the damping switch
  closed in the dead time with LX halfway down and put a -60 mV step on VOUT. The damping switch now takes its
  reverse-current term from the high-side block latch, which sets only while the comparator still requests the
  high side, so a trip after the request has ended no longer reaches it.
- With that fixed, the LX clamp of 2400 um coupled LX's hard-switched rising edge (4 V in 0.4 ns at the
  low-to-high transition) into VOUT through its gate and well, a +100 mV then -60 mV step. Without the clamp the
  output stayed within 2.4835 to 2.5058 V after 3 us, with a 600 um clamp within 2.4835 to 2.5178 V. The clamp
  is now 600 um.

The startup bench on the extracted linamp then reads 0 us at tt, ss_cold, ss_hot and ff_cold, with peaks of
2.531, 2.524, 2.525 and 2.556 V (`signoff sim` of that bench at each corner, one at a time).

The output cascodes of linamp were found out of saturation at 125 C (see "Output inductance of linamp at 125 C"
under Crossed corners). With that repair the startup bench on the extracted linamp reads 0 us at tt, ss_cold,
ss_hot and ff_cold in single runs, with the output in the band from 1.11 to 1.63 us, so the row is met again
with the buck-side repairs in place. The full run on commit c9ee846 read 0 us at every corner, on the
detectors' replica readout that was withdrawn after it; the full run of the design now had not finished when this
was written.

## Power-up

**The level shifters held their last state when VCCD was lost** (design review R10). With the input high and then
VCCD and the input removed, neither pull-down was on and the PMOS latch kept OUT high: out_lost_v read 5.0 V on
the rail copy and 3.6 V on the battery copy (lvlshift bench at tt, first cell). Each shifter now carries its own
VCCD-loss reset. A chain of one diode and ten PMOS gated by VCCD pulls a node up when VCCD is absent, an NMOS
gated by VCCD holds it low otherwise, and the node pulls the latch's nb side low. The same bench then reads
out_lost_v of a few nV at tt, ss_cold, ss_hot and ff_cold, and the shifter still reads 100 % high at VCCD 1.6 V
at ss_cold.

The reset costs a static current from VHI while VCCD is up, because no static stage in the 5 V domain can invert
a 1.6 V signal without a pull-up. The bench's ivhi_na reads 49 nA at tt, 28 nA at ss_cold, 48 nA at ss_hot and
79 nA at ff_cold (5.25 V), in either state of the input. The kit's models bin the 5 V devices up to L = 8 um, so
the chain is ten devices of 0.42/8 um in series rather than one long device. The bench exercises a rail copy at
the corner's rail and a battery copy at the corner's battery (3.0 V at the slow corners).

**The rail back-fed the battery through MPH** (design review R9). GP's off level was VBAT, so with a flat battery
MPH conducted from LX, held at VOUT by the damping switch and the inductor, into the battery pin. The backfeed
bench (whole circuit, ENV through renv, 50 Ohm, VRAIL, VCCD, EN and BUCK_EN up) read at tt on the landed circuit:

| Battery, envelope | Into the battery | From the rail |
|---|---|---|
| 0 V, 2.5 V | 311.7 mA | 362.7 mA |
| 2.0 V, 3.5 V | 74.7 mA | 146.0 mA |

GP's last driver stage now returns to the switched well, max(VBAT, LX), which gatedrv and pswitch share through a
new WELL port, so MPH stays off whenever LX is above VBAT, powered or not. Both devices of the reverse-current sense
pair sit in the same well, so the sense device's source junction on LX never forward-biases into a well at VBAT.
The same bench now reads, at tt, ss_cold, ss_hot and ff_cold, -2 to -15 nA for a flat battery (a leak out of the
pin) and -0.042 to -0.057 mA for a 2.0 V battery (the drivers' own draw), with 51.2 mA and 71.2 to 71.3 mA from the
rail, which is the load plus the quiescent current.

## Crossed corners

`make crossed` runs every block bench once at eight crossed corners and writes `doc/crossed_corners.md`.
The table was last written after linamp's loop, replica and layout were reworked, with the threshold bench added.
There every row is met except lout_fast at ff_hot_low, sf_hot, fs_hot and ss_hot_rc_low (0.090 to 0.095 uH, see
below), and the rail_monitor rows at ss_hot_rc_low and ff_cold_rc_high, where RAIL_OK rises below the ramp's 3.6 V
floor and not at all up to 5.0 V (see Bias). The threshold rows through the real replica hold at all eight, from
9.20 to 11.16 mA rising and -8.50 to -11.56 mA falling over their samples and levels, and zero_current_left holds at
all eight.
Five cases failed there. All five are repaired as follows, with linamp's output inductance at 125 C under its own
heading. The detectors' repair at ss, -40 C and a 4.2 V battery was withdrawn once and stands again since the
sixth attempt, which lengthened the zero-current blanking.

**trimcomp's target source gave 87 uA at sf** (trimcomp_block at sf_cold and sf_hot, which run at 27 C and 5.0 V).
TRIM_CMP was high from the ramp's 90 uA start. The PMOS switch that passed bias's IB_TRIM sink into the reference
diodes (xmsw) had its source two PMOS diode drops below the rail, at 1.77 V, and its body on VRAIL. At sf its
threshold rose to 1.59 V, so the switch was nearly off and dropped 1.6 V. IB_TRIM sat at 0.16 V, bias's cascode and
mirror (xmtrimc, xmtrim) ran in triode, and the reference leg carried 8.59 uA instead of 10 uA. Every copy fell by
the same 14 %, to 85.9 uA from xmo1 and 1.30 uA from xmh. These are operating points of a copy of the bench's
circuit at sf, 27 C and 5.0 V, with 90 uA sunk and TEST held high. At ss the switch already dropped 0.46 V and left
the cascode 0.33 V of drain voltage. The switch is now an NMOS gated by en, with about 3 V of gate drive at every
corner, and IB_TRIM sits within 7 mV of the cascode diode's gate (1.70 V at sf). bias is unchanged.

| Corner | trip_ua | decide_ns |
|---|---|---|
| tt | 101.67 | 40.9 |
| ss_cold, ss_hot | 101.64 | 48.9 |
| ff_cold | 101.70 | 35.3 |
| ss_cold_high | 101.63 | 48.8 |
| ff_hot_low | 101.71 | 35.3 |
| sf_cold, sf_hot | 101.61 | 40.8 |
| fs_cold, fs_hot | 101.73 | 41.0 |
| ss_hot_rc_low | 101.62 | 38.6 |
| ff_cold_rc_high | 101.71 | 42.6 |

The figures are from trimcomp_block at each corner, with temperature and rail held at 27 C and 5.0 V.

**The rail_monitor ramp did not reach RAIL_OK's falling trip at ff, 125 C and low resistors** (ff_hot_low). RAIL_OK
rose at 3.92 V and fell at 3.79 V, below the ramp's 3.8 V floor, which had been set from the locked corners. The
bench was wrong and the circuit was not. Every rising trip stays below the 4.75 V minimum rail, and linamp holds
its output at the lowest trips. With the rail at 3.9 V, linamp_block on the schematic reads an offset of -2.1 mV at
ff_hot_low, -0.8 mV at ss_hot_rc_low and -2.7 mV at fs_hot, with 46 V/us of slew or more. The slow ramp now starts
at 3.6 V, 190 mV below the lowest falling trip, and a run takes 5.2 to 8.1 s of analysis over the twelve corners
against 4.7 to 6.4 s before. Note that the trip spreads from 3.92 to 4.71 V over the twelve corners against the
plan's 4.3 V, and the rising trip at ss_cold_high and ff_cold_rc_high is 35 to 49 mV below the minimum rail.

| Corner | rail_ok_rise_v | rail_ok_fall_v | rail_ok_hys_mv | ramp_edges |
|---|---|---|---|---|
| ss_cold_high | 4.701 | 4.557 | 144 | 1 |
| ff_hot_low | 3.921 | 3.793 | 128 | 1 |
| sf_cold | 4.656 | 4.498 | 158 | 1 |
| sf_hot | 4.407 | 4.264 | 143 | 1 |
| fs_cold | 4.291 | 4.159 | 132 | 1 |
| fs_hot | 4.053 | 3.924 | 128 | 1 |
| ss_hot_rc_low | 3.936 | 3.823 | 113 | 1 |
| ff_cold_rc_high | 4.715 | 4.556 | 158 | 1 |

The figures are from rail_monitor at each crossed corner. The locked corners are under Bias.

**The drivers' battery sweep did not reach the lockout at sf and 125 C** (sf_hot). The lockout fell at 1.76 V
there, below the sweep's 1.8 V floor, which had been set from the locked corners (lowest fall 2.01 V at ss_hot).
The measures failed, so the bench gave no figure at that corner, the dead time and detector rows included. The
bench was wrong, because its sweep must cover the lockout's trips at every corner. It now goes down to 1.6 V at
the same slopes, and its top of 3.2 V stays above the highest rise (2.92 V in a mismatch sample at fs_cold). The
lowest fall of any sample is 1.74 V, at sf_hot. The sweep adds 4.5 us to the coarse-step run.

| Corner | uvlo_fall_v | uvlo_rise_v | uvlo_hys_mv |
|---|---|---|---|
| tt | 2.318 | 2.485 | 166 |
| ss_cold | 2.611 | 2.787 | 176 |
| ss_hot | 2.007 | 2.164 | 157 |
| ff_cold | 2.491 | 2.659 | 168 |
| ss_cold_high | 2.604 | 2.787 | 183 |
| ff_hot_low | 1.894 | 2.039 | 145 |
| sf_cold | 2.380 | 2.544 | 164 |
| sf_hot | 1.763 | 1.909 | 145 |
| fs_cold | 2.716 | 2.899 | 183 |
| fs_hot | 2.122 | 2.287 | 165 |
| ss_hot_rc_low | 2.062 | 2.214 | 152 |
| ff_cold_rc_high | 2.453 | 2.626 | 173 |

The figures are from the drivers bench at each corner. At sf_hot the bench now reads a dead time of 3.51 to
3.70 ns, a reverse-current trip of 7.79 mV (5.02 to 10.64 mV over the eight samples) and -6.46 mA left at a
zero-current stop (-11.10 to -4.44 mA), all within their rows. Note that the lockout falls anywhere from 1.76 to
2.72 V over the twelve corners against the plan's 2.7 V. That spread is gatedrv's own and is not changed here.

**The detectors miss their rows at ss, -40 C and a 4.2 V battery** (drivers bench at ss_cold_high, eight
samples). The reverse-current trip fell below VBAT in five samples (-2.11 to 3.13 mV, nominal 0.36 mV), which is
the chatter case of the first landing, and the zero-current stop left -13.4 to -23.7 mA (nominal -16.4 mA, with LX
at 5.56 mV when zpos rose). Each detector was a common-gate stage on a 25 uA mirror load, read by a logic
inverter. The stage balances with its sense node at the reference diode's voltage, but the inverter switches near
half the battery, so LX had to pull the sense node across that gap through the stage's finite gain. The gap, and
with it the offset, grows with the battery. A DC sweep of the detector sections alone (nominal, LX in 50 uV steps,
a deck outside the project) showed it at ss_cold_high. The inverter switched with zsense at 1.94 V against zref
at 1.10 V and LX at 4.82 mV, and the reverse-current trip sat at -0.57 mV. The same sweep gave 0.14 mV and
4.34 mV at tt. The width offsets of both pairs had been set against this error at 3.0 and 3.6 V.

In the repair each sense node is read by a scaled copy of its own reference branch instead of an inverter. xmn_zpos_b has
the W/L of an eighth of xmnzref and takes an eighth of the bias current from pbias, so it pulls zpos_b down once
zsense passes zref. xmp_rpos_b does the same for rsense against rref. At the trip both branches of a pair then
sit at the same drain voltages, and the width offset alone sets the trip. Note that this turns the sign of the
zero-current offset round. The wider reference device had cancelled part of the inverter's error, and alone it
gives a negative trip, so the sense device is now the wider one (40.8 against 40 um). The zero-current pair and
its loads were made larger against mismatch. The reverse-current pair keeps its 37:40 um widths.

Static trips from the same DC sweep, nominal, with the sigma of 16 mismatch draws of that deck in parentheses
(its draws are not the bench's samples):

| Static trip, mV | tt | ss_cold_high | ff_cold_rc_high |
|---|---|---|---|
| zero-current, inverter readout | 0.14 (1.46) | 4.82 (1.39) | 0.61 (1.42) |
| zero-current, replica readout | 1.17 (0.76) | 1.03 (0.75) | 0.93 (0.75) |
| reverse-current, inverter readout | 4.34 (1.77) | -0.57 (1.79) | 2.76 (1.80) |
| reverse-current, replica readout | 9.01 (1.77) | 8.69 (1.80) | 8.30 (1.80) |

Attempts, on the switching part of the drivers deck run outside the project with the bench's corner and mismatch
settings (nominal and its eight samples) unless a `signoff sim` run is named:
1. Replica readers at L = 2 um with the old pairs. The static zero-current trip went to -1.5 mV at ss_cold_high
   (DC sweep), the sign turn described above.
2. The zero-current pair turned round (20.6 against 20 um, loads 8/2 um). At ss_cold_high LX read 3.67 mV
   nominal and the stop left -8.1 to -18.6 mA. The DC draws gave a sigma of 1.55 mV, to which the loads and the
   pair contribute about equally.
3. The pair at 41.2 against 40 um and L = 2 um, loads 16/4 um. The DC sigma fell to 0.87 mV, but the stop left
   -11.2 to -15.9 mA at ss_cold_high and -11.0 to -12.9 mA nominal over all twelve corners. zsense lagged LX by
   about 50 ns, because the larger devices and the 10 um2 replica input load the node.
4. The pair at 40.4 against 40 um. Every row was met (`signoff sim` of drivers at tt, ss_cold_high and
   ff_cold_rc_high with samples and at the other corners without). The stop left -9.2 to -12.8 mA at tt,
   -8.8 to -13.5 mA at ss_cold_high and -8.7 to -13.7 mA at ff_cold_rc_high, -9.6 to -10.9 mA nominal elsewhere.
5. Replica inputs of 1.25/0.5 um cut the lag by about a quarter (-10.27 to -8.08 mA at tt, nominal), with the
   static trip within 0.1 mV of attempt 4. The pair went to a 2 % offset to bring the static trip back to about
   1 mV. This was the repair withdrawn below. Loads of 8/2 um cut the lag further (-7.23 mA at tt) but raised the DC sigma to
   1.07 mV, so they stay at 16/4 um.

Figures of the withdrawn repair (`signoff sim` of drivers, eight samples in parentheses where run):

| Corner | zcd_trip_mv | zcd_left_ma | rcd_trip_mv | dead_ns |
|---|---|---|---|---|
| tt | 3.89 (3.43 to 5.07) | -9.4 (-11.9 to -8.4) | 11.61 (9.02 to 14.46) | 2.83 to 3.19 |
| ss_cold | 4.05 | -10.1 | 9.14 | 2.97 to 3.55 |
| ss_hot | 6.40 | -9.5 | 12.86 | 4.36 to 4.90 |
| ff_cold | 2.64 | -8.7 | 10.82 | 2.06 to 2.24 |
| ss_cold_high | 3.18 (2.69 to 4.31) | -9.8 (-13.0 to -8.5) | 10.08 (7.70 to 12.87) | 2.23 to 2.43 |
| ff_cold_rc_high | 2.78 (2.29 to 3.92) | -9.2 (-12.5 to -7.7) | 9.95 (7.39 to 12.85) | 2.06 to 2.24 |
| ff_hot_low | 4.96 | -8.3 | 13.23 | 3.90 to 4.37 |
| sf_cold | 2.79 | -8.6 | 9.91 | 2.38 to 2.61 |
| sf_hot | 4.16 | -8.1 | 13.75 | 3.51 to 3.70 |
| fs_cold | 3.56 | -10.1 | 9.80 | 2.39 to 2.86 |
| fs_hot | 5.61 | -9.7 | 13.46 | 3.54 to 3.95 |
| ss_hot_rc_low | 5.89 | -8.9 | 13.30 | 4.36 to 4.90 |

The crossed run (`signoff sim` of drivers at the eight crossed corners, without samples) reported the three rows as
not measured, because the battery sweep at sf_hot then stopped at 1.8 V and found no lockout trip. The sweep now
goes down to 1.6 V (see above), but this run predates that change. The detector figures at sf_hot are in the
table, and the sf_hot figures in the note on the battery sweep are from the inverter readout. The planted fault (the reverse-current pair's widths swapped) still
fails reverse_current_trip at tt, with -6.91 to -1.55 mV over the samples and -4.31 mV nominal.

The reverse-current trip then sat higher than with the inverter readout (11.61 mV nominal at tt against 6.85 mV),
because the inverter's error no longer took about 4.7 mV off the 37:40 um width offset (static 9.01 against
4.34 mV at tt). MPH therefore opened on a larger residual reverse current, and on the resume bench at tt
(`signoff sim --schematic`, battery 3.0 V) LX rose 0.680 V above the battery against 0.635 V with the inverter
readout. With the pair at 38.5:40 um (3.75 %) the drivers bench read a reverse-current trip of 7.51 mV at tt
(4.94 to 10.31 mV over the eight samples) and 6.36 mV at ss_cold_high (3.98 to 9.11 mV), with the zero-current
figures unchanged (-9.4 mA at tt, -11.9 to -8.4 mA over the samples; -9.8 mA at ss_cold_high, -13.0 to -8.5 mA).
The resume bench read 0.647 V at tt and 0.681 V at ss_hot on the extracted linamp. The rcd_trip_mv column of the
table above is from the 37:40 um pair.

The repair did not keep the disable case of the design review (R11). buck_off_lx read -0.012 V at tt and
-0.017 V at ss_hot (`signoff sim` of buck_off on the schematic linamp), but the full run (`.ci/run` on the commit
that carried it) read -0.693 V at ff_cold against at least -0.3 V: the low side opened with current still flowing
forward after BUCK_EN fell, and LX fell to MNL's body diode. The replica reader pulls zpos_b up with about 3 uA
instead of a logic PMOS, so zpos can still be high from the last stop when the next low-side period begins, which
is the likely cause, not confirmed by a run. With the inverter readout and the same linamp, buck_off at ff_cold
reads -0.074 V (`signoff sim` of buck_off at ff_cold), so the readout is what moved it. The repair was withdrawn, and gatedrv is back to the inverter readout
and the 37:40 um reverse-current pair. Any new repair had to hold buck_off at every corner beside the drivers rows.

**Sixth attempt: the replica readout with a longer blanking.** The replica readout and the 38.5:40 um
reverse-current pair were brought back. `signoff sim` of buck_off at ff_cold then read -0.016 V on the schematic
linamp and -0.693 V on the extracted linamp, so only the extracted run shows the miss. A copy of that run's deck
with the detector nodes saved gave the cause, and the guess above was wrong. zpos was low when the last low-side
period began. BUCK_EN fell about 7 ns into a high-side period with 18 mA in the inductor, too little to slew LX
within the dead time, so MNL closed with LX still at the battery and pulled it down itself. The edge coupled into
zref through xmnzsense's gate (0.99 V down to 0.89 V) just as gn_low released the clamp. The sense device then
carried less than its load for a moment, and zsense rose to 1.17 V, above zref for about 4 ns after the edge. The
inverter readout switches near 2.1 V and never saw this, but the replica reader did. blank2, behind two long-L
inverters, rose only 2 ns after gn_high at ff_cold, so zset opened the low side with LX at -6 mV, and LX fell to
MNL's body diode while the 18 mA decayed.

Three changes to gatedrv mend it:
- blank1 now falls on about 12 uA from the bias (xmn_blanks, half of xmnbias) instead of through a long-L NMOS.
  blank2 then rises 7.0 to 7.2 ns after gn_high at ff_cold (the same copy of the deck), and the blanking follows
  the bias current rather than the corner's gate delay.
- xmnzhold holds zsense low while blank1 is high, so zsense is released only once the edge and zref have settled.
- xmp_zreset pulls zpos_b to the battery while blank2 is low, so a stop cannot leave zpos high into the next
  low-side period through the reader's 3 uA pull-up.

With the first and third change alone, the same copy of the deck read -0.019 V. zsense still crossed zref after
the edge and fell back below it 1.5 ns before blank2 rose, and xmnzhold was added against that thin margin.

| Run (`signoff sim`) | Corner | Figure |
|---|---|---|
| buck_off, extracted linamp | tt, ss_cold, ss_hot, ff_cold | buck_off_lx -0.012, -0.009, -0.018, -0.018 V |
| resume, extracted linamp, battery 3.0 V | tt | lx_overshoot 0.642 V, resume_switching 48.0 mA |
| resume, extracted linamp, battery 3.0 V | ss_hot | lx_overshoot 0.681 V (0.6811), resume_switching 48.4 mA |

| Corner (drivers bench) | zcd_trip_mv | zcd_left_ma | rcd_trip_mv | dead_ns |
|---|---|---|---|---|
| tt | 3.93 (3.41 to 5.12) | -9.4 (-12.0 to -8.4) | 7.51 (2.19 to 10.96) | 2.82 to 3.19 |
| ss_cold | 4.08 | -10.2 | 6.17 | 2.97 to 3.55 |
| ss_hot | 6.46 | -9.6 | 8.98 | 4.36 to 4.90 |
| ff_cold | 2.66 | -8.8 | 6.57 | 2.07 to 2.24 |
| ss_cold_high | 3.21 (2.67 to 4.35) | -9.9 (-13.1 to -8.4) | 6.36 (1.07 to 9.85) | 2.23 to 2.43 |
| ff_cold_rc_high | 2.80 (2.27 to 3.95) | -9.2 (-12.6 to -7.7) | 6.23 (0.85 to 9.74) | 2.07 to 2.24 |
| ff_hot_low | 5.00 | -8.4 | 8.93 | 3.90 to 4.37 |
| sf_cold | 2.81 | -8.7 | 6.25 | 2.38 to 2.61 |
| sf_hot | 4.20 | -8.1 | 9.02 | 3.52 to 3.70 |
| fs_cold | 3.59 | -10.2 | 6.32 | 2.39 to 2.86 |
| fs_hot | 5.66 | -9.8 | 8.96 | 3.55 to 3.95 |
| ss_hot_rc_low | 5.94 | -8.9 | 8.95 | 4.36 to 4.90 |

The figures are from `signoff sim` of drivers at each corner, with the bench's eight samples in parentheses at tt
(`signoff/sante.toml`) and at ss_cold_high and ff_cold_rc_high (`signoff/crossed/sante_crossed.toml`), and without
samples elsewhere. The nominal figures at tt and ss_cold_high are within 0.05 mV and 0.1 mA of the fifth attempt's
with the 38.5:40 um pair, so the blanking hardly moves the trips. The sampled reverse-current trips spread further
than before (2.19 against 4.94 mV lowest at tt). The pair is unchanged, and the likely reason is that the three new
devices shift the fixed-seed draws of the devices after them in the netlist, which was not checked. The lowest
sampled trips, 0.85 mV at ff_cold_rc_high and 1.07 mV at ss_cold_high (sample 7 in both), meet the row with little
margin.

The lx_overshoot row stays missed (see Power-up), at 0.642 V at tt and 0.681 V at ss_hot against the fifth attempt's
0.647 and 0.681 V. The planted fault (the reverse-current pair's widths swapped, its patch moved to the new line
numbers) fails reverse_current_trip at tt, with four of the eight samples below VBAT (-5.42 to 3.15 mV) and -0.21 mV
nominal (`signoff sim` of drivers at tt on a copy of the tree with the patch applied). The sine bench at ss_hot with a
3.0 V battery, which has the zero-current stops that the blanking touches, reads lx_overshoot_sine -0.016 V and an
efficiency of 68.5 % at VRAIL 4.75 V and 63.6 % at 5.25 V (`signoff sim` of sine at ss_hot, nominal, extracted
linamp). Its mismatch samples were not run.

The sixth attempt succeeded: every drivers row and buck_off_lx are met at every corner above. `make crossed` on
this design (`doc/crossed_corners.md`, 22.8 minutes on the machine's 8 cores, linamp extracted with its equal fingers
merged) then met every row of every block bench at the eight crossed corners, the drivers rows with their eight
samples included, except lout_fast at the four corners whose battery is below 4.2 V (see Output inductance of linamp
at 125 C below). The lowest sampled reverse-current trip there is 0.83 mV (sf_cold, sample 7) and the
worst zero-current stop -13.1 mA (fs_cold, sample 6).

### Output inductance of linamp at 125 C

The step that the buck's switch changes leave at VOUT is about L_out·VBAT/L, so the 50 mV start-up band allows
0.12 uH at a 3.0 V battery, 0.10 uH at 3.6 V and 0.08 uH at 4.2 V. Before the repair below, linamp_block on the
extracted linamp read 0.142 uH at fs_hot (fs, 125 C, VRAIL 5.0 V, VBAT 3.6 V), 0.124 uH at sf_hot (sf, 125 C, 5.0 V,
3.6 V) and 0.135 uH at ff_hot_low (ff, 125 C, 4.75 V, 3.0 V).

**Cause.** Iq did not drift: at code 16 linamp_block read 1.039, 1.015 and 1.016 mA at fs_hot, sf_hot and
ff_hot_low. The cascodes that drive the output gates left saturation instead. The output devices' gate-source
voltages at Iq fall with temperature (MPO 1.056 V at tt, 0.806 V at fs_hot), and gate_p and gate_n follow them,
while the narrow cascode bias diodes hardly move (xmbcpd 1.82 V at tt, 1.71 V at fs_hot). The drain-source
margin above saturation of xmcascr and xmmircr then reads:

| Corner | xmcascr | xmmircr | L_out, schematic |
|---|---|---|---|
| tt | +0.31 V | +0.29 V | 0.059 uH |
| ss_cold, ff_cold | +0.48 to +0.58 V | +0.42 to +0.52 V | 0.038 to 0.043 uH |
| ss_hot | +0.05 V | +0.07 V | 0.104 uH |
| sf_hot | +0.09 V | -0.06 V | 0.111 uH |
| fs_hot | -0.08 V | +0.14 V | 0.121 uH |
| ff_hot_low | -0.03 V | -0.01 V | 0.117 uH |

A cascode in triode no longer keeps the compensation node apart from the output gate, and the output
inductance rises where it happens. At 125 C the input pair's gm also falls to 3.8 to 3.9 mS a side (4.7 mS at tt) and
each output device's gm to 10.6 to 12.1 mS (13.6 to 13.9 mS at tt), and the extracted gate wiring adds 0.62 pF to
gate_p and 0.54 pF to gate_n, about 15 % on the schematic figure. The unloaded loop's unity-gain frequency of the
extracted linamp falls from 90.5 MHz at tt and 121.7 MHz at ff_cold to 65.0 MHz at ss_hot, 76.0 MHz at sf_hot,
56.9 MHz at fs_hot and 70.5 MHz at ff_hot_low.

The margins, gm figures, unity-gain frequencies and schematic L_out in this section come from a block deck run by
hand, which is not in the project. It holds linamp_block's circuit at 2.5 V with the load open, opens the loop
with a voltage source in series with VSENSE, and reads the loop gain and the output impedance at 100 points a
decade. Its L_out agrees with the bench to 1 %.

Attempts, with the block deck's schematic L_out at sf_hot, fs_hot and ff_hot_low unless stated:
1. A narrower PMOS cascode diode (xmbcpd 2/2 um) to give the folding sources more room, which was the wrong
   direction: xmcascr fell further into triode and L_out rose to 0.140 uH at ss_hot. Not kept.
2. Wider cascode diodes, xmbcpd 6/2 um, with xmbcnd and xmbcp 3/2 um, so that casc_p rises and casc_n falls by
   about 0.12 V. Every cascode stays saturated at the hot corners (+0.05 V or more), the folding sources keep
   +0.30 V and the low-side mirror +0.16 V at ss_cold. L_out fell to 0.100, 0.101 and 0.101 uH, but Iq at code 16
   fell to 0.913 mA at tt, because casc_p also sets the drains of the trim DAC. With xmtrimfix at 41.3 um instead
   of 39.6 um code 16 gives 0.995 mA at tt again, and L_out reads 0.094 uH at each of the three corners and
   0.097 uH at ss_hot. With the 15 % that the extraction adds, that is still above 0.10 uH. Kept as the base of the next.
3. Six native fingers a side in the input pair instead of four: 0.075 uH, but the unloaded phase margin in the
   block deck fell to 59.5 degrees at tt and 51.7 degrees at ff_cold (69.5 and 64.0 before). Eight fingers gave
   0.066 to 0.067 uH and 39.1 degrees at ff_cold. Not kept.
4. A 1 mA tail with the folding sources at 706 um: 0.080 uH, but Iq at code 16 rose to 1.116 mA at tt, the rail
   current by 0.3 mA, and the tail share of the branch current grows, which spreads the trim codes (see the note
   on the trim codes under Linear amplifier). Not kept.
5. Six fingers a side with the compensation capacitors at 30 by 38 um: 0.077 uH and the phase margin back to
   73.9 degrees at tt and 67.8 degrees at ff_cold. The kit's MIM generator draws no plate longer than 30 um, so LVS
   found 30 by 30 um plates. Not kept.
6. Six fingers a side and three 30 by 29 um plates a side (5.2 pF instead of 3.5 pF): 0.078 uH at fs_hot and
   0.079 uH at ss_hot, with 79.2 degrees at tt and 74.2 degrees at ff_cold in the block deck. This is the design
   now, with attempt 2's bias and xmtrimfix.

`make crossed` holds lout_fast (0.08 uH, the limit at a 4.2 V battery) at every crossed corner, so it reports
that row missed at sf_hot, fs_hot, ff_hot_low and ss_hot_rc_low (0.090, 0.095, 0.092 and 0.092 uH in the
last `make crossed`, with the output RC and four compensation plates), whose batteries are 3.6, 3.6, 3.0 and 3.0 V. Their step limits are 0.10, 0.10, 0.12 and 0.12 uH, which those figures
meet. At the two crossed corners with a 4.2 V battery (ss_cold_high and ff_cold_rc_high) lout_fast is met.

The figures of the design, from the project's benches on the extracted linamp, each at the corner named:

| Figure | Bench | Corner | Before | Now |
|---|---|---|---|---|
| lout_uh | linamp_block | fs_hot | 0.142 | 0.092 |
| lout_uh | linamp_block | sf_hot | 0.124 | 0.088 |
| lout_uh | linamp_block | ff_hot_low | 0.135 | 0.090 |
| lout_uh | linamp_block | ss_hot | 0.120 | 0.092 |
| lout_uh | linamp_block | ff_cold | | 0.036 |
| lout_uh | linamp_block | tt, ss_cold | | 0.056, 0.040 |
| iq_ma, code 16 | linamp_block | fs_hot, sf_hot, ff_hot_low | 1.039, 1.015, 1.016 | 1.007, 1.030, 0.998 |
| slew_vus, rising and falling | linamp_block | all seven above | | 55.9 to 80.9 |
| bw_mhz | linamp_loop | tt, ss_cold, ss_hot, ff_cold | | 53.5, 58.1, 37.0, 77.8 |
| bw_mhz, 50 Ohm | loop | tt, ss_cold, ss_hot, ff_cold, 1.5 to 3.5 V | | 53.7 to 59.4 at tt and ss_cold, 37.1 to 37.3 at ss_hot, 78.5 to 79.8 at ff_cold |
| pm_deg, 50 Ohm | loop | tt, ss_cold, ss_hot, ff_cold, 1.5 to 3.5 V | | 90.5 to 97.5 |
| pm_deg, load off | loop | tt, ss_cold, ss_hot, ff_cold, 1.5 to 3.5 V | | 69.4 to 70.8, 64.8 to 73.0, 66.7 to 75.8, 62.7 to 65.3 |
| gm_db, load off | loop | tt, ss_cold, ss_hot, ff_cold, 1.5 to 3.5 V | | 5.5 to 5.9, 4.0 to 5.5, 3.9 to 6.1, 5.3 to 5.8 |
| irail_ma | idle | tt | | 2.49 |
| settle_us | startup | tt, ss_cold, ss_hot, ff_cold | no value | 0 at each, in the band from 1.11, 1.15, 1.21 and 1.63 us |
| vout_peak_v | startup | tt, ss_cold, ss_hot, ff_cold | | 2.531, 2.523, 2.526, 2.555 |
| iq_ma, six samples, codes | iq | tt | | 0.890 to 1.105, codes 17 to 21 |
| iq_ma, six samples, codes | iq | ss_hot | | 0.897 to 1.097, codes 17 to 21 |
| iq_ma, six samples, codes | iq | ss_cold | | 0.893 to 1.105, codes 8 to 24 |
| iq_ma, six samples, codes | iq | ff_cold | | 0.880 to 1.131, codes 15 to 21 |

The Before column holds the figures of the design before this repair where they were run. The start-up row,
which the last full run missed at every corner, is met at the four locked corners in these single runs, and must
be confirmed in the next full run. The startup bench was not run at the crossed corners, and the psrr row
(ripple bench) was not rerun. The unloaded gain margin falls to 3.9 dB at ss_hot and 4.0 dB at ss_cold at 3.5 V,
which is no row but is less than the 6.6 dB that attempt 5 of the start-up row recorded at ff_cold on the
schematic. The slew rate falls from about 82 V/us to 56 V/us at ss_hot with the larger capacitors. At ss_cold the
trim codes of the six samples spread from 8 to 24, against 15 to 21 at the other corners.

`signoff run` on the linamp configuration ends SIGNOFF PASS with the layout change (DRC, LVS, linamp_loop and
the planted GNDO fault). The cell grows from 815.1 to 832.8 um in width.

## Model

`model/sante.sv` is a real-number model of the whole modulator, stepped every 0.25 ns in Icarus. The follower is a
first-order loop at its closed-loop bandwidth, slew-limited and clamped at its output limits, behind an inductive
output impedance L_out. The output node is solved each step against the load and the inductor current. The
replica current drives a comparator with two thresholds and a delay line. The buck has the request-to-gate delays
of the driver, both dead times, both switches' resistance, the zero-current stop (its trip current and its delay),
the reverse-current stop with its hold and 200 ns release, body diodes while both switches are open, the damping
switch, and the driver's energy for each cycle and its standing draw. The inductor has the series resistance of
its Q. The rail draws the idle current less Iq plus the output stage's upper half, taken from the net output
current with the two halves' product held at Iq squared. `benches/model_tb.sv` adds the battery's 0.1 Ohm wiring
and 10 uF decoupling of the test rig.

`benches/model.py` (the model and agreement benches) runs linamp_block, hyscomp_block, drivers and idle through the
corner's header and netlist, writes `sante_params.svh` in the run folder, and compiles and runs the model. Three
figures were added to the block benches for it, with no change to any earlier figure: linamp_block's closed-loop
bandwidth into 50 Ohm returned to the output's level (the in-service point, 72.5 MHz at tt), the driver's energy
for one cycle of both gates and its standing draw on the drivers bench (0.245 nJ and 128 uA at tt, with the high
side's gate supply from the switched well metered too), and the request-to-gate delays (6.0 ns on, 4.0 ns off at
tt).

**The follower diverged with a fast loop.** A forward Euler step of the first-order loop is unstable once
2·pi·bandwidth·step passes 2, which the known-answer test with a 2 GHz loop showed (85 % efficiency where 52.4 % was
worked out). The loop's step response is now taken exactly over each step.

**The first model read 2.64 pp above the transistors at tt** (79.80 % against 77.16 %, agreement at tt, run by
`signoff sim`). The model's buck delivered 2.8 mA more on average, so its linear stage drew 15.6 mW less from the
rail. Applying the model's rail law to the transistor run's own output and inductor currents gives 10.50 mA against
the 10.58 mA measured, so the rail law holds and the difference lies in the buck's timing and drops. The request-to-
gate delays of the driver and the battery's wiring brought it to 2.01 pp (79.17 % against 77.16 %). The other
corners then agree within 0.05 to 0.80 pp. At tt the envelope's peaks come within 0.1 V of the 3.6 V battery, where
the inductor's current with the high side held on rests on a few mV across about 2.9 Ohm, and the model leaves out
the LX node's capacitance and the replica's ratio error.

**The envelope record is 100 us long.** The Gaussian envelope has a flat spectrum from one bin to 5 MHz and 0.4 V
rms about 2.5 V before clipping, from a fixed seed (`benches/envelope.py`, seed 1, 1 ns samples). With the tt
parameters of the model run the tracking error over eight seeds read 1.279 to 1.391 % with 25 us records,
1.303 to 1.399 % with 50 us, and 1.309 to 1.384 % with 100 us (Icarus runs of `benches/model_tb.sv` by hand,
seeds 1 to 8). The widest pair of seeds differs by 8.4 % of the figure at 25 us, 7.2 % at 50 us and 5.7 % at
100 us, so two seeds agree within a tenth of the figure at each length, with the most room at 100 us. Such a record
holds 2·5 MHz·100 us = 1000 independent samples and runs in about 17 s, so the bench uses it.

**A dropped digit on MPH did not move the model's efficiency.** The first planted circuit fault wrote MPH with m=8
in place of m=84, about ten times its on resistance. The model with 8 Ohm on the high side read 68.7 % at ss_hot
against 68.5 %: the buck then carries less of the load, and the linear stage takes over from a rail that, at a
3.0 V battery, costs little more per watt than the weakened buck. With 4, 8 and 12 Ohm the model read 68.4 to 74.0
% at the other corners (the model run by hand on each corner's parameters). That fault was replaced before any full
run. The planted circuit fault is a digit in the bias block instead: the mirror that feeds linamp's bias written
with w=200 in place of w=20. linamp_block then reads 8.5 mA of Iq and -39 mV of offset, the idle draw rises with
it, and the model reads 51.80 % at tt against the efficiency_model row's 55 % (model bench on a patched copy,
`signoff sim` at tt).

## Layout

linamp is drawn by `layout/linamp.tcl`, which `make layout` runs in Magic to write `build/layout/linamp.gds` and
`build/layout/lvlshift.gds`. The kit's generated devices stand in two rows, each on a common bottom edge and with a
routing channel above it. The lower row holds the PMOS trim DAC, bias, translinear and folding devices in one
n-well, the eight MIM plates of the compensation capacitors on one VOUT bottom plate and two level shifters. The upper row holds MPO in its
own n-well, then MNO and the other NMOS devices, and three level shifters, so that the output current flows only
between the two output arrays. Each device has its own guard ring, and the bottom side of every ring is strapped to
a metal1 rail that carries the body net of its group (VRAIL, GND, or VCCD for the level shifter's input PMOS).
Sources leave a device on a metal2 bar above it and drains on a bar below it. Each terminal then rises on a metal3
spur to the metal4 track of its net in the channel above its row. A net that both rows use runs on a track of its
own in each channel to the nearer end of the block, where a metal3 riser joins the two tracks. In the upper channel
VRAIL and VOUT have 6 um tracks and GND and GNDO 4 um tracks, and those ports are labelled where MPO meets MNO. The
other ports are labelled at an end of their tracks. The level shifter is drawn the same way and placed as a
subcell. Its ten long-channel PMOS devices of the VCCD-loss chain are drawn as series stacks of three and four
fingers, turned upright so that the 8 um gates run along the row's height. `doc/linamp_layout.png` is generated
from the GDS by `make layout-png`.

The matched devices are placed as follows (D a dummy, numbers the fingers of an output block):

| Group | Order | What it matches |
|---|---|---|
| MPO | D 20 tlpa 20 tlpa 10 ps 10 tlpa 20 tlpa 20 D | xmtlpa's four units against MPO, which sets Iq with MPO heating the die by up to 100 mW; the replica xmps at the centre |
| MNO | D 20 na ca 20 ca na 10 nt ns nt 10 na ca 20 ca na 20 D | xmtlna and its copy xmtlca against MNO, MNT's ten fingers in two halves about the replica xmns |
| NMOS translinear | D tlnb abn floatn tlcb D | xmtlnb beside xmabn, whose gate-source voltage it matches in the loop |
| PMOS translinear | D tlpb abp floatp D | xmtlpb beside xmabp |
| low-side mirror | D mircr mirr mirl mircl D | the mirror that balances the folded branches |
| folding devices | D cascr cascl D, D foldr foldl D | the cascodes and the folding sources, each pair side by side |
| trim DAC | D 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 D | 31 units of 1.4/4 um, each digit its bit, every bit centred on the array |
| input pair | D p n n p p n n p p n n p D | the native pair, six 30 um fingers a side |

The single-finger units sit 0.20 to 0.28 um off their group's centre, out of arrays about 280 um long, because the
`mos` procedure leaves a little more room to the right of a one-finger device. The output RC stands at the left end:
xczob's 23 plates in six rows of four, their bottom plates one metal3 sheet on GNDO with no substrate tap, and
xrzob at the top right of the block, where VOUT's wide track ends.

Three failures met while drawing the output RC and the new plates, each found by `make layout extract` or
`signoff run signoff/linamp.toml`:

- **Every MIM plate came out shorted in LVS.** The kit's generator brings each plate's bottom plate up through a
  via3 to a metal4 strip 1.16 to 1.64 um past the plate's right end, and the first metal4 links between top plates
  crossed that strip. The top plates are now joined down the columns and along a bus under the block, clear of
  every plate's right end.
- **Magic's spacing rule for wide metal4 (0.4 um) failed.** With plates 1.8 um apart the strip sat 0.355 um from the
  next top plate, and the bus 0.31 um from the strips. The plates stand 1.85 um apart and the bus 0.46 um lower.
- **The cell grew 0.4 um in height,** because the block was centred on a packing value above the drawn top. It is
  centred on the cell's drawn extent now, with the block's height written as 183.0 um in the script.

Every device whose width sets a current ratio or a translinear voltage is drawn with the schematic's finger width,
because the kit's models are binned by width. The tail mirror (xmbtail, xmbtailc, xmbtailn) uses 20 um fingers like
xmbias, and the tail uses 19 um fingers. The folding sources, the cascodes and the low-side mirror are split into
fingers of 12.5 to 20 um. Finger widths are kept on a 0.01 um grid. MNO's sources reach the port GNDO through metal
only, with no substrate tap, because extraction joins any two nets that both tap the substrate.

The drawn linamp as it stands, from the full run on 193b25c (`signoff run signoff/linamp.toml` inside `.ci/run`):

| Check or figure | Result |
|---|---|
| DRC, KLayout and Magic | no violation in linamp or lvlshift |
| LVS | 174 devices and 16 ports match (lvlshift 23 and 6) |
| Wiring capacitance | 14.4 pF in linamp, 0.44 pF in lvlshift |
| Area | 1049.9 x 183.2 um, 192,319 um2, of which the output RC's block takes about 128 um of width |
| linamp_loop at 2.5 V into 50 Ohm | bandwidth 42.3, 46.2, 29.4 and 59.9 MHz, gain margin 15.6, 14.7, 16.8 and 14.6 dB, no peaking, at tt, ss_cold, ss_hot and ff_cold |
| Layout fault gndo_substrate_tap | caught by LVS (GND and GNDO shorted through the substrate) |

The table below is from the first drawing of linamp, before the output RC, the fourth compensation plates and the
matched groups above:

| Check or figure | Result | Source |
|---|---|---|
| DRC, KLayout and Magic | no violation in linamp or lvlshift | `signoff run signoff/linamp.toml` |
| LVS | 172 devices and 16 ports match (lvlshift 23 and 6) | same run |
| Wiring capacitance | 10.4 pF in linamp, 0.44 pF in lvlshift | same run |
| Area | 815.1 x 177.2 um, 144,410 um2 (lvlshift 89.9 x 49.9 um) | `make layout` |
| linamp_bandwidth | 69.7 MHz at tt, 73.2 at ss_cold, 55.6 at ss_hot, 109.8 at ff_cold | linamp_loop, extracted |
| Layout fault gndo_substrate_tap | caught by LVS (GND and GNDO shorted through the substrate) | same run |
| Loop at 2.5 V into 50 Ohm | bw 69.6 MHz, pm 90.2 deg, gm 14.8 dB | loop bench, tt, extracted |
| Loop at 1.5 and 3.5 V into 50 Ohm | pm 88.2 and 89.0 deg | loop bench, tt, extracted |
| Loop unloaded at 1.5, 2.5 and 3.5 V | pm 62.5, 62.1 and 61.4 deg | loop bench, tt, extracted |
| Loop at 1.5, 2.5 and 3.5 V into 50 Ohm | pm 87.7, 89.7 and 89.5 deg | loop bench, ff_cold, extracted |
| Loop unloaded at 1.5, 2.5 and 3.5 V | pm 57.6, 56.8 and 55.8 deg | loop bench, ff_cold, extracted |
| Loop at 3.5 V, loaded and unloaded | pm 93.5 and 69.9 deg, bw 48.2 MHz | loop bench, ss_hot, extracted |
| Loop at 3.5 V, loaded and unloaded | pm 89.6 and 63.8 deg | loop bench, ss_cold, extracted |
| Trimmed Iq | 0.906 to 1.158 mA, codes 15 to 30 in six samples | iq bench, tt, extracted |
| Rail current | 2.51 mA | idle bench, tt, extracted |

The same loop bench on the schematic, now without its wire-load estimates, gives at tt and 2.5 V 66.4 MHz and 92.1
deg loaded, and 69.0 deg unloaded. At ff_cold and 3.5 V the unloaded loop has 55.8 deg on the extracted block
against 62.5 deg on the schematic. The extracted wiring puts 616 fF on gate_p, 538 fF on gate_n and 645 fF on
fold_right, against the 100, 100 and 20 fF that the schematic estimated. Without mismatch the trim search ends on
code 18 on the extracted block and on code 17 on the schematic (iq bench, tt). The six mismatch samples draw
differently on every new extraction, because the extracted netlist holds one device for each finger. The iq bench
was run at tt only, the loop bench at the points in the table, and the rest is left to the full run.

Note that extraction takes capacitance only, so the resistance of the long metal4 tracks is in no figure above. The
far ends of MPO and MNO are about 300 um apart on the 6 um VOUT track, roughly 2.4 Ohm of metal4 at 0.047 Ohm per
square.

| Step | CPU time |
|---|---|
| `make layout` | 3.5 s |
| `signoff extract signoff/linamp.toml linamp lvlshift` | 18 s |
| `signoff run signoff/linamp.toml`, with the fault | 117 s (53 s on the clock) |
| iq bench at tt, six samples | 223 s |
| loop bench at tt and 2.5 V, two runs | 59 s |
| idle bench at tt, analysis alone | 33 s |

**Metal4 tracks that shared a row were 0.1 um apart** (met4.2, Magic's full rules, run by hand on the first GDS).
Two nets share a track only when their ends are at least 0.4 um apart now.

**The top-plate via of each MIM plate sat 1.19 um from the plate** (capm.11 asks for 1.34 um to unrelated metal3).
The via moved to 1.6 um from the plate's edge.

**LVS refused the wire-load capacitors** of linamp and of lvlshift (cw_nb, cw_lost), since ideal elements can't be
drawn. Both schematics lost them. The undrawn lvlshift at the top (xlsen) and in its own bench now runs without
those estimates.

**The linamp_bandwidth row was refused while lvlshift had no layout**, although it is drawn inside linamp. The
script now also writes lvlshift alone, and `signoff/linamp.toml` gives it that layout.

**Iq on the first extracted block sat about ten trim codes above the schematic's.** The trim search ended on codes
0 to 15 in six samples at tt, and one sample stayed at 1.31 mA on code 0 (iq bench, extracted). xmabn, xmabp, the
floating source and the bias mirrors had been drawn as two 10 um fingers where the schematic has one 20 um device,
and the kit's width-binned models do not make two 10 um fingers equal to one of 20 um. Drawn with the schematic's
widths, the block ended on codes 11 to 31, and on 17 to 23 after the wider tail reference was taken in.

**xmtail drawn as 22 fingers of 19.865 um came out with its gate open in LVS.** The cause was not found. With 23
fingers of 19 um (437 um, as in the schematic) the gate connects, and every finger width is now kept on a 0.01 um
grid.

**The first two-row floorplan took 13 deg off the unloaded loop.** Every net that both rows use ran to a riser
at the right end, so long tracks lay side by side across the block. gate_p carried 770 fF, and the unloaded loop
at ff_cold and 3.5 V had 49.4 deg against 62.5 deg on the schematic (loop bench, extracted). Each such net now
goes to the nearer end, and the channel tracks are 1 um apart instead of 0.8 um, which gives 616 fF on gate_p
and 55.8 deg.

**LX rang up to 3.73 V above the battery after a reverse-current stop** (resume bench at tt, battery 3.0 V,
envelope stepped to 3.5 V). MPH opened with about -7.5 mA in the inductor, and only the 1 kOhm damping path took
that current. A clamp PMOS of 2400 um (xmclamp in pswitch, about 4 Ohm at ss_hot) now joins LX to VOUT after a
reverse-current stop. The residual current circulates through the inductor and the clamp, and it decays with a
time constant of a few us (il_high_ma reads -5.9 mA at tt against -0.02 mA before). The clamp has its own well,
switched to the higher of LX and VOUT. gatedrv drives its gate (GC) from a NAND of the high-side block, GP and the
first low-side delay stage, so the clamp closes once GP has risen and opens two stages before MNL can close.

The row lx_overshoot (at most 0.6 V) is still missed. When MPH hands the residual current over to the clamp, the
current that the linear stage was sourcing into the inductor returns into VOUT at once. VOUT steps up by about
0.17 V until the linear stage follows, and LX follows VOUT. The attempts below were all run on the resume bench
with the battery at 3.0 V.

| Attempt | Change | lx_over_vbat_v |
|---|---|---|
| 1 | Clamp from LX to VOUT, closed from the block's set side, gate driver returned to the switched well | 1.06 V at tt |
| 2 | Clamp closed from the GP chain (gp2, then GP itself) | 0.775 V, then 0.750 V at tt |
| 3 | Clamp gate driver returned to VBAT | 0.691 V at tt, 0.671 V at ss_cold, 0.661 V at ss_hot, 0.648 V at ff_cold |
| 4 | Switch and replica-biased clamp from LX into VBAT (4800 um, gate one replica Vsg below VOUT, 10 pF to VOUT), gated by the battery lockout | 0.589 V at tt, 0.633 V at ss_cold, 0.675 V at ss_hot, 0.547 V at ff_cold |
| 5 | Attempt 3 with the clamp narrowed from 2400 to 600 um | 0.648 V at tt, 0.620 V at ss_cold, 0.653 V at ss_hot, 0.573 V at ff_cold |
| 6 | Attempt 5 with the zero-current detector at twice its bias and a 0.5 % sense ratio (the design now) | 0.642 V at tt, 0.635 V at ss_cold, 0.681 V at ss_hot, 0.568 V at ff_cold |

In attempt 1 the clamp closed while MPH was still on, so VOUT fell to 3.13 V through the clamp and MPH into the
battery and then overshot to 4.07 V. In attempt 2 the clamp's gate still fell early, because its off level came
from the switched well, which GP's rising edge draws down while LX sits at VBAT. In attempt 4 the inductor keeps
drawing from VOUT as it did through MPH, so VOUT saw no step, but the clamp was too weak at the slow corners. It
also failed buck_off_lx at tt (-0.681 V against at least -0.3 V). With VOUT below the battery the clamp's gate sits
near 0.5 V, so once closed it acted as a second high side, and opening it with 30 mA in the inductor dropped LX to
MNL's body diode. Gating it by the detector's output instead of the block gave 0.591 V on resume and -0.582 V on
buck_off at tt. Attempt 4 was withdrawn and attempt 3 kept. Attempt 5 narrowed the clamp because the 2400 um
device coupled LX's hard-switched edges into VOUT and lost the start-up row (see "Start-up row"). The residual
current now leaves the clamp about 0.1 V above VOUT instead of 30 mV, but VOUT's step is smaller too, and the
row reads lower than with attempt 3 (resume bench at each corner, `signoff sim`).
Attempt 6 made the zero-current stop faster (see Buck) and did not move the row, because the peak follows the
reverse-current stop, not the zero-current one (resume bench at each corner, `signoff sim`, il_low_ma 47.9 to 48.9
mA).

The row is near its limit by construction. With the envelope at 3.5 V and the battery at 3.0 V, LX settles at
VOUT through the damping switch or the clamp once both switches are open, which is already 0.5 V above the
battery. Any clamp to VOUT leaves 0.1 V for its own drop and VOUT's step. A clamp into the battery avoids the step
but becomes a second high side (attempt 4).

Attempt 3 kept the other rows, as run on that design. The README gives the same rows from the full run of the
design now.

| Row | Bench, condition | Figure |
|---|---|---|
| resume_switching | resume, tt, ss_cold, ss_hot, ff_cold | 47.9, 48.9, 48.2, 47.7 mA |
| backfeed_flat | backfeed, battery 0 V, tt, ss_cold, ss_hot, ff_cold | 0.26 uA at most |
| backfeed_low | backfeed, battery 2.0 V, every corner above | -0.042 to -0.057 mA |
| backfeed_flat_rail, backfeed_low_rail | backfeed, every corner above | 51.7 mA and 71.8 mA at most |
| buck_off_lx | buck_off, tt, ss_cold, ss_hot, ff_cold | -0.014, -0.031, -0.017, -0.070 V |
| efficiency, tracking | sine, ss_hot, battery 3.0 V, rail 5.25 V | 63.8 %, 0.78 % (63.5 % and 0.81 % worst of 4 mismatch samples) |
| lx_overshoot_sine | sine, same point | -0.016 V |
| dead_time | drivers, tt and ss_hot | 2.8 to 3.2 ns and 4.3 to 4.9 ns |
| reverse_current_trip | drivers, tt and ss_hot, 8 samples | 4.1 to 9.7 mV |
| zero_current_left | drivers, tt and ss_hot, 8 samples | -12.0 to -3.7 mA |
| bandwidth, phase_margin, phase_margin_unloaded | loop, tt, 2.5 V | 66.9 MHz, 92.0 deg, 66.3 deg |

Dead time at ss_hot now reaches 4.9 ns against the 5 ns limit (earlier notes give 2.1 to 4.6 ns over the corners), likely because the clamp's NAND loads the first
low-side delay stage (a 1 um, L = 2 um inverter) with 7 um of gate. A buffer or a later tap is needed before any
further load goes on that node. The drivers bench was not rerun at ss_cold and ff_cold, and the loop bench only at
tt and 2.5 V.
The dead-time delay stages have since been shortened, which gives 4.26 ns at ss_hot (see Buck).

## Sign-off cost

The full run on aee3a40 (`.ci/run` in a fresh clone, 44.4 minutes on 8 cores) took 269.1 minutes of ngspice time
in the specification's rows, 9.8 and 9.8 minutes in the two circuit faults and 1.6 minutes in linamp's own
linamp_loop, 290 minutes in all (`scripts/cpu_times.py` on that run's folders, and the `rusage` lines of the faults'
and linamp's logs). The plan's Simulation paragraph asks for two thirds of that or less, with every row, corner,
condition and sample kept and no coarser time step in a switching bench. Each change below was compared with that
run's figures.

**Loop sweeps at 100 points a decade.** loop and linamp_loop swept 1000 and 200 points a decade. At 100 points a
decade, with each crossing interpolated between the two points around it and only the probe vectors saved, loop
takes 8.8 minutes over the four corners against 21.1 (`signoff sim` of loop at every corner, all six conditions).
The largest change of any of its 72 figures:

| Figure | Tolerance | Largest change | Where |
|---|---|---|---|
| bw_mhz | 1 % | +0.021 % | ff_cold, 2.5 V, 50 Ohm |
| pm_deg | 0.5 degree | -0.005 degree | tt, 3.5 V, no load |
| gm_db | 0.5 dB | -0.001 dB | tt, 3.5 V, 50 Ohm |

linamp_loop moved by 0.006 %, 0.002 degree and 0.001 dB at tt and ff_cold. The known-answer case of Tian's method
now runs at 100 points a decade and is held to 0.1 % and 0.05 degree or dB.

**KLU.** The configuration now solves every deck with KLU except ripple. Side by side at tt without samples (`signoff
sim` of drivers, lockout, buck_off, backfeed, iq, idle, hyscomp_block, linamp_block, trimcomp_block, lvlshift,
rail_monitor, model, agreement and loop, once with each solver) the fourteen benches took 875 s against 1026 s.
25 of their 38 figures came out the same, and of the rest the largest changes were 2.9 mV on buck_off_lx (-0.043
against -0.040 V), 0.02 mA on buck_off_current and hyscomp's thresholds, 0.0004 pp on efficiency_model and
model_agreement and 0.0002 degree on a phase margin. drivers, lvlshift, rail_monitor and trimcomp_block, the small
circuits, ran no faster. sine, resume and startup run 20 to 25 % faster with the same figures at tt, and at ff_cold
sine moved by 0.013 pp of efficiency and resume by 0.27 mV of LX overshoot.

**The ripple deck keeps its record and its solver.** Its figure is the difference of two 7.9 us runs, with and
without the rail's ripple, and most of that difference is the shift of the buck's switching edges between them,
so any change of rounding moves it. With KLU psrr_db went from 46.18 to 47.15 dB at tt and 1.5 V and from 46.56
to 46.02 dB at 2.5 V. Shorter windows inside the same record moved it by up to 0.8 dB, for example 1.5 us of
settling and three periods (ending at 5.9 us) read 0.78 dB lower at tt and 1.5 V and 0.14 dB higher at ss_hot and
2.5 V. Both miss the 0.5 dB tolerance, so ripple, 76 minutes of the starting run, is unchanged. Saving only its
two vectors gave no speed.

**The drivers bench's battery sweep** moved to a lockout bench of its own, so the mismatch samples skip it. It
saves less than the plan expected: the sweep at a 10 ns step took about 15 s of a 70 s run, and the switching part
at 0.5 ns takes the rest, so drivers at tt took 519 s for nine runs against 650 s (`signoff sim`, one job).
The first full run after the split did not run the lockout bench at all, because the sign-off runs only benches that
a row reads, and the battery sweep had ridden along with the drivers rows before. Two project rows now hold it: the
release at most 3.0 V, the specification's lowest battery, and at least 100 mV of hysteresis. lockout by `signoff
sim` at the four corners reads a release of 2.164 to 2.787 V and 157 to 176 mV of hysteresis.

**Saving only the measured vectors** broke the sine deck's `par()` measures, which need every vector saved, and
gave no speed there (54.2 against 55.3 s), so only loop, linamp_loop and ripple save fewer vectors.

**Result, short of two thirds.** The full run on b4ad0c7 (`.ci/run` in a fresh clone, 37.2 minutes on 8 cores)
took 229.8 minutes of ngspice time in the specification's rows, 6.0 and 4.0 in the two circuit faults and 1.3 in
linamp_loop, 241.1 minutes in all against 290.2, or 83 %. It also carries 40 more runs than the starting run, for
the new rows. The attempts were the four above: the loop sweeps, KLU, the drivers split, and a shorter record or
KLU in ripple, which was not taken. Ripple alone took 86 minutes in that run, and with the rest as it is two thirds
would need it near 30. The goal stands in `signoff/pending` with these figures. CI's 30-minute aim on 8 cores is
missed too. The next full run, on 7a59a47 with the lockout's two rows added, took 37.1 minutes and 238.0 minutes of
ngspice time (222.7, 7.8, 6.3 and 1.2), 82 %, with ripple at 72 minutes: the same benches move by about 10 % from
run to run on this machine.

**After linamp's loop and matching work.** The full run on 193b25c took 38.6 minutes and 250.2 minutes of ngspice
time (237.7 in the specification's rows, 6.4 and 4.7 in the two circuit faults, 1.4 in linamp_loop), 86 % of the
starting run. The threshold bench added 36 runs and 7.7 minutes, cut from about 20 s a run to about 9 s by sweeping
slowly only through the thresholds' range (see Replica ratio), and ripple took 79 minutes.

**After the bandgap, the limits and standby.** The full run on e9f4db9 took 50.0 minutes on 8 cores and 335.7
minutes of ngspice time (319.2 in the specification's rows, 9.1 and 6.3 in the two circuit faults, 1.1 in
linamp_loop), 116 % of the starting run, past the plan's 45 minutes as well as CI's 30-minute aim. The new benches
take 43.7 minutes: peak_limit 19.2, 17 of them in the eight mismatch samples at ss_hot and ff_cold, standby 9.8
(384 s at ff_cold, where its operating point fell back to ngspice's transient), wake 7.5 and short 7.2. Every
whole-circuit bench grew by about 20 %, ripple from 79 to 97 minutes, with the bandgap, the rail divider's units,
gatedrv's limit and standby devices and linamp's source limit in the circuit. No further attempt at the cost was
made here. The short bench was costed at tt before it landed (about 2 minutes for 7 us of simulated time on the
design before the limits), and so was wake; peak_limit, standby and the mismatch samples were not.

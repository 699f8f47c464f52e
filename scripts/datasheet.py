#!/usr/bin/env python3
"""Datasheet table and curves from a full run."""

import argparse
import collections
import csv
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CONFIG = ROOT / "signoff" / "sante.toml"

# What each bench simulates. values.csv calls a whole-circuit run schematic because most blocks are, so the source
# is taken from the bench: every bench that holds linamp simulates its extraction.
BENCH_SOURCES = {
    **dict.fromkeys(["sine", "loop", "ripple", "idle", "startup", "resume", "backfeed", "buck_off", "iq",
                     "linamp_block", "linamp_loop", "threshold", "short", "standby", "wake"], "extracted"),
    **dict.fromkeys(["drivers", "lockout", "hyscomp_block", "trimcomp_block", "rail_monitor", "lvlshift",
                     "peak_limit"], "schematic"),
    "model": "model",
    "agreement": "model and extracted",
    "trim_logic": "RTL",
    "trim_flow": "routed layout",
}
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold"]
BEGIN = "<!-- characteristics begin -->"
END = "<!-- characteristics end -->"

# Grids of the plotted rows, as the specification's rows sweep them
EFFICIENCY_VBAT = [3.0, 4.2]
EFFICIENCY_VDD = [4.75, 5.25]
PSRR_VOUT = [1.5, 2.5, 3.5]
IQ_POINTS = [(-40, 4.75), (-40, 5.25), (27, 4.75), (27, 5.25), (125, 4.75), (125, 5.25)]
IQ_LIMITS = (0.75, 1.25)
UNLOADED_OHM = 1e5
SINE_WINDOW = (3e-6, 5e-6)

Value = collections.namedtuple("Value", "row where corner conditions sample value unit netlist")
Line = collections.namedtuple("Line", "parameter condition rows typical", defaults=(None,))

SPECIFICATION = [
    Line("Efficiency", "1 MHz sine envelope from 1.5 to 3.5 V into 50 Ohm, VBAT 3.0 to 4.2 V, VRAIL 4.75 to "
         "5.25 V, battery and rail power counted", ["efficiency"]),
    Line("Efficiency at the nominal point (stretch)", "As above with VBAT 3.6 V and VRAIL 5.0 V, typical without "
         "mismatch, minimum and maximum over mismatch samples", ["efficiency_3v6", "efficiency_mismatch"],
         ["efficiency_3v6"]),
    Line("RMS tracking error, noise envelope", "Gaussian envelope flat to 5 MHz, 0.4 V rms about 2.5 V, clipped at "
         "1.5 and 3.5 V, share of the 2 V swing", ["tracking_error"]),
    Line("Closed-loop bandwidth (-3 dB)", "VOUT 2.5 V into 50 Ohm, buck disabled", ["bandwidth"]),
    Line("Phase margin", "VOUT 1.5, 2.5 and 3.5 V into 50 Ohm, buck disabled", ["phase_margin"]),
    Line("Rail ripple rejection", "20 mV at 680 kHz on VRAIL, ENV held at 1.5, 2.5 and 3.5 V into 50 Ohm, buck "
         "running", ["psrr"]),
    Line("VRAIL supply current", "No load, ENV 2.5 V, buck enabled", ["rail_current"]),
    Line("Output-stage quiescent current after trim", "Trimmed at 27 C and VRAIL 5.0 V, then at -40, 27 and "
         "125 C with VRAIL 4.75 and 5.25 V, with mismatch", ["iq_trimmed"]),
]

FURTHER = [
    Line("RMS tracking error, sine envelope", "1 MHz sine envelope from 1.5 to 3.5 V into 50 Ohm, VBAT 3.0 to "
         "4.2 V, VRAIL 4.75 to 5.25 V, share of the 2 V swing", ["tracking"]),
    Line("RMS tracking error at the nominal point", "As above with VBAT 3.6 V and VRAIL 5.0 V, typical without "
         "mismatch, minimum and maximum over mismatch samples", ["tracking_tt", "tracking_mismatch"],
         ["tracking_tt"]),
    Line("Efficiency, model", "1 MHz sine envelope from 1.5 to 3.5 V into 50 Ohm at each corner's VBAT and "
         "VRAIL", ["efficiency_model"]),
    Line("Phase margin without load", "VOUT 1.5, 2.5 and 3.5 V, load disconnected, buck disabled",
         ["phase_margin_unloaded"]),
    Line("Gain margin", "VOUT 1.5, 2.5 and 3.5 V into 50 Ohm, buck disabled", ["gain_margin"]),
    Line("Gain margin without load", "VOUT 1.5, 2.5 and 3.5 V, load disconnected, buck disabled",
         ["gain_margin_unloaded"]),
    Line("Closed-loop peaking", "ENV to VOUT above its low-frequency gain, VOUT 1.5, 2.5 and 3.5 V into 50 Ohm and "
         "with the load disconnected, buck disabled", ["peaking", "peaking_unloaded"]),
    Line("Slew rate", "ENV step from 1.5 to 3.5 V and back into 50 Ohm, 20 to 80 %, linear stage alone", ["slew"]),
    Line("Output inductance of the linear stage", "Follower at its quiescent current, 1 to 5 MHz, at ss_hot and "
         "ff_cold", ["lout_slow", "lout_fast"]),
    Line("Start-up time", "VRAIL ramped from 0 in 2 us with BUCK_EN high, ENV 2.5 V into 50 Ohm, from VRAIL at "
         "95 % until VOUT stays within 50 mV", ["startup"]),
    Line("VOUT peak during start-up", "As for the start-up time", ["startup_peak"]),
    Line("LX peak above VBAT, sine envelope", "1 MHz sine envelope, VBAT 3.0 V, at ss_hot", ["lx_overshoot_sine"]),
    Line("LX peak above VBAT, envelope above the battery", "VBAT 3.0 V, ENV 2.5 V, 3.5 V from 1 to 3 us, then 2.5 V",
         ["lx_overshoot"]),
    Line("LX lowest level after BUCK_EN falls", "BUCK_EN falling while the low side carries current",
         ["buck_off_lx"]),
    Line("Current into VBAT, flat battery", "VBAT 0 V with VRAIL, VCCD, EN and BUCK_EN up, ENV 2.5 V into 50 Ohm",
         ["backfeed_flat"]),
    Line("Current into VBAT, discharged battery", "VBAT 2.0 V with VRAIL, VCCD, EN and BUCK_EN up, ENV 3.5 V into "
         "50 Ohm", ["backfeed_low"]),
    Line("VRAIL current, flat battery", "As for the flat battery, the linear stage carrying the load alone",
         ["backfeed_flat_rail"]),
    Line("VRAIL current, discharged battery", "As for the discharged battery, the linear stage carrying the load "
         "alone", ["backfeed_low_rail"]),
    Line("VRAIL monitor rising trip", "VRAIL at which RAIL_OK rises, ramped at 10 mV/us with its ripple, typical "
         "without mismatch, minimum and maximum over mismatch samples at every corner",
         ["rail_ok_rise", "rail_ok_rise_mismatch"], ["rail_ok_rise"]),
    Line("VRAIL monitor hysteresis", "Rising less falling trip of RAIL_OK, VRAIL ramped at 10 mV/us with its ripple",
         ["rail_ok_hysteresis"]),
    Line("Battery lockout release", "VBAT at which the buck is enabled again, VBAT swept down to 1.6 V and up at "
         "about 0.11 V/us", ["lockout_release"]),
    Line("Battery lockout hysteresis", "Release less trip on the same sweep", ["lockout_hysteresis"]),
    Line("Reference voltage VREF", "Bandgap output near the top of the rail ramp, untrimmed, typical without "
         "mismatch, minimum and maximum over mismatch samples at every corner and on the 2 us rail ramp",
         ["vref", "vref_mismatch", "vref_startup"], ["vref"]),
    Line("Standby current from VBAT", "EN low, every supply up, ENV 2.5 V, 50 Ohm on VOUT", ["standby_battery"]),
    Line("Standby current from VRAIL", "As above, over a whole ripple period, IREF not counted", ["standby_rail"]),
    Line("Standby current from VCCD", "As above", ["standby_vccd"]),
    Line("Wake-up time", "EN rising with every supply up and BUCK_EN high, ENV 2.5 V into 50 Ohm, until VOUT stays "
         "within 50 mV", ["wake_settle"]),
    Line("VOUT peak while waking", "As for the wake-up time", ["wake_peak"]),
    Line("Buck peak current limit", "Comparator held high, VOUT 1.5 V, at ss_hot and ff_cold with mismatch and at "
         "every corner without", ["peak_limit", "peak_limit_samples"], ["peak_limit"]),
    Line("VOUT below which the buck idles", "VOUT rising at 0.5 V/us", ["buck_idle_release"]),
    Line("Linear stage's source limit, VOUT at 0 V", "VOUT forced to 0 V through 1 Ohm, ENV 4 V",
         ["source_limit_short"]),
    Line("Inductor peak, VOUT shorted", "VOUT to GND through 0.1 Ohm, ENV 2.5 V, inductor at 0.15 Ohm, at ss_hot "
         "and ff_cold", ["short_inductor_peak"]),
    Line("VRAIL peak current, VOUT shorted", "As above", ["short_rail_peak"]),
    Line("Dissipation, VOUT shorted", "As above, in the short's steady state", ["short_dissipation"]),
    Line("VOUT peak after a short", "As above, after the short is released", ["short_release_peak"]),
    Line("Recovery after a short", "As above, until VOUT stays within 50 mV of ENV", ["short_recovery"]),
    Line("TRIM_CMP threshold, Iq/10", "Rising edge of TRIM_CMP, 27 C, VRAIL 5.0 V, TEST high", ["trim_threshold"]),
    Line("TRIM_CMP decision time", "Iq/10 stepped from 85 to 115 uA, 27 C, VRAIL 5.0 V, TEST high",
         ["trim_decision"]),
]

# Rows that check the design and say little to a user of the macro
DESIGN_CHECKS = [
    "model_agreement", "resume_switching", "shifter_high", "shifter_unpowered", "shifter_lost", "rail_ok_edges",
    "dead_time", "dead_time_samples", "reverse_current_trip", "reverse_current_trip_corners", "zero_current_left",
    "zero_current_left_corners", "zero_current_left_gentle", "buck_off_current", "hyscomp_rise",
    "hyscomp_rise_corners", "hyscomp_fall", "hyscomp_fall_corners", "output_threshold_rise",
    "output_threshold_rise_corners", "output_threshold_fall", "output_threshold_fall_corners",
    "logic_bench", "logic_reset", "logic_setup_slack", "logic_hold_slack", "logic_route_violations",
    "peak_limit_blanking", "peak_limit_handover", "buck_idle_short", "sine_no_buck_limit", "sine_no_source_limit",
    "short_lx_low", "short_resume_switching", "source_limit_margin",
]


def fail(message):
    raise SystemExit(f"datasheet: {message}")


def parse_where(where, origin):
    """Corner, conditions and mismatch sample of a `where` field (ss_hot vbat=3.0 vdd=5.25, tt sample 3)."""
    words = where.split()
    if not words or "=" in words[0]:
        fail(f"{origin}: no corner in where '{where}'")
    conditions = {}
    sample = None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif re.fullmatch(r"[a-z_][a-z0-9_]*=[^=]+", word):
            name, text = word.split("=")
            try:
                conditions[name] = float(text)
            except ValueError:
                fail(f"{origin}: condition '{word}' in where '{where}' is not a number")
        else:
            fail(f"{origin}: cannot read '{word}' in where '{where}'")
    return words[0], conditions, sample


def row_sources(config):
    """{row: source} for every row of a configuration and the files that it includes."""
    sources, files = {}, [pathlib.Path(config)]
    while files:
        path = files.pop()
        if not path.is_file():
            fail(f"no configuration {path}")
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
        if "include" in settings:
            files.append(ROOT / settings["include"])
        for row in settings.get("spec", []):
            bench = row["figure"].split(".")[0]
            if bench not in BENCH_SOURCES:
                fail(f"row {row['name']} reads bench {bench}, whose source is not known")
            sources[row["name"]] = BENCH_SOURCES[bench]
    return sources


def read_values(spec, sources):
    """Every line of SPEC/values.csv, checked, each with the source of its row's bench."""
    path = pathlib.Path(spec) / "values.csv"
    if not path.is_file():
        fail(f"no values.csv in {spec}")
    print(f"datasheet: reading {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            fail(f"{path}: header is {header}, not {','.join(COLUMNS)}")
        values = []
        for number, fields in enumerate(reader, start=2):
            origin = f"{path} line {number}"
            if len(fields) != len(COLUMNS):
                fail(f"{origin}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, text, unit, netlist = (field.strip() for field in fields)
            if not row:
                fail(f"{origin}: no row name")
            try:
                value = float(text)
            except ValueError:
                fail(f"{origin}: value '{text}' is not a number")
            if not math.isfinite(value):
                fail(f"{origin}: value '{text}' is not finite")
            if not re.fullmatch(r"[a-z]+", netlist):
                fail(f"{origin}: netlist '{netlist}' is not a word")
            if row not in sources:
                fail(f"{origin}: row {row} is in no row of the configuration")
            corner, conditions, sample = parse_where(where, origin)
            values.append(Value(row, where, corner, conditions, sample, value, unit, sources[row]))
    if not values:
        fail(f"{path} holds no values")
    print(f"datasheet: {len(values)} values of {len({value.row for value in values})} rows")
    return values


def corners_of(values):
    found = {value.corner for value in values}
    return [corner for corner in CORNER_ORDER if corner in found] + sorted(found - set(CORNER_ORDER))


def row_values(values, row):
    """The values of a plotted row, which must be in the run."""
    chosen = [value for value in values if value.row == row]
    if not chosen:
        fail(f"row {row} is not in values.csv, so its plot cannot be drawn")
    return chosen


def folder(where):
    """The run folder of a point (ss_hot vbat=3.0 is ss_hot_vbat_3.0)."""
    return re.sub(r"[ =]", "_", where.strip())


def source_of(chosen):
    return ", ".join(sorted({value.netlist for value in chosen}))


# ---- table ----

def number(value):
    return f"{value:.4g}"


def span(numbers):
    low, high = min(numbers), max(numbers)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def typical(line, values):
    """The tt values of the line's typical rows, nominal draw first, mismatch samples if there is none."""
    rows = line.typical or line.rows
    at_tt = [value for value in values if value.row in rows and value.corner == "tt"]
    nominal = [value for value in at_tt if value.sample is None]
    chosen = nominal or at_tt
    return span([value.value for value in chosen]) if chosen else ""


def table_line(line, values):
    chosen = [value for value in values if value.row in line.rows]
    if not chosen:
        return f"| {line.parameter} | {line.condition} | none | none | none | | no value in this run |", False
    units = {value.unit for value in chosen}
    if len(units) != 1:
        fail(f"rows {', '.join(line.rows)} of '{line.parameter}' mix the units {', '.join(sorted(units))}")
    numbers = [value.value for value in chosen]
    source = source_of(chosen)
    cells = [line.parameter, line.condition, number(min(numbers)), typical(line, values), number(max(numbers)),
             units.pop(), source]
    return "| " + " | ".join(cells) + " |", True


def characteristics(values, run):
    """The electrical characteristics in Markdown."""
    header = ["| Parameter | Condition | Minimum | Typical (tt) | Maximum | Unit | Source |",
              "|---|---|---|---|---|---|---|"]
    text = [f"Generated by `scripts/datasheet.py` from the run {run}. Do not edit the table by hand.", ""]
    missing = []
    for title, lines in (("The specification's rows:", SPECIFICATION), ("Further characteristics:", FURTHER)):
        text += [title, ""] + header
        for line in lines:
            entry, present = table_line(line, values)
            text.append(entry)
            if not present:
                missing += line.rows
        text.append("")

    placed = {row for line in SPECIFICATION + FURTHER for row in line.rows}
    rows = list(dict.fromkeys(value.row for value in values))
    checks = [row for row in rows if row in DESIGN_CHECKS]
    unplaced = [row for row in rows if row not in placed and row not in DESIGN_CHECKS]
    for row in unplaced:
        print(f"datasheet: row {row} has no line in the table and is listed as left out", file=sys.stderr)
    for row in missing:
        print(f"datasheet: row {row} has no value in this run", file=sys.stderr)

    corners = ", ".join(corners_of(values))
    note = [f"Minimum and maximum are the lowest and highest values over the corners ({corners}), conditions and "
            "mismatch samples of the run. Typical is the value at tt, or the range of its values where tt has "
            "several conditions or samples, and is blank for a row that is not run at tt. Every figure is "
            "simulated. Source says where it comes from: model is the real-number model with its parameters from "
            "the block benches at the same corner, extracted is the linear amplifier as extracted from its layout "
            "with the other blocks as schematics, and schematic is a block bench of schematics alone."]
    if checks:
        note.append("Rows left out as checks of the design that mean little to a user: "
                    + ", ".join(f"`{row}`" for row in checks) + ".")
    if unplaced:
        note.append("Rows left out because the table has no line for them yet: "
                    + ", ".join(f"`{row}`" for row in unplaced) + ".")
    if checks or unplaced:
        note.append("Every row of the run, with its limit, is in the run's own table, `spec/table.md` beside its "
                    "`values.csv`.")
    if missing:
        note.append("No value in this run: " + ", ".join(f"`{row}`" for row in missing) + ".")
    text.append("Note. " + " ".join(note))
    return "\n".join(text) + "\n"


def check_datasheet(path):
    """The datasheet's text, which must hold one pair of characteristics markers."""
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"no datasheet at {path}")
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        fail(f"{path} needs exactly one '{BEGIN}' followed by one '{END}'")
    return text


def fill_datasheet(path, content):
    """Put the table between the characteristics markers of the datasheet."""
    text = check_datasheet(path)
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    pathlib.Path(path).write_text(f"{head}{BEGIN}\n{content}{END}{tail}")
    print(f"datasheet: filled the characteristics of {path}")


# ---- data files ----

def load_columns(path, columns):
    """A whitespace table of numbers with a given column count."""
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != columns:
        fail(f"{path}: {data.shape[0]} lines of {data.shape[1]} columns, need {columns} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: a value is not finite")
    return data


def covers(path, time, window):
    if time[0] > window[0] or time[-1] < window[1] or np.any(np.diff(time) < 0):
        fail(f"{path}: time runs from {time[0]:.3g} to {time[-1]:.3g} s, not rising over "
             f"{window[0]:.3g} to {window[1]:.3g} s")


def loop_data(spec, values, corners):
    """Loop gain, phase and closed-loop files at 2.5 V, loaded and unloaded, at every corner."""
    curves = []
    for row, loaded in (("bandwidth", True), ("phase_margin_unloaded", False)):
        chosen = row_values(values, row)
        for corner in corners:
            points = [value for value in chosen if value.corner == corner and value.sample is None
                      and value.conditions.get("vout") == 2.5
                      and (value.conditions.get("rload", 50) < UNLOADED_OHM) == loaded]
            if not points:
                fail(f"row {row} has no value at {corner} and 2.5 V, so its loop gain has no run folder")
            path = pathlib.Path(spec) / "loop" / folder(points[0].where) / "loop_gain.txt"
            data = load_columns(path, 6)
            if not (np.array_equal(data[:, 0], data[:, 2]) and np.array_equal(data[:, 0], data[:, 4])):
                fail(f"{path}: the three frequency columns differ")
            if np.any(data[:, 1] <= 0):
                fail(f"{path}: a loop gain magnitude is not positive")
            curves.append((corner, loaded, data, points[0].netlist))
    return curves


def sine_data(spec):
    base = pathlib.Path(spec) / "agreement" / "tt"
    model = load_columns(base / "sine_model.txt", 4)
    transistors = load_columns(base / "sine_transistors.txt", 6)
    covers(base / "sine_model.txt", model[:, 0], SINE_WINDOW)
    for column in (0, 2, 4):
        covers(base / "sine_transistors.txt", transistors[:, column], SINE_WINDOW)
    return model, transistors


def grid(chosen, corners, key, expected, row):
    """{corner: {key value: value}}, complete over the expected grid."""
    table = collections.defaultdict(dict)
    for value in chosen:
        if value.sample is None:
            table[value.corner][key(value)] = value.value
    for corner in corners:
        lost = [point for point in expected if point not in table[corner]]
        if lost:
            fail(f"row {row} has no value at {corner} for {', '.join(map(str, lost))}")
    return table


# ---- plots ----

def figure(title):
    fig = plt.figure(figsize=(6.4, 4.0), dpi=100)
    fig.suptitle(title, fontsize=11)
    return fig


def caption(fig, run, text):
    fig.text(0.01, 0.01, f"Run {run}. {text}", fontsize=7, ha="left", va="bottom")


def save(fig, out, name):
    path = pathlib.Path(out) / name
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)
    print(f"datasheet: wrote {path}")


def colours(corners):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def efficiency_data(values, corners):
    chosen = row_values(values, "efficiency")
    expected = [(vbat, vdd) for vbat in EFFICIENCY_VBAT for vdd in EFFICIENCY_VDD]
    table = grid(chosen, corners, lambda v: (v.conditions.get("vbat"), v.conditions.get("vdd")), expected,
                 "efficiency")
    return table, source_of(chosen)


def plot_efficiency(data, corners, run, out):
    table, source = data
    colour = colours(corners)
    fig = figure("Efficiency, 1 MHz sine envelope into 50 Ohm")
    axes = fig.add_axes([0.11, 0.17, 0.62, 0.72])
    for corner in corners:
        for vdd, style in zip(EFFICIENCY_VDD, ("-", "--")):
            axes.plot(EFFICIENCY_VBAT, [table[corner][(vbat, vdd)] for vbat in EFFICIENCY_VBAT], style,
                      marker="o", color=colour[corner], label=f"{corner}, VRAIL {vdd} V")
    axes.axhline(55, color="grey", linestyle=":", label="55 % limit")
    axes.set_xlabel("VBAT (V)")
    axes.set_ylabel("Efficiency (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    caption(fig, run, f"Row efficiency, sine bench, {source}.")
    save(fig, out, "efficiency.png")


def plot_loop(curves, corners, run, out):
    colour = colours(corners)
    fig = figure("Loop gain at VOUT 2.5 V, buck disabled")
    gain = fig.add_axes([0.11, 0.56, 0.62, 0.34])
    phase = fig.add_axes([0.11, 0.16, 0.62, 0.34], sharex=gain)
    for corner, loaded, data, _ in curves:
        style = "-" if loaded else "--"
        gain.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), style, color=colour[corner])
        phase.semilogx(data[:, 2], data[:, 3], style, color=colour[corner])
    gain.axhline(0, color="grey", linestyle=":")
    phase.axhline(-180, color="grey", linestyle=":")
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.tick_params(labelbottom=False)
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    handles = [Line2D([], [], color=colour[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="black", linestyle="-", label="50 Ohm"),
                Line2D([], [], color="black", linestyle="--", label="no load")]
    gain.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    sources = ", ".join(sorted({netlist for *_, netlist in curves}))
    caption(fig, run, f"Loop bench, loop_gain.txt of each run folder, {sources}.")
    save(fig, out, "loop_gain.png")


def psrr_data(values, corners):
    chosen = row_values(values, "psrr")
    return grid(chosen, corners, lambda v: v.conditions.get("vout"), PSRR_VOUT, "psrr"), source_of(chosen)


def plot_psrr(data, corners, run, out):
    table, source = data
    colour = colours(corners)
    fig = figure("Rejection of the 680 kHz rail ripple")
    axes = fig.add_axes([0.11, 0.17, 0.62, 0.72])
    for corner in corners:
        axes.plot(PSRR_VOUT, [table[corner][vout] for vout in PSRR_VOUT], marker="o", color=colour[corner],
                  label=corner)
    axes.axhline(26, color="grey", linestyle=":", label="26 dB limit")
    axes.set_xlabel("Output level (V)")
    axes.set_ylabel("Rejection (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    caption(fig, run, f"Row psrr, ripple bench, {source}.")
    save(fig, out, "psrr.png")


def iq_data(values, corners):
    chosen = row_values(values, "iq_trimmed")
    runs = collections.defaultdict(list)
    for value in chosen:
        runs[(value.corner, value.sample)].append(value.value)
    for corner in corners:
        if not any(key[0] == corner for key in runs):
            fail(f"row iq_trimmed has no value at {corner}")
    for (corner, sample), points in runs.items():
        if len(points) != len(IQ_POINTS):
            fail(f"row iq_trimmed has {len(points)} values at {corner} sample {sample}, not {len(IQ_POINTS)}")
    return runs, source_of(chosen)


def plot_iq(data, corners, run, out):
    runs, source = data
    colour = colours(corners)
    temperatures = sorted({temperature for temperature, _ in IQ_POINTS})
    fig = figure("Output-stage quiescent current after trim at 27 C")
    axes = fig.add_axes([0.11, 0.17, 0.62, 0.72])
    for (corner, sample), points in sorted(runs.items(), key=lambda item: (corners.index(item[0][0]),
                                                                           item[0][1] or 0)):
        for rail, style in zip(sorted({rail for _, rail in IQ_POINTS}), ("-", "--")):
            levels = [points[IQ_POINTS.index((temperature, rail))] for temperature in temperatures]
            axes.plot(temperatures, levels, style, marker=".", color=colour[corner], linewidth=0.8)
    for limit in IQ_LIMITS:
        axes.axhline(limit, color="grey", linestyle=":")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Iq (mA)")
    axes.grid(alpha=0.3)
    handles = [Line2D([], [], color=colour[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="black", linestyle="-", label="VRAIL 4.75 V"),
                Line2D([], [], color="black", linestyle="--", label="VRAIL 5.25 V"),
                Line2D([], [], color="grey", linestyle=":", label="0.75 and 1.25 mA limits")]
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    caption(fig, run, f"Row iq_trimmed, iq bench, {len(runs)} trimmed samples, {source}.")
    save(fig, out, "iq_trimmed.png")


def plot_sine(model, transistors, run, out):
    fig = figure("Model against transistors, 1 MHz sine at tt")
    levels = fig.add_axes([0.11, 0.45, 0.62, 0.45])
    error = fig.add_axes([0.11, 0.17, 0.62, 0.2], sharex=levels)
    inside = (model[:, 0] >= SINE_WINDOW[0]) & (model[:, 0] <= SINE_WINDOW[1])
    time, envelope, output = model[inside, 0] * 1e6, model[inside, 1], model[inside, 2]
    levels.plot(time, envelope, color="C0", label="ENV, model")
    levels.plot(time, output, color="C1", label="VOUT, model")
    error.plot(time, (output - envelope) * 1e3, color="C2", label="model")

    # Take each transistor vector on its own time column
    inside = (transistors[:, 0] >= SINE_WINDOW[0]) & (transistors[:, 0] <= SINE_WINDOW[1])
    time, envelope = transistors[inside, 0] * 1e6, transistors[inside, 1]
    output = np.interp(transistors[inside, 0], transistors[:, 2], transistors[:, 3])
    levels.plot(time, envelope, "--", color="C0", label="ENV, transistors")
    levels.plot(time, output, "--", color="C1", label="VOUT, transistors")
    error.plot(time, (output - envelope) * 1e3, "--", color="C3", label="transistors")

    levels.set_ylabel("Voltage (V)")
    error.set_ylabel("VOUT - ENV (mV)")
    error.set_xlabel("Time (us)")
    levels.tick_params(labelbottom=False)
    for axes in (levels, error):
        axes.grid(alpha=0.3)
    levels.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    error.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    caption(fig, run, "Agreement bench, sine_model.txt and sine_transistors.txt, two envelope cycles.")
    save(fig, out, "model_sine.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table and curves from a full run.")
    parser.add_argument("spec", help="the run's spec folder, for example build/signoff/sante/spec")
    parser.add_argument("--run", required=True, help="the name of the run, printed on every table and plot")
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet", help="folder for the table and the plots")
    parser.add_argument("--datasheet", default=ROOT / "doc" / "datasheet.md", help="document to fill in")
    parser.add_argument("--config", default=CONFIG, help="the configuration whose rows the run holds")
    args = parser.parse_args(argv)
    if not args.run.strip():
        fail("the run needs a name")

    # Read and check every input before anything is written
    values = read_values(args.spec, row_sources(args.config))
    corners = corners_of(values)
    print(f"datasheet: corners {', '.join(corners)}")
    table = characteristics(values, args.run)
    efficiency = efficiency_data(values, corners)
    curves = loop_data(args.spec, values, corners)
    psrr = psrr_data(values, corners)
    iq = iq_data(values, corners)
    model, transistors = sine_data(args.spec)
    check_datasheet(args.datasheet)

    # Write the table and the curves
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_efficiency(efficiency, corners, args.run, out)
    plot_loop(curves, corners, args.run, out)
    plot_psrr(psrr, corners, args.run, out)
    plot_iq(iq, corners, args.run, out)
    plot_sine(model, transistors, args.run, out)
    (out / "characteristics.md").write_text(table)
    print(f"datasheet: wrote {out / 'characteristics.md'}")
    fill_datasheet(args.datasheet, table)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Sante model benches"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAF_CELLS = {"bandgap", "bias", "linamp", "hyscomp", "trimcomp", "gatedrv", "pswitch", "lvlshift"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan)(?:\s|$)")
# the drivers bench's zero-current ramp: LX from -0.5 to 0.25 V in 0.5 us through 10 Ohm and the low side
RAMP_VOLTS, RAMP_SECONDS, RAMP_OHMS = 0.75, 0.5e-6, 10.0
RECORD_LENGTH = 100e-6
RECORD_SEED = 1


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def fail(text):
    progress(text)
    sys.exit(1)


def corner_params(header):
    """The .param lines of the corner header, to follow a deck's own defaults."""
    return [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]


def deck_body(name):
    """A bench deck without its title, end and leaf-cell includes, its own includes given whole paths."""
    lines = []
    for line in (BENCHES / f"{name}.sp").read_text().splitlines()[1:]:
        match = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?", line)
        if match:
            path = (BENCHES / match[1]).resolve()
            if path.parent == ROOT / "cells" and path.stem in LEAF_CELLS:
                continue
            line = f'.include "{path}"'
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    return lines


def simulate(name, header, netlist, folder, extra=()):
    """Run one bench deck at the corner and return its figures, {name: [values]}."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    text = [f"* {name} for the model", f'.include "{header}"', f'.include "{netlist}"', *deck_body(name)]
    if extra:
        # Insert before the deck's ending, which quits
        end = next(k for k, line in enumerate(text) if line.endswith('end.inc"'))
        text[end:end] = list(extra)
    text += corner_params(header) + [".end"]
    deck.write_text("\n".join(text) + "\n")
    progress(f"running {name} in {folder}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)
              or re.search(r"(?i)^\s*\.?meas\w*\s.*failed|^error: measure", line)]
    if done.returncode != 0 or errors:
        fail(f"{name} failed ({errors[0] if errors else f'exit {done.returncode}'}), see {log}")
    return figures_of(done.stdout)


def figures_of(text):
    """{name: [values]} of the lines 'name = number' in a run's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1].lower(), []).append(float(match[2]))
    return figures


def figure(figures, bench, name, index=0):
    values = figures.get(name, [])
    if len(values) <= index or not math.isfinite(values[index]):
        fail(f"{bench} printed no {name}")
    return values[index]


def zero_current_stop(trip_mv, left_ma, ron_low):
    """The inductor current at the zero-current trip and the delay to the low side opening, from the drivers
    bench's trip (LX in mV), the current left at the stop (mA) and the low side's on resistance."""
    trip = -trip_mv / 1000 / ron_low
    slope = RAMP_VOLTS / RAMP_SECONDS / (RAMP_OHMS + ron_low)
    return trip, max(0.0, (trip - left_ma / 1000) / slope)


def characterise(header, netlist, folder):
    """Model parameters from the block benches at this corner, {name: value in SI units}."""
    block = simulate("linamp_block", header, netlist, folder)
    comparator = simulate("hyscomp_block", header, netlist, folder)
    drivers = simulate("drivers", header, netlist, folder)
    idle = simulate("idle", header, netlist, folder)

    ron_low = figure(drivers, "drivers", "ron_low")
    zcd_trip, zcd_delay = zero_current_stop(figure(drivers, "drivers", "zcd_trip_mv"),
                                            figure(drivers, "drivers", "zcd_left_ma"), ron_low)
    lind = 10e-6
    qind = float(os.environ.get("SIGNOFF_QIND", "30"))
    return {
        "BW_HZ": figure(block, "linamp_block", "bw_mhz") * 1e6,
        "L_OUT": figure(block, "linamp_block", "lout_uh") * 1e-6,
        "SLEW_RISE": figure(block, "linamp_block", "slew_vus", 0) * 1e6,
        "SLEW_FALL": figure(block, "linamp_block", "slew_vus", 1) * 1e6,
        "VOUT_HIGH": figure(block, "linamp_block", "vout_high_v"),
        "VOUT_LOW": figure(block, "linamp_block", "vout_low_v"),
        "OFFSET": figure(block, "linamp_block", "offset_mv") / 1000,
        "IQ": figure(block, "linamp_block", "iq_ma") / 1000,
        "I_RAIL_IDLE": figure(idle, "idle", "irail_ma") / 1000,
        "I_RISE": figure(comparator, "hyscomp_block", "ih_rise_ma") / 1000,
        "I_FALL": figure(comparator, "hyscomp_block", "ih_fall_ma") / 1000,
        "T_COMP": figure(comparator, "hyscomp_block", "delay_ns") * 1e-9,
        "T_DRV_ON": figure(drivers, "drivers", "drv_on_ns") * 1e-9,
        "T_DRV_OFF": figure(drivers, "drivers", "drv_off_ns") * 1e-9,
        "T_DEAD_HL": figure(drivers, "drivers", "dead_ns", 0) * 1e-9,
        "T_DEAD_LH": figure(drivers, "drivers", "dead_ns", 1) * 1e-9,
        "RON_HIGH": figure(drivers, "drivers", "ron_high"),
        "RON_LOW": ron_low,
        "I_ZCD_TRIP": zcd_trip,
        "T_ZCD": zcd_delay,
        "V_RCD_TRIP": figure(drivers, "drivers", "rcd_trip_mv") / 1000,
        "R_DAMP": figure(drivers, "drivers", "damp_kohm") * 1000,
        "E_SWITCH": figure(drivers, "drivers", "esw_nj") * 1e-9,
        "I_BAT_DRV": figure(drivers, "drivers", "ibat_standing_ua") * 1e-6,
        "L_IND": lind,
        "R_IND": 2 * math.pi * 1e6 * lind / qind,
    }


def write_parameters(parameters, folder):
    corner = os.environ.get("SIGNOFF_CORNER", "by hand")
    lines = [f"// Sante model parameters at {corner}, written by benches/model.py from its block benches"]
    lines += [f"localparam real {name} = {value:.6e};" for name, value in parameters.items()]
    (folder / "sante_params.svh").write_text("\n".join(lines) + "\n")
    progress("parameters " + ", ".join(f"{name}={value:.4g}" for name, value in parameters.items()))


def run_model(folder, arguments):
    """Compile and run the model bench, and return its figures, {name: [values]}."""
    vvp = folder / "model_tb.vvp"
    compile_line = ["iverilog", "-g2012", "-I", str(folder), "-o", str(vvp),
                    str(ROOT / "model/sante.sv"), str(BENCHES / "model_tb.sv")]
    done = subprocess.run(compile_line, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"the model did not compile: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True)
    name = "sine" if "+sine" in arguments else "record"
    (folder / f"model_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        fail(f"the model run failed, see {folder}/model_{name}.log")
    return figures_of(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agreement"])
    arguments = parser.parse_args()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VBAT", "SIGNOFF_VDD",
                     "SIGNOFF_RLOAD"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    supplies = [f"+vbat={os.environ['SIGNOFF_VBAT']}", f"+vrail={os.environ['SIGNOFF_VDD']}",
                f"+rload={os.environ['SIGNOFF_RLOAD']}"]

    # Characterise the blocks and write the parameter file
    write_parameters(characterise(header, netlist, folder), folder)

    # Run the model on the sine, with its waveform for the datasheet
    sine = run_model(folder, [*supplies, "+sine", f"+wave={folder}/sine_model.txt"])
    efficiency = figure(sine, "the model", "eff_model_pct")

    if arguments.bench == "model":
        # Run the model on the Gaussian record
        record = folder / "envelope.txt"
        done = subprocess.run([sys.executable, str(BENCHES / "envelope.py"), str(record), "--seed", str(RECORD_SEED),
                               "--length", str(RECORD_LENGTH)], capture_output=True, text=True)
        if done.returncode != 0:
            fail(f"the envelope generator failed: {done.stderr.strip()}")
        progress(done.stdout.strip())
        tracking = figure(run_model(folder, [*supplies, f"+record={record}"]), "the model", "track_err_pct")
        print(f"track_err_pct = {tracking:.4f}")
        print(f"eff_model_pct = {efficiency:.4f}")
        print(f"err_model_pct = {figure(sine, 'the model', 'err_model_pct'):.4f}")
        print(f"fsw_model_mhz = {figure(sine, 'the model', 'fsw_model_mhz'):.4f}")
        return

    # Run the transistor sine deck at the same corner, with its waveform for the datasheet
    wave = [".control", "wrdata sine_transistors.txt v(env_s) v(vout) i(lbuck)", ".endc"]
    transistors = simulate("sine", header, netlist, folder, wave)
    measured = figure(transistors, "sine", "eff_pct")
    print(f"eff_model_pct = {efficiency:.4f}")
    print(f"eff_spice_pct = {measured:.4f}")
    print(f"eff_delta_pp = {abs(efficiency - measured):.4f}")


if __name__ == "__main__":
    main()

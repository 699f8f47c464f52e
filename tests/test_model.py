"""Known-answer tests of the model bench: envelope record, model testbench measures, parameter reading."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import envelope  # noqa: E402
import model  # noqa: E402


def run_model(case, tmp_path, *arguments):
    """Compile the model bench with the parameters of a case and run it; returns (exit code, figures, log)."""
    vvp = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(CASES / case), "-o", str(vvp), str(ROOT / "model/sante.sv"),
                    str(ROOT / "benches/model_tb.sv")], check=True)
    print(f"running the model bench on {case} {' '.join(arguments)}")
    done = subprocess.run(["vvp", "-n", str(vvp), "+vbat=3.6", "+vrail=5.0", "+rload=50", *arguments],
                          capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


def write_record(path, count=1301, step=10e-9):
    """A 1 MHz sine of 1 V about 2.5 V as an envelope record."""
    values = 2.5 + np.sin(2 * np.pi * 1e6 * step * np.arange(count))
    path.write_text(f"{step:.6e} {count}\n" + "\n".join(f"{value:.6f}" for value in values) + "\n")
    return path


def lag_error_pct(bandwidth, frequency=1e6, amplitude=1.0):
    """RMS error of a first-order follower on a sine, as a share of the 2 V swing."""
    gain = frequency / math.hypot(frequency, bandwidth)
    return 100 * amplitude * gain / math.sqrt(2) / 2


def test_envelope_is_gaussian_flat_and_clipped():
    free = envelope.envelope(1, 20e-6, low=-np.inf, high=np.inf)
    assert np.mean(free) == pytest.approx(2.5, abs=1e-9)
    assert np.sqrt(np.mean((free - 2.5) ** 2)) == pytest.approx(0.4, rel=1e-9)
    spectrum = abs(np.fft.rfft(free - 2.5))
    frequency = np.fft.rfftfreq(len(free), 1e-9)
    assert spectrum[frequency > 5e6].max() < 1e-9 * spectrum.max()
    assert spectrum[(frequency > 0) & (frequency < 5e6)].min() > 0
    clipped = envelope.envelope(1, 20e-6)
    assert clipped.min() >= 1.5 and clipped.max() <= 3.5
    assert (clipped == 1.5).any() and (clipped == 3.5).any()


def test_envelope_seed_is_fixed():
    assert np.array_equal(envelope.envelope(3, 5e-6), envelope.envelope(3, 5e-6))
    assert not np.array_equal(envelope.envelope(3, 5e-6), envelope.envelope(4, 5e-6))


def test_efficiency_of_the_linear_stage_alone(tmp_path):
    code, figures, log = run_model("model_linear", tmp_path, "+sine")
    assert code == 0, log
    volts = 2.5 + np.sin(2 * np.pi * np.linspace(0, 1, 100001))
    current = volts / 50
    pull_up = 0.5 * (current + np.sqrt(current ** 2 + 4 * 1e-3 ** 2))
    expected = 100 * np.mean(volts * current) / (5.0 * np.mean(2.5e-3 - 1e-3 + pull_up))
    assert figures["eff_model_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["err_model_pct"] < 0.05
    assert figures["fsw_model_mhz"] == 0


def test_tracking_error_of_a_known_lag(tmp_path):
    code, figures, log = run_model("model_lag", tmp_path, "+sine")
    assert code == 0, log
    assert figures["err_model_pct"] == pytest.approx(lag_error_pct(10e6), rel=0.02)


def test_record_tracking_error_of_a_known_lag(tmp_path):
    record = write_record(tmp_path / "record.txt")
    code, figures, log = run_model("model_lag", tmp_path, f"+record={record}")
    assert code == 0, log
    assert figures["track_err_pct"] == pytest.approx(lag_error_pct(10e6), rel=0.02)


def test_missing_or_short_record_fails(tmp_path):
    code, figures, log = run_model("model_lag", tmp_path, f"+record={tmp_path / 'none.txt'}")
    assert code != 0 and "track_err_pct" not in figures
    short = tmp_path / "short.txt"
    short.write_text("1.0e-08 1301\n2.5\n2.6\n")
    code, figures, log = run_model("model_lag", tmp_path, f"+record={short}")
    assert code != 0 and "track_err_pct" not in figures
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("step count\n2.5\n")
    code, figures, log = run_model("model_lag", tmp_path, f"+record={garbled}")
    assert code != 0 and "track_err_pct" not in figures


def test_zero_current_stop_from_the_drivers_bench():
    trip, delay = model.zero_current_stop(4.0, -10.0, 0.5)
    assert trip == pytest.approx(-8e-3)
    assert delay == pytest.approx(2e-3 / (0.75 / 0.5e-6 / 10.5))
    trip, delay = model.zero_current_stop(-4.0, -10.0, 0.5)
    assert trip == pytest.approx(8e-3)
    assert delay == pytest.approx(18e-3 / (0.75 / 0.5e-6 / 10.5))


def test_figures_are_read_and_a_missing_one_fails():
    line = "irail_ma            =  2.496654e+00 from=  1.059000e-06 to=  4.000000e-06"
    assert model.FIGURE.match(line).groups() == ("irail_ma", "2.496654e+00")
    assert model.FIGURE.match("esw_nj = ") is None
    figures = {"dead_ns": [3.2, 2.8]}
    assert model.figure(figures, "drivers", "dead_ns", 1) == 2.8
    with pytest.raises(SystemExit):
        model.figure(figures, "drivers", "dead_ns", 2)
    with pytest.raises(SystemExit):
        model.figure({"ron_low": [math.nan]}, "drivers", "ron_low")


def test_deck_body_drops_leaf_cells_and_keeps_the_top():
    body = model.deck_body("idle")
    includes = [line for line in body if line.lower().startswith(".include")]
    assert any(line.endswith('cells/sante.sp"') for line in includes)
    assert all(pathlib.Path(line.split('"')[1]).is_absolute() for line in includes)
    body = model.deck_body("hyscomp_block")
    assert not any("hyscomp.sp" in line or "bias.sp" in line for line in body)

"""Known-answer tests of the bench measures in benches/measure."""

import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

CASES = pathlib.Path(__file__).parent / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


def run(case):
    print(f"running {case}")
    done = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=CASES, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, word in FIGURE.findall(done.stdout):
        try:
            figures[name.lower()] = float(word)
        except ValueError:
            figures[name.lower()] = None
    return done.stdout + done.stderr, figures


def known_loop():
    """The loop of tian_known.sp, worked from its element values."""
    frequency = np.logspace(4, 9, 400001)
    s = 2j * np.pi * frequency
    first = 100 / (1 + s / (2 * np.pi * 1e6)) / (1 + s / (2 * np.pi * 200e6))
    output_cap = 1 / (2 * np.pi * 40e6 * 100)
    cap_impedance = 1 / (s * output_cap)
    source_impedance = 100 * cap_impedance / (100 + cap_impedance)
    open_voltage = first * cap_impedance / (100 + cap_impedance)
    input_impedance = 1 / (1 / 900 + s * 2e-12)
    loop = open_voltage * input_impedance / (source_impedance + input_impedance)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    unity = np.argmax(abs(loop) < 1)
    flip = np.argmax(phase < -180)
    closed = abs(loop / (1 + loop))
    closed_db = 20 * np.log10(closed / closed[0])
    corner = np.argmax(closed_db < -3)
    return {"ugf_mhz": frequency[unity] / 1e6, "pm_deg": 180 + phase[unity], "gm_db": -20 * math.log10(abs(loop[flip])),
            "bw_mhz": frequency[corner] / 1e6, "peak_db": closed_db.max()}


def test_loop_gain_of_a_known_loop():
    log, figures = run("tian_known")
    expected = known_loop()
    for name in ("ugf_mhz", "bw_mhz"):
        assert figures[name] == pytest.approx(expected[name], rel=0.001), name
    for name in ("pm_deg", "gm_db", "peak_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.05), name


def test_tone_amplitudes_and_rejection():
    log, figures = run("tone_known")
    assert figures["out_mv"] == pytest.approx(1.0, rel=0.02)
    assert figures["rail_mv"] == pytest.approx(20.0, rel=0.02)
    assert figures["psrr_db"] == pytest.approx(26.02, abs=0.2)


def test_edges_of_a_known_pulse_train():
    log, figures = run("edges_known")
    assert figures["edges"] == 6
    assert figures["fsw_mhz"] == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("case, figure", [("tone_missing", "psrr_db"), ("edges_missing", "fsw_mhz"),
                                          ("inductance_missing", "lout_uh")])
def test_a_missing_input_fails(case, figure):
    log, figures = run(case)
    assert "Error" in log
    assert figures.get(figure) is None


def test_power_and_error_of_known_signals():
    log, figures = run("power_known")
    stored = 0.5 * 10e-6 * (0.03**2 - 0.01**2) / 2e-6
    assert figures["pbat"] == pytest.approx(0.18, rel=0.001)
    assert figures["eff_pct"] == pytest.approx(100 * (2.5**2 + 0.5 + 2 * 2.5 * 0.02 + 0.02**2 + 0.04**2 / 2) / 50 / (0.28 - stored), rel=0.002)
    assert figures["err_pct"] == pytest.approx(100 * math.sqrt(0.02**2 + 0.04**2 / 2) / 2, rel=0.01)
    assert figures["ripple_mv"] == pytest.approx(80, rel=0.01)


def test_settling_of_a_known_rise():
    log, figures = run("settle_known")
    assert figures["settle_us"] == pytest.approx(1 + math.log(50) - 2, rel=0.005)


def test_settling_before_the_reference_is_zero():
    log, figures = run("settle_early")
    assert figures["settle_us"] == 0


def test_settling_outside_the_band_has_no_value():
    log, figures = run("settle_outside")
    assert math.isnan(figures["settle_us"])


def test_settling_with_a_late_exit_has_no_value():
    log, figures = run("settle_ripple")
    assert math.isnan(figures["settle_us"])


def test_rejection_takes_out_a_tone_the_rail_does_not_cause():
    log, figures = run("tone_difference")
    assert figures["out_mv"] == pytest.approx(1.0, rel=0.02)
    assert figures["psrr_db"] == pytest.approx(26.02, abs=0.2)


def test_inductance_of_a_known_impedance():
    log, figures = run("inductance_known")
    frequency = 10 ** (5 + np.arange(301) / 100)
    omega = 2 * np.pi * frequency
    reactance = omega * 0.1e-6 - 1 / (omega * 2e-6)
    band = (frequency >= 1e6 * (1 - 1e-9)) & (frequency <= 5e6)
    expected = np.sum(omega[band] * reactance[band]) / np.sum(omega[band] ** 2) * 1e6
    assert expected == pytest.approx(0.0983, abs=0.001)
    assert figures["lout_uh"] == pytest.approx(expected, rel=0.005)

"""Tests of the run-time table read from ngspice logs."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "scripts"))
import cpu_times  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def test_times_add_up_by_bench_and_corner():
    found = cpu_times.times(CASES / "cpu_run", CORNERS, ["trim_logic"])
    assert found[("sine", "tt")] == [50.5]
    assert sorted(found[("sine", "ss_hot")]) == [30.0, 70.0]
    assert found[("iq", "ss_cold")] == [10.0]
    assert found[("loop", "tt")] == [2.25]
    assert found[("model", "tt")] == [90.5]
    assert ("trim_logic", "tt") not in found
    text = cpu_times.table(found, CORNERS)
    assert "| sine | 50 s, 1 run |  | 100 s, 2 runs |  |" in text
    assert "| model | 90 s, 1 run |  |  |  |" in text
    assert "Total: 4.2 minutes of ngspice run time in 6 ngspice runs." in text


def test_a_command_bench_without_ngspice_must_be_named():
    with pytest.raises(SystemExit, match="no ngspice log in .*trim_logic"):
        cpu_times.times(CASES / "cpu_run", CORNERS)
    with pytest.raises(SystemExit, match="missing has no run"):
        cpu_times.times(CASES / "cpu_run", CORNERS, ["trim_logic", "missing"])


def test_a_command_bench_with_a_garbled_deck_log_fails(tmp_path):
    point = tmp_path / "model" / "tt"
    point.mkdir(parents=True)
    (point / "command.log").write_text("model: running idle\n")
    (point / "linamp_block.log").write_text("Total elapsed time (seconds) = 30.5\n")
    (point / "idle.log").write_text("Total elapsed time (seconds) = \n")
    with pytest.raises(SystemExit, match="no elapsed time in .*idle.log"):
        cpu_times.times(tmp_path, CORNERS)


def test_the_longest_corner_name_wins_in_either_order():
    assert cpu_times.corner_of("ss_hot_vbat_3.0", ["ss", "ss_hot"]) == "ss_hot"
    assert cpu_times.corner_of("ss_hot_vbat_3.0", ["ss_hot", "ss"]) == "ss_hot"
    assert cpu_times.corner_of("ss_vout_2.5", ["ss_hot", "ss"]) == "ss"


def test_a_garbled_log_fails():
    with pytest.raises(SystemExit, match="no elapsed time"):
        cpu_times.times(CASES / "cpu_garbled", CORNERS)


def test_an_unknown_corner_fails():
    with pytest.raises(SystemExit, match="at none of the corners"):
        cpu_times.times(CASES / "cpu_run", ["warm"])


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench runs"):
        cpu_times.times(tmp_path, CORNERS)


def test_a_later_run_compares_with_the_same_run_folders():
    after = cpu_times.point_times(CASES / "cpu_later", CORNERS)
    before = cpu_times.point_times(CASES / "cpu_run", CORNERS, only={(bench, point) for bench, _, point in after})
    assert ("sine", "ss_hot", "ss_hot_vbat_4.2_vdd_4.75") not in before
    text = cpu_times.compare(before, after, CORNERS)
    assert "| loop | tt | 1 | 2 s | 1 s | -44 % |" in text
    assert "| sine | tt | 1 | 50 s | 40 s | -20 % |" in text
    assert "| sine | ss_hot | 1 | 70 s | 35 s | -50 % |" in text
    assert "Total: 2.0 minutes before and 1.3 after, -37 %, over 3 ngspice runs." in text


def test_a_later_run_folder_missing_before_fails():
    after = cpu_times.point_times(CASES / "cpu_unmatched", CORNERS)
    before = cpu_times.point_times(CASES / "cpu_run", CORNERS, ["trim_logic"])
    with pytest.raises(SystemExit, match="sine/ff_cold_vbat_4.2_vdd_5.25 has no run in the earlier folder"):
        cpu_times.compare(before, after, CORNERS)

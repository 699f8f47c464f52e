"""Tests of the merge of an extraction's parallel fingers into devices with a multiplier."""

import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "scripts"))
import merge_parallel  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parents[1] / "scripts" / "merge_parallel.py"


def devices(lines):
    return [line for line in lines if line[:1] in ("X", "x")]


def test_fingers_merge_with_drain_and_source_swapped():
    out, before, after = merge_parallel.merge((CASES / "merge_fingers.spice").read_text().splitlines())
    assert (before, after) == (10, 6)
    found = devices(out)
    # X0, X1 (swapped) and X2 are one finger three times
    assert found[0] == ("X0 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1 m=3 mult=3")
    # the end fingers X3 and X4 are the same device, written either way round, and differ from the inner ones
    assert found[1] == ("X3 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=1 m=2 mult=2")
    # another drain, another length: alone, without a multiplier
    # (and each merged device carries mult as well as m, so that the kit's mismatch sigma scales with the count)
    assert found[2].startswith("X5 B G S S ") and " m=" not in found[2]
    assert found[3].startswith("X6 A G S S ") and found[3].endswith("w=12 l=2")
    # a MIM capacitor keeps its plates in order: X8 is the other way round and stays apart
    assert found[4] == "X7 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2"
    assert found[5] == "X8 B A sky130_fd_pr__cap_mim_m3_1 w=10 l=10"


def test_everything_else_passes_through_in_order():
    lines = (CASES / "merge_fingers.spice").read_text().splitlines()
    out, _, _ = merge_parallel.merge(lines)
    rest = [line for line in out if line[:1] not in ("X", "x")]
    assert rest == [line for line in lines if line[:1] not in ("X", "x")]
    assert out.index(devices(out)[0]) == lines.index(devices(lines)[0])


def test_a_continued_line_stops_the_merge(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, CASES / "merge_continued.spice", tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "continuation line not read" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_a_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt none A\n.ends none\n")
    result = subprocess.run([sys.executable, SCRIPT, empty, tmp_path / "out.spice"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no devices" in result.stderr


def test_a_device_with_a_multiplier_already_stops_the_merge():
    line = "X0 A G S S sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 mult=2"
    try:
        merge_parallel.merge([line])
    except ValueError as err:
        assert "multiplier already" in str(err)
    else:
        raise AssertionError("a device with mult passed through")

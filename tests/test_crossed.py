"""Tests of the crossed-corner write-up."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "scripts"))
import crossed  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Dead time | at least 1, at most 5 | 0.8 | ns | sf_hot | 0.8 | 0.8 | missed on the schematic |
"""


def test_corners_are_the_configuration_own_in_order():
    names = [corner["name"] for corner in crossed.corners(CASES / "crossed_corners.toml")]
    assert names == ["ss_cold_high", "sf_hot"]


def test_each_corner_gets_its_conditions_and_verdict():
    first, second = crossed.corners(CASES / "crossed_corners.toml")
    text = crossed.render(["drivers"], [(first, 0, TABLE), (second, 1, TABLE)])
    assert "| ss_cold_high | ss | -40 C | 5.25 V | 4.2 V | 1.95 V | high R, high C | every row met |" in text
    assert "| sf_hot | sf | 125 C | 5.0 V | 3.6 V | 1.8 V | nominal R, nominal C | rows missed or not measured |" in text
    assert text.count("missed on the schematic") == 2


def test_a_run_with_no_table_is_a_failure():
    first, _ = crossed.corners(CASES / "crossed_corners.toml")
    text = crossed.render(["drivers"], [(first, 2, None)])
    assert "no table, the run failed" in text
    assert "exited with status 2 and wrote no table" in text
    assert "every row met" not in text

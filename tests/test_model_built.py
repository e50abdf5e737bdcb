import math

import pytest

from orchardcells.model import point, report

GOOD = """
[runs]
gbw = "the noise run"
slew = "the settling run"

[tt]
gbw_mhz = 27.0
slew_v_per_us = 50.0
miller_cap_pf = 0.5
settle_ns = 100.0

[slow]
gbw_mhz = 21.0
slew_v_per_us = 34.0
miller_cap_pf = 0.5
settle_ns = 130.0

[fast]
gbw_mhz = 35.0
slew_v_per_us = 73.0
miller_cap_pf = 0.5
settle_ns = 80.0
"""


def write(tmp_path, text):
    path = tmp_path / "built.toml"
    path.write_text(text)
    return path


# HAND CALCULATIONS
def test_built_settling_by_hand():
    # 1 V/us per side against tau = 10 ns: knee 10 mV, step 0.375 V, band 0.375 mV
    gbw = 1 / (2 * math.pi * point.beta(0.25) * 10e-9)
    result = point.built_settling(0.25, 1.5, gbw, 1e6, "slow")
    assert result.tau == pytest.approx(10e-9, rel=1e-9)
    expected = (0.375 - 0.01) / 1e6 + 10e-9 * math.log(0.01 / 0.375e-3) + 8e-9
    assert result.settle == pytest.approx(expected, rel=1e-9)
    assert result.settle == pytest.approx(405.8e-9, rel=1e-3)


def test_built_settling_takes_no_corner_factor():
    tt = point.built_settling(0.25, 1.5, 20e6, 10e6, "tt")
    slow = point.built_settling(0.25, 1.5, 20e6, 10e6, "slow")
    assert tt == slow


def test_built_settling_is_faster_with_more_gbw_and_slew_in_both_orders():
    low = point.built_settling(0.25, 1.5, 20e6, 10e6, "tt")
    high = point.built_settling(0.25, 1.5, 25e6, 15e6, "tt")
    assert high.settle < low.settle
    assert high.integration_settling < low.integration_settling


@pytest.mark.parametrize("gbw, slew", [(0.0, 1e6), (1e6, -1.0), (math.nan, 1e6), (1e6, math.inf)])
def test_built_settling_refuses_bad_figures(gbw, slew):
    with pytest.raises(ValueError):
        point.built_settling(0.25, 1.5, gbw, slew, "tt")


def test_built_settling_refuses_an_unknown_corner():
    with pytest.raises(ValueError):
        point.built_settling(0.25, 1.5, 20e6, 10e6, "nokit")


# REPORT SECTION
def test_section_prints_each_corner(tmp_path):
    text = report.built_section(0.25, 1.5, write(tmp_path, GOOD))
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| slow") or line.startswith("| fast")]
    assert len(rows) == 3
    slow = point.built_settling(0.25, 1.5, 21e6, 17e6, "slow")
    assert f"| {slow.settle * 1e9:.0f} | 130.0 |" in text
    assert "the noise run" in text and "the settling run" in text


def test_committed_figures_read(tmp_path):
    assert set(report.read_built(report.BUILT)["corners"]) == set(point.CORNERS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.read_built(tmp_path / "absent.toml")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("[fast]", "[fastest]"),
    lambda text: text.replace("gbw_mhz = 35.0", "gbw_mhz = \"35\""),
    lambda text: text.replace("slew_v_per_us = 34.0", "slew_v_per_us = 0.0"),
    lambda text: text.replace("settle_ns = 100.0\n", ""),
    lambda text: text.replace("miller_cap_pf = 0.5\nsettle_ns = 80.0", "miller_cap_pf = -0.5\nsettle_ns = 80.0"),
    lambda text: text.replace("slew = \"the settling run\"", ""),
    lambda text: text.replace("gbw = \"the noise run\"", "gbw = \"\""),
    lambda text: text.replace("[runs]", "[runs"),
    lambda text: text.replace("gbw_mhz = 27.0", "gbw_mhz = true"),
])
def test_garbled_file_fails(tmp_path, change):
    with pytest.raises(ValueError):
        report.read_built(write(tmp_path, change(GOOD)))

import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from scipy.optimize import brentq

import benchkit
from benchkit import VDD

COMMON_MODE_V = 1.65
SWING_LOW_V = 0.85
SWING_HIGH_V = 2.45
SERVO_GAIN = 100
# The servo's drive x puts VCM +- PIN_REACH_V tanh(x / SERVO_SCALE_V) on the pins, slope 1 at x = 0
PIN_REACH_V = 0.25
SERVO_SCALE_V = 0.5
SERVO_TOLERANCE_MV = 1.0
CM_TOLERANCE_MV = 20.0
# The stand-in's pair source sits one VGS below the input common mode, its first stage rests 0.95 V below VDD
STAND_IN_VGS = 0.9
STAND_IN_REST_BELOW_VDD = 0.95
GAINS = ["dc_gain_db", "dc_gain_edge_low_db", "dc_gain_edge_high_db", "dc_gain_edge_db"]


def openloop(folder, text=None, **params):
    return benchkit.run_ota(text or benchkit.deck("openloop"), params, folder)


def healthy(name):
    return benchkit.OTA_HEALTHY[name]


def stand_in(folder, old, new):
    text = benchkit.OTA_STAND_IN.read_text()
    changed = re.sub(old, new, text)
    assert changed != text
    path = folder / "stand_in.spice"
    path.write_text(changed)
    return path


# HAND CALCULATION
def test_gain_and_gbw_by_hand(tmp_path):
    dc_gain = 10 ** (healthy("gain_db") / 20)
    pole1, pole2 = healthy("pole1_hz"), healthy("pole2_hz")
    # |A| at 1 Hz, and the unity-gain frequency from (1 + f^2/p1^2)(1 + f^2/p2^2) = A0^2
    expected_db = 20 * math.log10(dc_gain / math.sqrt((1 + (1 / pole1) ** 2) * (1 + (1 / pole2) ** 2)))
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - dc_gain ** 2
    gbw = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    run = openloop(tmp_path)
    assert run.returncode == 0 and not run.errors()
    assert run.figure("dc_gain_db") == pytest.approx(expected_db, abs=0.01)
    assert run.figure("gbw_mhz") == pytest.approx(gbw / 1e6, rel=0.005)


@pytest.mark.parametrize("gain_db", [59.0, 61.0])
def test_gain_beside_the_limit(tmp_path, gain_db):
    run = openloop(tmp_path, gain_db=gain_db)
    assert run.figure("dc_gain_db") == pytest.approx(gain_db, abs=0.01)
    assert (run.figure("dc_gain_db") >= 60) == (gain_db >= 60)


def test_operating_points_by_hand(tmp_path):
    run = openloop(tmp_path)
    rest = VDD - STAND_IN_REST_BELOW_VDD
    # At an edge the second stage's gain carries the differential output back to the first stage
    o1_step = (SWING_HIGH_V - SWING_LOW_V) / 2 / healthy("second_gain")
    expected = {
        "tail_v": COMMON_MODE_V - STAND_IN_VGS, "o1p_v": rest, "o1n_v": rest,
        "outp_v": COMMON_MODE_V, "outn_v": COMMON_MODE_V, "out_cm_v": COMMON_MODE_V,
        "tail_edge_low_v": COMMON_MODE_V - STAND_IN_VGS, "o1p_edge_low_v": rest + o1_step, "o1n_edge_low_v": rest - o1_step,
        "outp_edge_low_v": SWING_LOW_V, "outn_edge_low_v": SWING_HIGH_V,
        "tail_edge_high_v": COMMON_MODE_V - STAND_IN_VGS, "o1p_edge_high_v": rest - o1_step, "o1n_edge_high_v": rest + o1_step,
        "outp_edge_high_v": SWING_HIGH_V, "outn_edge_high_v": SWING_LOW_V,
    }
    for name, value in expected.items():
        assert run.figure(name) == pytest.approx(value, abs=1e-3), name


# SERVO
def test_schematic_servo_corner_moves_no_figure(tmp_path):
    # The committed OTA at tt, the two runs side by side
    corners = [0.1, 1.0]
    with ThreadPoolExecutor(len(corners)) as pool:
        done = pool.map(lambda hertz: benchkit.run_schematic_ota(benchkit.with_servo_corner("openloop", hertz), tmp_path / f"{hertz:g}"), corners)
        runs = dict(zip(corners, done))
    for hertz, run in runs.items():
        assert run.returncode == 0 and not run.errors(), hertz
    for name in GAINS:
        assert runs[1.0].figure(name) == pytest.approx(runs[0.1].figure(name), abs=0.1), name
    assert runs[1.0].figure("gbw_mhz") == pytest.approx(runs[0.1].figure("gbw_mhz"), rel=1e-3)


def test_tenfold_servo_corner_moves_no_figure(tmp_path):
    params = {"drop_high_db": 2.0, "drop_low_db": 1.0}
    runs = {hertz: openloop(tmp_path / f"{hertz:g}", benchkit.with_servo_corner("openloop", hertz), **params) for hertz in (0.01, 0.1, 1.0)}
    for hertz, run in runs.items():
        assert run.returncode == 0 and not run.errors(), hertz
        for name in GAINS:
            assert run.figure(name) == pytest.approx(runs[0.1].figure(name), abs=0.1), (hertz, name)
        assert run.figure("gbw_mhz") == pytest.approx(runs[0.1].figure("gbw_mhz"), rel=1e-3), hertz


def servo_miss_mv(offset_v, target_v):
    """The servo settles where its drive x = -servo_gain (A0 (pins + offset) - t) and leaves |x| / servo_gain."""
    dc_gain = 10 ** (healthy("gain_db") / 20)

    def pins(drive):
        return 2 * PIN_REACH_V * math.tanh(drive / SERVO_SCALE_V)

    drive = brentq(lambda x: x + SERVO_GAIN * (dc_gain * (pins(x) + offset_v) - target_v), -SERVO_SCALE_V, SERVO_SCALE_V)
    return 1e3 * abs(drive) / SERVO_GAIN


@pytest.mark.parametrize("offset_v", [0.09, 0.11, -0.09, -0.11])
def test_servo_miss_beside_the_tolerance(tmp_path, offset_v):
    # A positive offset is worst at the low edge and a negative one at the high edge, each 0.5 percent
    # above the centre's miss. The pins' tanh needs a drive 1.1 percent above the linear one at 90 mV.
    targets = [0, SWING_LOW_V - SWING_HIGH_V, SWING_HIGH_V - SWING_LOW_V]
    worst_mv = max(servo_miss_mv(offset_v, target) for target in targets)
    run = openloop(tmp_path, offset_v=offset_v)
    assert run.figure("servo_miss_mv") == pytest.approx(worst_mv, rel=0.002)
    inside = worst_mv < SERVO_TOLERANCE_MV
    assert (run.returncode == 0) == inside
    for name in GAINS + ["gbw_mhz"]:
        assert run.prints(name) == inside, name


@pytest.mark.parametrize("miss_mv", [19.0, 21.0])
def test_common_mode_miss_beside_the_tolerance(tmp_path, miss_mv):
    # The CMFB loop of DC gain T leaves T / (1 + T) of its amplifier's offset on the output common mode
    loop = 10 ** (healthy("cm_gain_db") / 20)
    run = openloop(tmp_path, cm_offset_v=miss_mv / 1e3 * (1 + loop) / loop)
    assert run.figure("cm_miss_mv") == pytest.approx(miss_mv, rel=0.01)
    inside = miss_mv < CM_TOLERANCE_MV
    assert (run.returncode == 0) == inside
    for name in GAINS + ["gbw_mhz"]:
        assert run.prints(name) == inside, name


def test_clipped_output_fails(tmp_path):
    # The servo still reaches the differential target by pushing the other side down by the
    # clipped distance, and the common mode falls with it
    run = openloop(tmp_path, output_ceiling=2.3)
    assert run.figure("outp_edge_high_v") == pytest.approx(2.3, abs=1e-3)
    assert run.figure("servo_miss_mv") < SERVO_TOLERANCE_MV
    assert run.figure("cm_miss_mv") == pytest.approx((SWING_HIGH_V - 2.3) * 1e3, rel=0.02)
    assert run.returncode != 0
    assert not run.prints("dc_gain_edge_db")


# WORST EDGE
@pytest.mark.parametrize("drops", [(3.0, 1.0), (1.0, 3.0)], ids=["high_edge_lower", "low_edge_lower"])
def test_edge_gain_is_the_lower_point(tmp_path, drops):
    high, low = drops
    run = openloop(tmp_path, drop_high_db=high, drop_low_db=low)
    gain_db = healthy("gain_db")
    assert run.figure("dc_gain_db") == pytest.approx(gain_db, abs=0.01)
    assert run.figure("dc_gain_edge_high_db") == pytest.approx(gain_db - high, abs=0.01)
    assert run.figure("dc_gain_edge_low_db") == pytest.approx(gain_db - low, abs=0.01)
    assert run.figure("dc_gain_edge_db") == pytest.approx(gain_db - max(drops), abs=0.01)


# MISSING OR GARBLED CELLS
@pytest.mark.parametrize("net, figures", [
    ("tail", ["tail_v", "tail_edge_low_v", "tail_edge_high_v"]),
    ("o1p", ["o1p_v", "o1p_edge_low_v", "o1p_edge_high_v"]),
    ("o1n", ["o1n_v", "o1n_edge_low_v", "o1n_edge_high_v"]),
])
def test_missing_inner_net_fails(tmp_path, net, figures):
    path = stand_in(tmp_path, rf"\b{net}\b", f"{net}_renamed")
    run = benchkit.run_ota(benchkit.deck("openloop"), {}, tmp_path / "run", path)
    assert run.errors()
    for name in figures:
        with pytest.raises(benchkit.BenchError):
            run.figure(name)


def test_missing_subcircuit_fails(tmp_path):
    path = stand_in(tmp_path, r"\.subckt bias ", ".subckt bias_renamed ")
    run = benchkit.run_ota(benchkit.deck("openloop"), {}, tmp_path / "run", path)
    assert run.returncode != 0 or run.errors()
    assert not run.prints("dc_gain_db")


def test_open_tail_input_fails(tmp_path):
    # The stand-in's gm follows the tail current, so a deck that leaves ITAIL open reads no gain
    text = benchkit.deck("openloop")
    opened = text.replace("cmfb_loop cmfb_loop tail load", "cmfb_loop cmfb_loop tail_open load")
    assert opened != text
    run = openloop(tmp_path, opened)
    assert run.returncode != 0
    assert not run.prints("dc_gain_db")

import math
import re

import pytest

import benchkit
from orchardcells import sizing
from orchardcells.schematic import network

INTEGRATOR = sizing.load("modulator")["integrator"]
SWING_LOW_V = 0.85
SWING_HIGH_V = 2.45
PIN_TOLERANCE = 0.1


def cap_cmim_ff(side_um, units=1):
    return units * (network.AREA_FF_PER_UM2 * side_um ** 2 + 4 * network.EDGE_FF_PER_UM * side_um)


# Cs, Ci and the wiring of the deck at cap_typ, as netlist/ota_bench.spice draws them
UNIT_SIDE_UM = network.square_side(INTEGRATOR["unit_cap_ff"])
CS_FF = cap_cmim_ff(UNIT_SIDE_UM, INTEGRATOR["cs_units"])
CI_FF = cap_cmim_ff(UNIT_SIDE_UM, INTEGRATOR["ci_units"])
WIRING_FF = cap_cmim_ff(network.square_side(network.WIRING_FF))
WITHDRAWN_GAIN = (CI_FF + CS_FF + WIRING_FF) / CS_FF


def gain_run(folder, text=None, stand_in=benchkit.OTA_STAND_IN, **params):
    return benchkit.run_ota(text or benchkit.deck("noise_gain"), params, folder, stand_in)


def edited(old, new):
    text = benchkit.deck("noise_gain")
    assert text.count(old) == 1
    return text.replace(old, new)


def deck_ratio(text):
    found = re.findall(r"^\.param cs_over_ci=(\S+)[ \t]*$", text, re.M)
    if len(found) != 1:
        raise benchkit.BenchError(f"cs_over_ci is set {len(found)} times in the deck")
    return benchkit.spice_value(found[0])


# GAIN OF THE HEALTHY INTEGRATOR
def test_gain_to_the_input_reads_one(tmp_path):
    run = gain_run(tmp_path)
    assert run.returncode == 0 and not run.errors()
    assert run.figure("noise_gain") == pytest.approx(1.0, abs=0.01)
    assert abs(run.figure("noise_gain") - 1) < abs(run.figure("noise_gain") - WITHDRAWN_GAIN) / 100
    assert run.figure("pin_ratio") == pytest.approx(1.0, abs=0.01)


def test_direct_term_reads_one_plus_wiring_over_ci(tmp_path):
    # The stand-in has no input capacitance, so the wiring alone loads the summing node
    run = gain_run(tmp_path)
    assert run.figure("direct_gain") == pytest.approx(1 + WIRING_FF / CI_FF, abs=0.005)


def test_deck_ratio_follows_the_sizing_table():
    assert deck_ratio(benchkit.deck("noise_gain")) == pytest.approx(INTEGRATOR["cs_units"] / INTEGRATOR["ci_units"])
    for garbled in ("", ".param cs_over_ci=0.25\n.param cs_over_ci=0.25\n", ".param cs_over_ci={cs / ci}\n"):
        with pytest.raises(benchkit.BenchError):
            deck_ratio(garbled)


# PLANTED FACTORS
# A second Cs on both halves doubles Cs/Ci and a second Ci halves it, while the deck still divides by
# the table's ratio, and the direct term carries the wiring over the Ci it sees
@pytest.mark.parametrize("element, gain, direct", [
    ("xcs_{side} top_{side} bottom_{side} network_cs", 2.0, 1 + WIRING_FF / CI_FF),
    ("xci_{side} sum_{side} out{side} network_ci", 0.5, 1 + WIRING_FF / (2 * CI_FF)),
])
def test_doubled_capacitor_moves_the_reading(tmp_path, element, gain, direct):
    text = benchkit.deck("noise_gain")
    for side in "pn":
        old = element.format(side=side)
        twin = old.replace(f"_{side} ", f"_{side}_twin ", 1)
        text = text.replace(old + "\n", old + "\n" + twin + "\n")
    assert text.count("_twin") == 2
    run = gain_run(tmp_path, text)
    assert run.returncode == 0
    assert run.figure("noise_gain") == pytest.approx(gain, abs=0.01 * gain)
    assert run.figure("direct_gain") == pytest.approx(direct, abs=0.005)


def test_drift_leaves_the_gain(tmp_path):
    # 1 mV more at the P half's input adds Cs/Ci times 1 mV to every change of the held output
    run = gain_run(tmp_path, edited("vinput_p input_p 0 {refp_v}", "vinput_p input_p 0 {refp_v + 1m}"))
    assert run.returncode == 0
    assert run.figure("drift_uv") == pytest.approx(1e3 * INTEGRATOR["cs_units"] / INTEGRATOR["ci_units"], rel=0.01)
    assert run.figure("noise_gain") == pytest.approx(1.0, abs=0.01)


# SINE AT THE PINS
def test_zero_sine_fails(tmp_path):
    run = gain_run(tmp_path, edited(".param noise_v=1m\n", ".param noise_v=0\n"))
    assert run.returncode != 0
    for name in ("noise_gain", "direct_gain", "pin_ratio"):
        assert not run.prints(name), name


def test_sine_off_the_pins_fails(tmp_path):
    # The source drives a node of its own and the OTA meets the N summing node directly
    text = edited("vnoise inp sum_n", "vnoise astray sum_n")
    text = text.replace("xota vdd 0 inp sum_p", "xota vdd 0 sum_n sum_p")
    run = gain_run(tmp_path, text.replace("v(inp)", "v(astray)"))
    assert run.returncode != 0
    assert abs(run.figure("pin_ratio")) < PIN_TOLERANCE
    assert not run.prints("noise_gain")


@pytest.mark.parametrize("share", [0.09, 0.11])
def test_pin_ratio_beside_the_limit(tmp_path, share):
    # A copy of the sine times share on the INN pin leaves 1 - share of it between the summing nodes
    text = edited("xota vdd 0 inp sum_p", "xota vdd 0 inp inn_pin")
    text = text.replace("vnoise inp sum_n", f"einn inn_pin sum_p inp sum_n {share}\nvnoise inp sum_n")
    run = gain_run(tmp_path, text)
    assert run.figure("pin_ratio") == pytest.approx(1 - share, abs=0.002)
    assert (run.returncode == 0) == (share < PIN_TOLERANCE)
    assert run.prints("noise_gain") == (share < PIN_TOLERANCE)


# SWING
def swing_offset(edge_v):
    """CMFB offset that puts the highest or lowest held output at edge_v.

    The CM loop holds the outputs' mean at VCM + offset T / (1 + T), and the held differential rises
    from 0 to (Cs/Ci) A / sin(pi / cycles), half of it on each side, on the side away from VCM."""
    loop = 10 ** (benchkit.OTA_HEALTHY["cm_gain_db"] / 20)
    side = INTEGRATOR["cs_units"] / INTEGRATOR["ci_units"] * 1e-3 / (2 * math.sin(math.pi / 256))
    common_mode = edge_v - math.copysign(side, edge_v - INTEGRATOR["common_mode_v"])
    return (common_mode - INTEGRATOR["common_mode_v"]) * (1 + loop) / loop


@pytest.mark.parametrize("edge_v", [SWING_HIGH_V - 0.005, SWING_HIGH_V + 0.005, SWING_LOW_V + 0.005, SWING_LOW_V - 0.005])
def test_swing_beside_the_limit(tmp_path, edge_v):
    run = gain_run(tmp_path, cm_offset_v=swing_offset(edge_v))
    least, most = run.figure("output_least_v"), run.figure("output_most_v")
    assert (most if edge_v > INTEGRATOR["common_mode_v"] else least) == pytest.approx(edge_v, abs=0.002)
    inside = SWING_LOW_V <= edge_v <= SWING_HIGH_V
    assert (SWING_LOW_V <= least and most <= SWING_HIGH_V) == inside
    assert (run.returncode == 0) == inside
    assert run.prints("noise_gain") == inside


# MISSING AND GARBLED
def test_missing_subcircuit_fails(tmp_path):
    text = benchkit.OTA_STAND_IN.read_text()
    garbled = text.replace(".subckt ota ", ".subckt ota_renamed ")
    assert garbled != text
    (tmp_path / "stand_in.spice").write_text(garbled)
    run = gain_run(tmp_path / "run", stand_in=tmp_path / "stand_in.spice")
    assert run.returncode != 0 or run.errors()
    assert not run.prints("noise_gain")


def test_short_record_fails(tmp_path):
    run = gain_run(tmp_path, edited("let stop = (cycles + 2) * period", "let stop = (cycles + 1) * period"))
    assert run.returncode != 0
    assert not run.prints("noise_gain")


@pytest.mark.parametrize("line", ["noise_gain = ", "noise_gain = nan", "noise_gain = one", ""])
def test_garbled_figure_fails(tmp_path, line):
    output = gain_run(tmp_path).output
    garbled = re.sub(r"^noise_gain = .*$", line, output, flags=re.M)
    assert garbled != output
    with pytest.raises(benchkit.BenchError):
        benchkit.figure(garbled, "noise_gain")

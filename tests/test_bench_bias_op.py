import pytest

import benchkit
from benchkit import ROOT, VDD

# Keep the start timer's supply below every supply knee, since the timer also runs in the dc sweeps
BASE = {"start_supply": 0.5}
RATIOS = {"tail": 1.0, "load": 1.0, "cmfb": 0.5, "pload": 0.5}
TAIL_LOAD_V = 1.0
PLOAD_BELOW_VDD_V = 1.1
CORE_MIN_UA = 3.0
CORE_MAX_UA = 8.0
MIRROR_LIMIT_PCT = 3.0
HEADROOM_LIMIT_V = 0.5


def operate(folder, text=None, **params):
    return benchkit.run(text or benchkit.deck("bias_op"), BASE | params, folder)


# HAND CALCULATION
@pytest.mark.parametrize("core_v", [0.06, 0.1, 0.175])
def test_core_current_by_hand(tmp_path, core_v):
    expected_ua = core_v / benchkit.replica_ohms() * 1e6
    run = operate(tmp_path, core_v=core_v)
    assert run.figure("core_current_ua") == pytest.approx(expected_ua, rel=0.01)
    assert (CORE_MIN_UA <= run.figure("core_current_ua") <= CORE_MAX_UA) == (CORE_MIN_UA <= expected_ua <= CORE_MAX_UA)


def test_output_currents_by_hand(tmp_path):
    run = operate(tmp_path)
    assert run.returncode == 0 and not run.errors()
    core = run.figure("core_current_ua")
    for name, ratio in RATIOS.items():
        assert run.figure(f"{name}_ua") == pytest.approx(ratio * core, rel=1e-3), name
    assert run.figure("mirror_error_pct") == pytest.approx(0, abs=0.01)
    # Both core branches and the three sourced outputs draw from VDD, pload sinks into its load
    sourced = RATIOS["tail"] + RATIOS["load"] + RATIOS["cmfb"]
    assert run.figure("supply_ua") == pytest.approx((2 + sourced) * core, rel=1e-3)
    # cascode gates
    assert run.figure("vcn_v") == pytest.approx(1.5, abs=1e-3)
    assert run.figure("vcp_v") == pytest.approx(VDD - 1.5, abs=1e-3)


# WORST MIRROR OUTPUT
@pytest.mark.parametrize("errors", [
    {"tail": 0.025, "pload": 0.035},
    {"tail": 0.035, "pload": 0.025},
    {"load": 0.035, "cmfb": 0.025},
    {"load": 0.025, "cmfb": 0.035},
    {"tail": -0.035, "pload": 0.025},
    {"tail": 0.01, "cmfb": 0.025},
], ids=["pload", "tail", "load", "cmfb", "tail_high", "inside"])
def test_mirror_error_is_the_worst_output(tmp_path, errors):
    run = operate(tmp_path, **{f"{name}_error": error for name, error in errors.items()})
    worst_pct = 100 * max(abs(error) for error in errors.values())
    assert run.figure("mirror_error_pct") == pytest.approx(worst_pct, abs=0.01)
    assert (run.figure("mirror_error_pct") <= MIRROR_LIMIT_PCT) == (worst_pct <= MIRROR_LIMIT_PCT)


# SUPPLY HEADROOM
@pytest.mark.parametrize("drops", [
    {"core": 1.0, "tail": 0.45, "pload": 0.55},
    {"core": 1.0, "tail": 0.55, "pload": 0.45},
    {"core": 0.55, "tail": 0.8, "pload": 0.7},
], ids=["tail", "pload", "core"])
def test_supply_headroom_is_the_least_drop(tmp_path, drops):
    run = operate(tmp_path, **{f"{name}_supply_min": VDD - drop for name, drop in drops.items()})
    # Both outputs mirror the core, so each falls at the first of its own knee and the core's
    assert run.figure("core_drop") == pytest.approx(drops["core"], abs=0.01)
    for name in ("tail", "pload"):
        assert run.figure(f"{name}_drop") == pytest.approx(min(drops[name], drops["core"]), abs=0.01), name
    least = min(drops.values())
    assert run.figure("headroom_supply_v") == pytest.approx(least, abs=0.01)
    assert (run.figure("headroom_supply_v") >= HEADROOM_LIMIT_V) == (least >= HEADROOM_LIMIT_V)


# OUTPUT COMPLIANCE
@pytest.mark.parametrize("tail_v, pload_v", [(0.45, 0.55), (0.55, 0.45)])
def test_compliance_around_the_limit(tmp_path, tail_v, pload_v):
    run = operate(tmp_path, tail_top=TAIL_LOAD_V + tail_v, pload_bottom=VDD - PLOAD_BELOW_VDD_V - pload_v)
    assert run.figure("headroom_tail_v") == pytest.approx(tail_v, abs=0.02)
    assert run.figure("headroom_pload_v") == pytest.approx(pload_v, abs=0.02)
    assert (run.figure("headroom_tail_v") >= HEADROOM_LIMIT_V) == (tail_v >= HEADROOM_LIMIT_V)
    assert (run.figure("headroom_pload_v") >= HEADROOM_LIMIT_V) == (pload_v >= HEADROOM_LIMIT_V)


# GARBLED INPUT
def test_dead_tail_output_reads_full_error(tmp_path):
    run = operate(tmp_path, tail_error=1.0)
    assert run.figure("tail_ua") == pytest.approx(0, abs=1e-6)
    assert run.figure("mirror_error_pct") == pytest.approx(100, abs=0.01)
    # The compliance of an output that carries nothing divides by zero, and its line must not parse
    with pytest.raises(benchkit.BenchError):
        run.figure("headroom_tail_v")


def test_missing_ratio_prints_no_mirror_error(tmp_path):
    # bench netlist without the tail ratio
    bench = (ROOT / "netlist" / "bias_bench.spice").read_text()
    stripped = "\n".join(line for line in bench.splitlines() if "tail_ratio" not in line)
    assert stripped != bench
    (tmp_path / "bias_bench.spice").write_text(stripped)
    # deck pointed at it
    text = benchkit.deck("bias_op")
    moved = text.replace(str(ROOT / "netlist" / "bias_bench.spice"), str(tmp_path / "bias_bench.spice"))
    assert moved != text
    run = operate(tmp_path / "run", moved)
    assert run.errors()
    with pytest.raises(benchkit.BenchError):
        run.figure("mirror_error_pct")


@pytest.mark.parametrize("output", [
    "tail_ua = 4.7\n",
    "mirror_error_pct = nan\n",
    "mirror_error_pct = -nan\n",
    "mirror_error_pct = inf\n",
    "mirror_error_pct =\nheadroom_supply_v = 0.6\n",
    "mirror_error_pct = 2\nmirror_error_pct = 4\n",
], ids=["missing", "nan", "negative_nan", "infinite", "empty", "twice"])
def test_garbled_line_fails_the_parse(output):
    with pytest.raises(benchkit.BenchError):
        benchkit.figure(output, "mirror_error_pct")


def test_clean_line_parses():
    assert benchkit.figure("tail_ua = 4.7\nmirror_error_pct = 2.5E-01\n", "mirror_error_pct") == 0.25

import math

import pytest

import benchkit
from benchkit import VDD

RAMPS_US = {"fast": 1.0, "slow": 100.0}
LIMIT_US = 10.0
# The stand-in's default 10 ns approach enters the 2 percent band about 30 ns after its step
STEP_LAG_US = 0.03
# Stand-in settings of the held core, which the stand-in defaults to a working start-up
HELD = {"startup", "startup_us", "held_residual"}


def start(folder, text=None, **params):
    """Run the deck on the stand-in, with the held core's settings after its include, where they override the defaults."""
    held = {name: params.pop(name) for name in HELD & set(params)}
    if unknown := set(params) - set(benchkit.HEALTHY):
        raise benchkit.BenchError(f"the stand-in has no param {sorted(unknown)}")
    header = benchkit.header(benchkit.HEALTHY | params)
    header += "".join(f".param {name}={value:.9g}\n" for name, value in held.items())
    return benchkit.simulate(text or benchkit.deck("startup"), header, folder)


def after_supply(fraction, settle_us):
    """Settle time of each ramp after VDD passes 90 percent, for a start armed at fraction of VDD."""
    return {name: settle_us + (fraction - 0.9) * ramp_us for name, ramp_us in RAMPS_US.items()}


# HARNESS
def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(benchkit.BenchError, match="PDK_ROOT"):
        start(tmp_path)


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(benchkit.BenchError, match="nokit"):
        start(tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(benchkit.BenchError, match="ngspice"):
        start(tmp_path)


def test_unknown_stand_in_param_fails(tmp_path):
    with pytest.raises(benchkit.BenchError, match="settle_time"):
        start(tmp_path, settle_time=1.0)


# START TIME AGAINST THE ROW
@pytest.mark.parametrize("settle_us", [10.5, 9.5])
def test_start_time_reads_the_settle_delay(tmp_path, settle_us):
    run = start(tmp_path, settle_us=settle_us)
    core_ua = benchkit.HEALTHY["core_v"] / benchkit.replica_ohms() * 1e6
    assert run.figure("core_current_ua") == pytest.approx(core_ua, rel=0.01)
    assert run.figure("settle_fast_us") == pytest.approx(0.9 * RAMPS_US["fast"] + settle_us, abs=0.2)
    assert run.figure("settle_slow_us") == pytest.approx(0.9 * RAMPS_US["slow"] + settle_us, abs=0.2)
    assert run.figure("start_time_us") == pytest.approx(settle_us, abs=0.2)
    assert (run.figure("start_time_us") > LIMIT_US) == (settle_us > LIMIT_US)
    assert not run.prints("startup_dead")


# WORSE OF THE TWO RAMPS
# A start armed below 90 percent of VDD makes the fast ramp the worse one, armed above it the slow
# one. The tight tolerance holds the fast ramp's 90 percent point, which moves its reading 0.1 us
# for 10 percent of VDD.
@pytest.mark.parametrize("fraction, settle_us, worse", [(0.85, 8.0, "fast"), (0.95, 3.0, "slow")])
def test_start_time_is_the_worse_ramp(tmp_path, fraction, settle_us, worse):
    expected = after_supply(fraction, settle_us)
    assert max(expected, key=expected.get) == worse
    run = start(tmp_path, start_supply=fraction * VDD, settle_us=settle_us)
    assert run.figure("start_time_us") == pytest.approx(expected[worse] + STEP_LAG_US, abs=0.03)


def test_core_settled_before_the_supply_reads_the_held_case(tmp_path):
    expected = after_supply(0.5, 0.1)
    assert max(expected.values()) < 0
    run = start(tmp_path, start_supply=0.5 * VDD, settle_us=0.1, startup_us=0.5)
    assert run.figure("settle_fast_us") < 0.9 * RAMPS_US["fast"]
    assert run.figure("settle_slow_us") < 0.9 * RAMPS_US["slow"]
    assert run.figure("start_time_us") == pytest.approx(0.5 + STEP_LAG_US, abs=0.03)


# HELD IN THE ZERO-CURRENT STATE
# The stand-in's ramps start the core with or without its start-up, as the extracted layout does
@pytest.mark.parametrize("startup", [1, 0])
def test_held_core_needs_the_start_up(tmp_path, startup):
    run = start(tmp_path, startup=startup, startup_us=2.0)
    assert run.figure("end_error_fast_pct") < 0.1
    assert run.figure("end_error_slow_pct") < 0.1
    if startup:
        assert run.figure("end_error_held_pct") < 0.1
        assert run.figure("settle_held_us") == pytest.approx(2.0 + STEP_LAG_US, abs=0.03)
        assert not run.prints("startup_dead")
    else:
        assert run.figure("end_error_held_pct") == pytest.approx(99, abs=0.1)
        assert run.figure("startup_dead") == 1
        assert not run.prints("start_time_us")


# Ramps read 5.03 us at the default settle delay
@pytest.mark.parametrize("startup_us, worse", [(7.0, "held"), (3.0, "ramps")])
def test_start_time_is_the_worse_of_held_and_ramps(tmp_path, startup_us, worse):
    run = start(tmp_path, startup_us=startup_us)
    held_us = run.figure("settle_held_us")
    ramps_us = max(run.figure("settle_fast_us") - 0.9 * RAMPS_US["fast"], run.figure("settle_slow_us") - 0.9 * RAMPS_US["slow"])
    assert held_us == pytest.approx(startup_us + STEP_LAG_US, abs=0.03)
    assert ramps_us == pytest.approx(5.0 + STEP_LAG_US, abs=0.03)
    assert (held_us > ramps_us) == (worse == "held")
    assert run.figure("start_time_us") == pytest.approx(max(held_us, ramps_us), abs=0.001)


@pytest.mark.parametrize("startup_us", [10.5, 9.5])
def test_held_start_against_the_row(tmp_path, startup_us):
    run = start(tmp_path, settle_us=2.0, startup_us=startup_us)
    assert run.figure("start_time_us") == pytest.approx(startup_us + STEP_LAG_US, abs=0.03)
    assert (run.figure("start_time_us") > LIMIT_US) == (startup_us > LIMIT_US)


@pytest.mark.parametrize("residual, dead", [(0.025, True), (0.015, False)])
def test_held_end_error_against_the_band(tmp_path, residual, dead):
    run = start(tmp_path, startup_us=2.0, held_residual=residual)
    assert run.figure("end_error_held_pct") == pytest.approx(100 * residual, abs=0.05)
    assert run.figure("end_error_fast_pct") < 0.1
    assert run.prints("startup_dead") == dead
    if dead:
        assert not run.prints("start_time_us")
    else:
        assert run.figure("start_time_us") == pytest.approx(5.0 + STEP_LAG_US, abs=0.03)


# The stand-in takes the core as held only with NG low and PG and VCP high in the operating
# point. Otherwise the held core runs from t = 0 and never leaves the band.
HOLD = ".ic v(xheld.ng)=0 v(xheld.pg)={vdd} v(vcp_held)={vdd}"


@pytest.mark.parametrize("hold", ["", ".ic v(xheld.ng)=0", ".ic v(xheld.pg)={vdd} v(vcp_held)={vdd}"])
def test_core_not_held_gives_no_start_time(tmp_path, hold):
    text = benchkit.deck("startup")
    assert HOLD in text
    run = start(tmp_path, text.replace(HOLD, hold))
    assert run.figure("end_error_held_pct") < 0.1
    assert any("settled_held" in line for line in run.errors())
    with pytest.raises(benchkit.BenchError, match="no number"):
        run.figure("start_time_us")


# BAND AROUND THE REFERENCE
def test_start_time_takes_the_last_exit(tmp_path):
    # in at 3 us, out from 5 to 8 us
    run = start(tmp_path, settle_us=3.0, residual=0.03, residual_from=5.0, residual_until=8.0)
    for name, ramp_us in RAMPS_US.items():
        assert run.figure(f"settle_{name}_us") == pytest.approx(0.9 * ramp_us + 8.0 + STEP_LAG_US, abs=0.2), name
    assert run.figure("start_time_us") == pytest.approx(8.0 + STEP_LAG_US, abs=0.2)


def test_band_is_two_percent_of_the_reference(tmp_path):
    # A 1 us approach enters 2 percent ln(50) us after its step, 0.4 us after 3 and 0.7 us before 1 percent
    run = start(tmp_path, settle_us=4.0, approach_us=1.0)
    for name, ramp_us in RAMPS_US.items():
        assert run.figure(f"settle_{name}_us") == pytest.approx(0.9 * ramp_us + 4.0 + math.log(50), abs=0.2), name
    assert run.figure("start_time_us") == pytest.approx(4.0 + math.log(50), abs=0.2)


# CORES THAT DO NOT REACH THE REFERENCE
def test_dead_core_prints_no_start_time(tmp_path):
    # Keep both ramps at leakage with a settle delay past the 160 us run, while the reference runs
    run = start(tmp_path, settle_us=1000.0)
    assert run.figure("end_error_fast_pct") == pytest.approx(99, abs=0.1)
    assert run.figure("end_error_slow_pct") == pytest.approx(99, abs=0.1)
    assert run.figure("startup_dead") == 1
    assert not run.prints("start_time_us")


@pytest.mark.parametrize("residual, dead", [(0.025, True), (0.015, False)])
def test_end_error_against_the_band(tmp_path, residual, dead):
    run = start(tmp_path, settle_us=5.0, residual=residual, residual_until=1000.0)
    assert run.figure("end_error_fast_pct") == pytest.approx(100 * residual, abs=0.05)
    assert run.figure("end_error_slow_pct") == pytest.approx(100 * residual, abs=0.05)
    assert run.prints("startup_dead") == dead
    if dead:
        assert not run.prints("start_time_us")
    else:
        assert run.figure("start_time_us") == pytest.approx(5.0, abs=0.2)


# The fast ramp started 89 us before the slow one, so a window of 100 to 1000 us after the start
# holds the end of the fast ramp only, and one of 0 to 100 us the end of the slow ramp only
@pytest.mark.parametrize("window, off", [((100.0, 1000.0), "fast"), ((0.0, 100.0), "slow")])
def test_one_ramp_off_the_band_is_dead(tmp_path, window, off):
    run = start(tmp_path, settle_us=5.0, residual=0.025, residual_from=window[0], residual_until=window[1])
    on = "slow" if off == "fast" else "fast"
    assert run.figure(f"end_error_{off}_pct") == pytest.approx(2.5, abs=0.05)
    assert run.figure(f"end_error_{on}_pct") < 0.1
    assert run.figure("startup_dead") == 1
    assert not run.prints("start_time_us")


# BROKEN INPUT
def test_missing_include_reports_an_error(tmp_path):
    text = benchkit.deck("startup")
    broken = text.replace("netlist/bias_bench.spice", "netlist/no_such_bench.spice")
    assert broken != text
    run = start(tmp_path, broken)
    assert run.returncode != 0
    assert any("no_such_bench" in line for line in run.errors())
    assert not run.prints("start_time_us")
    with pytest.raises(benchkit.BenchError):
        run.figure("start_time_us")


# REFERENCE THAT NEVER RUNS
# A cell that never conducts leaves the reference at leakage too, since .nodeset only seeds
# Newton, so the floor on the reference current must call it dead
def test_cell_that_never_conducts_is_dead(tmp_path):
    # Place the settle delay past the timer's 10 kV ceiling, so the reference never runs either
    run = start(tmp_path, settle_us=1e5)
    assert run.figure("core_current_ua") < 0.1
    assert not run.prints("start_time_us")
    assert run.figure("startup_dead") == 1


@pytest.mark.parametrize("current_ua, running", [(0.9, False), (1.1, True)])
def test_reference_floor_of_one_microamp(tmp_path, current_ua, running):
    run = start(tmp_path, core_v=current_ua * 1e-6 * benchkit.replica_ohms(), settle_us=1)
    assert run.figure("core_current_ua") == pytest.approx(current_ua, rel=0.01)
    assert run.prints("start_time_us") is running
    assert run.prints("startup_dead") is not running

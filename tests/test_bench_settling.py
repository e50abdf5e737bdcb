import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np
import pytest

import benchkit
from benches import settling_figures as figures
from benches import settling_schedule as schedule

PLAN = schedule.cycles()
TIMES = schedule.timings(PLAN)
STATES = schedule.states(PLAN)
STEPS = [(cycle, timing) for cycle, timing in zip(PLAN, TIMES) if cycle.stretched]
LABELS = ("through_zero", "to_edge", "from_edge")
STOP_NS = schedule.stop_ns(PLAN)
VCM = 1.65
BAND_V = 0.75e-3
LAST_NORMAL = [timing for cycle, timing in zip(PLAN, TIMES) if not cycle.stretched][-1]


# SYNTHETIC STEPS
@dataclass(frozen=True)
class Shape:
    """A step in its own direction: a wrong-way kick at the DAC edge, a recovery, a constant slew and an
    exponential tail whose first slope is the slew."""
    change: float = schedule.STEP_V
    kick: float = 0.77
    edge_ns: float = 1.0
    recovery: float = 0.06
    slew: float = 0.03
    tau_ns: float = 5.0
    bump: float = 0.0
    bump_ns: float = 150.0
    drift: float = 0.0
    drift_tau_ns: float = 1000.0

    @property
    def passed_ns(self):
        return self.edge_ns + self.kick / self.recovery

    @property
    def tail_ns(self):
        return self.passed_ns + (self.change - self.slew * self.tau_ns) / self.slew

    def breaks(self):
        return [self.edge_ns, self.passed_ns, self.tail_ns] + [self.bump_ns + offset for offset in (-1, 0, 1)]

    def __call__(self, elapsed):
        x = np.asarray(elapsed, dtype=float)
        kick = -self.kick * x / self.edge_ns
        recovery = -self.kick + self.recovery * (x - self.edge_ns)
        linear = self.slew * (x - self.passed_ns)
        tail = self.change - self.slew * self.tau_ns * np.exp(-np.maximum(x - self.tail_ns, 0) / self.tau_ns)
        value = np.select([x < self.edge_ns, x < self.passed_ns, x < self.tail_ns], [kick, recovery, linear], tail)
        value += self.bump * np.maximum(0, 1 - np.abs(x - self.bump_ns))
        return value + self.drift * (1 - np.exp(-x / self.drift_tau_ns))


def grid(shapes):
    """Irregular steps of about 0.9 ns over the record and 0.1 ns over each step's first 200 ns, with every
    corner of the shapes on a sample."""
    def irregular(begin, end, pattern):
        steps = np.resize(pattern, int((end - begin) / min(pattern)) + 2)
        times = begin + np.concatenate([[0], np.cumsum(steps)])
        return times[times <= end]

    parts = [irregular(0.0, STOP_NS + 0.03, [0.7, 1.0, 0.9]), [STOP_NS + 0.03]]
    for cycle, timing in STEPS:
        parts.append(irregular(timing.phase2_ns, timing.phase2_ns + 200, [0.07, 0.13, 0.1]))
        parts.append(timing.phase2_ns + np.array(shapes.get(cycle.label, Shape()).breaks()))
    times = np.unique(np.concatenate(parts))
    return times[np.concatenate([[True], np.diff(times) > 1e-6])]


def output_dm(time, shapes):
    """Each cycle's change from its PH2 point on, a stretched one held after its read."""
    value = np.zeros_like(time)
    for cycle, timing in zip(PLAN, TIMES):
        elapsed = time - timing.phase2_ns
        if cycle.stretched:
            shape = shapes.get(cycle.label, Shape())
            moved = math.copysign(1.0, cycle.change_v) * shape(np.minimum(elapsed, schedule.STRETCHED_NS))
        else:
            moved = cycle.change_v * np.clip(elapsed / schedule.EDGE_NS, 0, 1)
        value += np.where(elapsed > 0, moved, 0.0)
    return value


def write_start(folder, held=1, output_cm=VCM, output_dm=0.0, summing_cm=VCM, tail=0.75, vcm=VCM):
    rows = [held, output_cm, output_dm, summing_cm, tail, vcm]
    (folder / "start.txt").write_text("".join(f" {value:.8e}  {value:.8e} \n" for value in rows))


def write_run(folder, shapes=None, dm=None, cm=None, summing=None):
    """The deck's start.txt and steps.txt, time in seconds."""
    shapes = shapes or {}
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(shapes)
    dm = output_dm(time, shapes) if dm is None else dm(time)
    cm = np.full_like(time, VCM) if cm is None else cm(time)
    summing = np.full_like(time, VCM) if summing is None else summing(time)
    seconds = time * 1e-9
    np.savetxt(folder / "steps.txt", np.column_stack([seconds, dm, seconds, cm, seconds, summing]), fmt=" %.15e")
    write_start(folder)
    return folder


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = figures.main()
    out, err = capsys.readouterr()
    return code, out, err


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def closed_form_settle(shape):
    """Pass time, the linear part, and the tail from S tau down to the band."""
    passed = shape.edge_ns + shape.kick / shape.recovery
    linear = (shape.change - shape.slew * shape.tau_ns) / shape.slew
    return passed + linear + shape.tau_ns * math.log(shape.slew * shape.tau_ns / BAND_V)


@pytest.fixture(scope="module")
def healthy_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("healthy"))


# SCHEDULE
def test_states_around_the_steps():
    assert STATES[schedule.SETTLING_CYCLES - 1] == pytest.approx(0, abs=1e-12)
    assert STATES[16:21] == pytest.approx([-0.375, 0.375, 0.85, 1.6, 0.85], abs=1e-12)
    assert [cycle.label for cycle, _ in STEPS] == list(LABELS)
    assert [cycle.change_v for cycle, _ in STEPS] == pytest.approx([schedule.STEP_V, schedule.STEP_V, -schedule.STEP_V])
    assert schedule.STEP_V == pytest.approx(0.75)


def sources(text):
    found = {}
    for name, body in re.findall(r"^v(\w+) \w+ 0 pwl\((.*)\)$", text, re.M):
        fields = body.split()
        found[name] = (np.array([float(field.removesuffix("n")) for field in fields[0::2]]),
                       np.array([float(field) for field in fields[1::2]]))
    return found


SOURCES = sources(schedule.stimulus())


def probe_times(begin, end, *names):
    """Both ends, every corner of the named sources between them and the midpoints, where a piecewise-linear
    signal is zero throughout if it is zero at each."""
    corners = np.concatenate([[begin, end]] + [SOURCES[name][0] for name in names])
    corners = np.unique(corners[(corners >= begin) & (corners <= end)])
    return np.concatenate([corners, (corners[1:] + corners[:-1]) / 2])


def level(name, times):
    return np.interp(times, *SOURCES[name])


def test_every_source_is_in_the_stimulus():
    assert set(SOURCES) == {"ph1_logic", "ph1d_logic", "ph2_logic", "ph2d_logic", "input_diff", "decision_logic", "reset_logic"}


@pytest.mark.parametrize("name", ["ph1_logic", "ph1d_logic", "ph2_logic", "ph2d_logic", "input_diff", "decision_logic", "reset_logic"])
def test_pwl_times_strictly_increase(name):
    assert np.all(np.diff(SOURCES[name][0]) > 0)


@pytest.mark.parametrize("first", ["ph1_logic", "ph1d_logic"])
@pytest.mark.parametrize("second", ["ph2_logic", "ph2d_logic"])
def test_phases_never_overlap(first, second):
    times = probe_times(0.0, STOP_NS, first, second)
    assert not np.any((level(first, times) > 0) & (level(second, times) > 0))


@pytest.mark.parametrize("name, low", [("input_diff", "ph1d_logic"), ("decision_logic", "ph2d_logic")])
def test_changes_only_while_the_switch_is_open(name, low):
    times, values = SOURCES[name]
    changes = [(times[index], times[index + 1]) for index in range(len(times) - 1) if values[index] != values[index + 1]]
    assert len(changes) >= 4
    for begin, end in changes:
        assert np.all(level(low, probe_times(begin, end, low)) == 0), (name, begin)


def test_stimulus_file_is_what_the_schedule_writes():
    assert (benchkit.ROOT / "benches" / "settling_stimulus.spice").read_text() == schedule.stimulus()


# ONE STEP IN CLOSED FORM
def test_step_with_kick_slew_and_tail_in_closed_form(tmp_path):
    shape = Shape()
    values, notes = figures.figures(write_run(tmp_path, {label: shape for label in LABELS}))
    assert notes == []
    assert closed_form_settle(shape) == pytest.approx(60.33, abs=0.01)
    for label in LABELS:
        assert values[f"settle_{label}_ns"] == pytest.approx(closed_form_settle(shape), abs=0.02)
        # The recovery from the kick runs at twice the slew and is not counted (R23)
        assert values[f"slew_{label}_v_per_us"] == pytest.approx(shape.slew * 1e3, rel=1e-6)
        assert values[f"slew_mean_{label}_v_per_us"] == pytest.approx(shape.slew * 1e3, rel=1e-6)
        assert values[f"kick_{label}_v"] == pytest.approx(shape.kick, rel=1e-9)
        assert values[f"step_error_{label}_pct"] == pytest.approx(0, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(closed_form_settle(shape), abs=0.02)


@pytest.mark.parametrize("ratio", [0.98, 1.02])
def test_late_bump_just_inside_and_just_outside_the_band(tmp_path, ratio):
    shape = Shape(bump=ratio * BAND_V)
    values, _ = figures.figures(write_run(tmp_path, {"to_edge": shape}))
    # Outside, the last entry is where the bump's falling side meets the band
    expected = closed_form_settle(shape) if ratio < 1 else shape.bump_ns + 1 - 1 / ratio
    assert values["settle_to_edge_ns"] == pytest.approx(expected, abs=0.01)
    assert values["settle_ns"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("error_pct", [1.9, 2.1])
def test_step_error_beside_the_limit(tmp_path, error_pct):
    shape = Shape(change=schedule.STEP_V * (1 + error_pct / 100))
    values, _ = figures.figures(write_run(tmp_path, {"to_edge": shape}))
    assert values["step_error_to_edge_pct"] == pytest.approx(error_pct, abs=1e-6)
    assert values["step_error_pct"] == pytest.approx(error_pct, abs=1e-6)
    settle = closed_form_settle(shape) if error_pct < 2 else schedule.STRETCHED_NS
    assert values["settle_to_edge_ns"] == pytest.approx(settle, abs=0.02)
    assert values["settle_ns"] == pytest.approx(settle, abs=0.02)
    assert values["slew_to_edge_v_per_us"] == pytest.approx(shape.slew * 1e3, rel=1e-6)


# Worst settling from the slow tail, least slew and mean rate from the slow slew, worst error from the smallest change
SLOW_TAIL = Shape(slew=0.04, tau_ns=6.0, change=schedule.STEP_V * 1.001)
MIDDLE = Shape(slew=0.03, tau_ns=3.0)
SLOW_SLEW = Shape(slew=0.02, tau_ns=2.0, change=schedule.STEP_V * 0.997)


@pytest.mark.parametrize("order", [(SLOW_TAIL, MIDDLE, SLOW_SLEW), (SLOW_SLEW, MIDDLE, SLOW_TAIL)])
def test_worst_and_least_of_three_in_both_orders(tmp_path, order):
    shapes = dict(zip(LABELS, order))
    values, _ = figures.figures(write_run(tmp_path, shapes))
    tail = LABELS[order.index(SLOW_TAIL)]
    slew = LABELS[order.index(SLOW_SLEW)]
    assert values["settle_ns"] == values[f"settle_{tail}_ns"]
    assert values["settle_ns"] == pytest.approx(closed_form_settle(SLOW_TAIL), abs=0.02)
    assert values["settle_ns"] > max(values[f"settle_{label}_ns"] for label in LABELS if label != tail) + 1
    assert values["slew_v_per_us"] == values[f"slew_{slew}_v_per_us"] == pytest.approx(20.0, rel=1e-6)
    assert values["slew_mean_v_per_us"] == values[f"slew_mean_{slew}_v_per_us"] == pytest.approx(20.0, rel=1e-6)
    assert values["step_error_pct"] == values[f"step_error_{slew}_pct"] == pytest.approx(0.3, abs=1e-6)
    assert values[f"slew_{tail}_v_per_us"] == pytest.approx(40.0, rel=1e-6)


# BROKEN STEPS
def test_dead_amplifier_fails_every_step(tmp_path):
    values, _ = figures.figures(write_run(tmp_path, dm=np.zeros_like))
    assert values["settle_ns"] == schedule.STRETCHED_NS
    assert values["step_error_pct"] == pytest.approx(100)
    assert values["slew_v_per_us"] == 0 and values["slew_mean_v_per_us"] == 0
    for label in LABELS:
        assert values[f"settle_{label}_ns"] == schedule.STRETCHED_NS
        assert values[f"slew_{label}_v_per_us"] == 0 and values[f"kick_{label}_v"] == 0


def test_step_still_drifting_at_the_read(tmp_path):
    # A 20 mV creep with a 1 us time constant keeps the step within 2 percent, and enters the band where
    # G (exp(-t / tau) - exp(-1 us / tau)) falls to the band
    shape = Shape(drift=0.02, drift_tau_ns=1000.0)
    values, _ = figures.figures(write_run(tmp_path, {"from_edge": shape}))
    assert values["step_error_from_edge_pct"] == pytest.approx(0.02 * (1 - math.exp(-1)) / 0.75 * 100, rel=1e-4)
    settle = -1000.0 * math.log(BAND_V / 0.02 + math.exp(-1))
    assert settle == pytest.approx(902.9, abs=0.1)
    assert values["settle_from_edge_ns"] == pytest.approx(settle, abs=0.05)


def test_step_outside_its_band_before_the_read_reads_the_stretched_phase():
    # The last sample before the read is 1 mV away, so the step never entered its band
    cycle, timing = STEPS[0]
    r = timing.phase2_ns
    time = np.array([r - 1, r, r + 50, r + 999, r + 1000])
    dm = cycle.change_v * np.array([0, 0, 1, 1, 1]) + np.array([-0.375, -0.375, -0.375, -0.376, -0.375])
    step = figures.measure_step(figures.Record(time, dm, dm, dm), cycle, timing)
    assert step.error_pct < 1
    assert step.settle_ns == schedule.STRETCHED_NS


def test_step_the_wrong_way_has_no_slew(tmp_path):
    # A step that ramps away from its change and never comes back past its pre-step value
    values, _ = figures.figures(write_run(tmp_path, {"through_zero": Shape(change=-0.75, kick=0.0, slew=-0.03)}))
    assert values["slew_through_zero_v_per_us"] == 0 and values["slew_mean_through_zero_v_per_us"] == 0
    assert values["kick_through_zero_v"] == pytest.approx(0.75, rel=1e-6)
    assert values["settle_through_zero_ns"] == schedule.STRETCHED_NS


def test_step_short_of_its_change_reads_the_rate_of_what_it_moved():
    # The output stops at a tenth of the change, so settling reads the stretched phase, while the mean
    # rate is taken over 30 to 70 percent of the measured step, 0.15 V in 10 ns
    cycle, timing = STEPS[0]
    r = timing.phase2_ns
    time = np.array([r - 1, r, r + 10, r + 20, r + 1000])
    dm = -0.375 + 0.075 * np.array([0, 0, -1, 1, 1])
    step = figures.measure_step(figures.Record(time, dm, dm, dm), cycle, timing)
    assert step.error_pct == pytest.approx(90)
    assert step.settle_ns == schedule.STRETCHED_NS
    assert step.slew_mean_v_per_us == pytest.approx(15.0)
    assert step.slew_v_per_us == pytest.approx(15.0)


# COMMON MODE
def test_common_mode_offsets_at_the_end_of_the_last_normal_phase_2(tmp_path):
    folder = write_run(tmp_path, cm=lambda time: VCM + 1e-5 * time, summing=lambda time: VCM - 2e-6 * time)
    values, _ = figures.figures(folder)
    read = LAST_NORMAL.phase2_end_ns
    assert read == pytest.approx(TIMES[18].phase2_end_ns)
    assert values["output_cm_offset_mv"] == pytest.approx(1e-2 * read, rel=1e-6)
    assert values["summing_cm_offset_mv"] == pytest.approx(2e-3 * read, rel=1e-6)


# START GUARD AND REFUSED RUNS
def test_start_off_the_running_state_prints_the_failed_step(tmp_path, monkeypatch, capsys):
    write_start(tmp_path, held=0, output_cm=0.2, summing_cm=0.1)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = printed(out)
    assert values == pytest.approx({"settle_ns": 1000, "step_error_pct": 100, "slew_v_per_us": 0, "slew_mean_v_per_us": 0,
                                    "output_cm_offset_mv": 1450, "summing_cm_offset_mv": 1550})
    assert figures.OFF_START in out.splitlines()


def test_start_without_an_operating_point_prints_the_failed_step_alone(tmp_path, monkeypatch, capsys):
    write_start(tmp_path, held=-1, output_cm=0.0, summing_cm=0.0, tail=0.0, vcm=0.0)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert printed(out) == pytest.approx({"settle_ns": 1000, "step_error_pct": 100, "slew_v_per_us": 0, "slew_mean_v_per_us": 0})
    assert figures.NO_START in out.splitlines()
    assert figures.OFF_START not in out


def post(folder):
    return subprocess.run([sys.executable, "-m", "benches.settling_figures"], cwd=benchkit.ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True, timeout=60)


def test_post_prints_every_figure_as_signoff_runs_it(healthy_run):
    done = post(healthy_run)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert len(values) == len(done.stdout.splitlines()) == 4 + 5 * 3 + 2
    assert values["settle_ns"] == pytest.approx(closed_form_settle(Shape()), abs=0.02)


def garble_steps(folder, case):
    path = folder / "steps.txt"
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[500].split()
    if case == "steps_empty":
        path.write_text("")
    elif case == "times_repeated":
        path.write_text("".join(lines[:501] + lines[500:]))
    elif case == "times_falling":
        path.write_text("".join(lines[:500] + [lines[501], lines[500]] + lines[502:]))
    elif case == "record_stops_early":
        end = (STEPS[-1][1].phase2_ns + 999) * 1e-9
        path.write_text("".join(line for line in lines if float(line.split()[0]) < end))
    elif case == "record_starts_late":
        begin = (STEPS[0][1].phase2_ns + 1) * 1e-9
        path.write_text("".join(line for line in lines if float(line.split()[0]) > begin))
    else:
        lines[500] = {
            "steps_word": " ".join(fields[:3] + ["Warning"] + fields[4:]) + "\n",
            "steps_nan": " ".join(fields[:1] + ["nan"] + fields[2:]) + "\n",
            "steps_inf": " ".join(fields[:5] + ["inf"]) + "\n",
            "steps_five_columns": " ".join(fields[:5]) + "\n",
            "steps_blank_line": "\n",
            "time_columns_differ": " ".join(fields[:2] + [f"{float(fields[2]) * 1.001:.10e}"] + fields[3:]) + "\n",
        }[case]
        path.write_text("".join(lines))


STEP_GARBLES = {
    "steps_empty": "steps.txt is empty",
    "times_repeated": "not increasing",
    "times_falling": "not increasing",
    "record_stops_early": "does not cover the reads",
    "record_starts_late": "does not cover the reads",
    "steps_word": "line 501 is not 6 finite numbers",
    "steps_nan": "line 501 is not 6 finite numbers",
    "steps_inf": "line 501 is not 6 finite numbers",
    "steps_five_columns": "line 501 is not 6 finite numbers",
    "steps_blank_line": "line 501 is not 6 finite numbers",
    "time_columns_differ": "time columns of steps.txt differ",
}


def rewrite_start(folder, change):
    path = folder / "start.txt"
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))


START_GARBLES = {
    "start_word": (lambda folder: rewrite_start(folder, lambda lines: lines[:2] + [" 0.0 Warning\n"] + lines[3:]),
                   "line 3 is not 2 finite numbers"),
    "start_nan": (lambda folder: rewrite_start(folder, lambda lines: lines[:1] + [" nan nan\n"] + lines[2:]),
                  "line 2 is not 2 finite numbers"),
    "start_three_columns": (lambda folder: rewrite_start(folder, lambda lines: lines[:4] + [" 0.75 0.75 0.75\n"] + lines[5:]),
                            "line 5 is not 2 finite numbers"),
    "start_five_rows": (lambda folder: rewrite_start(folder, lambda lines: lines[:5]), "holds 5 rows, not 6"),
    "start_seven_rows": (lambda folder: rewrite_start(folder, lambda lines: lines + [" 1.0 1.0\n"]), "holds 7 rows, not 6"),
    "held_half": (lambda folder: write_start(folder, held=0.5), "not -1, 0 or 1"),
    "held_two": (lambda folder: write_start(folder, held=2), "not -1, 0 or 1"),
    "held_minus_two": (lambda folder: write_start(folder, held=-2), "not -1, 0 or 1"),
    "start_missing": (lambda folder: (folder / "start.txt").unlink(), "start.txt is missing"),
    "off_start_with_steps": (lambda folder: write_start(folder, held=0), "yet steps.txt exists"),
    "no_start_with_steps": (lambda folder: write_start(folder, held=-1), "yet steps.txt exists"),
    "held_without_steps": (lambda folder: (folder / "steps.txt").unlink(), "yet steps.txt is missing"),
}


@pytest.mark.parametrize("case", list(STEP_GARBLES) + list(START_GARBLES))
def test_missing_or_garbled_files_fail(tmp_path, monkeypatch, capsys, healthy_run, case):
    folder = tmp_path / "run"
    shutil.copytree(healthy_run, folder)
    if case in START_GARBLES:
        garble, message = START_GARBLES[case]
        garble(folder)
    else:
        garble_steps(folder, case)
        message = STEP_GARBLES[case]
    code, out, err = run_main(folder, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert err.startswith("settling figures: ") and message in err


@pytest.mark.parametrize("short_ns, passes", [(0.0005, True), (0.002, False)])
def test_record_ending_just_before_the_last_read(tmp_path, monkeypatch, capsys, healthy_run, short_ns, passes):
    # The stimulus writes its stop time to 0.1 ps, so a record may end that little before the last read
    shutil.copytree(healthy_run, tmp_path / "run")
    path = tmp_path / "run" / "steps.txt"
    lines = [line for line in path.read_text().splitlines() if float(line.split()[0]) < (STOP_NS - 0.01) * 1e-9]
    end = f"{(STOP_NS - short_ns) * 1e-9:.15e}"
    fields = lines[-1].split()
    path.write_text("\n".join(lines + [" ".join([end, fields[1], end, fields[3], end, fields[5]])]) + "\n")
    code, out, err = run_main(tmp_path / "run", monkeypatch, capsys)
    assert (code == 0) == passes, err
    assert passes or "does not cover the reads" in err


def test_missing_folder_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main() != 0
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


def test_healthy_copy_passes(tmp_path, monkeypatch, capsys, healthy_run):
    # The garbled cases start from this copy, so it must pass untouched
    folder = tmp_path / "run"
    shutil.copytree(healthy_run, folder)
    code, out, err = run_main(folder, monkeypatch, capsys)
    assert code == 0, err


# DECK ON THE STAND-IN
# The deck runs with sign-off's options, since its pseudo-transient operating point with KLU meets a
# singular matrix inside the kit's cap_cmim without the rshunt that sign-off gives every node
@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    run = benchkit.run_ota(benchkit.with_signoff_options(benchkit.deck("settling")), {}, folder)
    assert run.returncode == 0 and not run.errors(), run.output[-2000:]
    return folder, post(folder)


def test_stand_in_steps_read_full_scale_in_their_directions(stand_in):
    folder, done = stand_in
    assert done.returncode == 0, done.stderr
    assert figures.OFF_START not in done.stdout
    assert figures.read_start(folder).held
    record = figures.read_record(folder)
    for cycle, timing in STEPS:
        _, value = figures.window(record, timing.phase2_ns, timing.phase2_ns + schedule.STRETCHED_NS)
        assert value[-1] - value[0] == pytest.approx(cycle.change_v, rel=0.02), cycle.label
    values = printed(done.stdout)
    assert values["step_error_pct"] < 2
    assert values["settle_ns"] < schedule.STRETCHED_NS


def test_stand_in_start_off_the_running_state(tmp_path):
    # A CMFB offset of 0.2 V puts the output common mode past the deck's 0.1 V guard. The input offset
    # gives the start a negative DM, which compose merges into the row before unless each value stands
    # in parentheses.
    run = benchkit.run_ota(benchkit.with_signoff_options(benchkit.deck("settling")), {"cm_offset_v": 0.2, "offset_v": -1e-3}, tmp_path)
    assert run.returncode == 0 and not run.errors()
    assert not (tmp_path / "steps.txt").exists()
    assert figures.read_start(tmp_path).output_dm_v == pytest.approx(-1e-3, rel=0.01)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures.OFF_START in done.stdout
    values = printed(done.stdout)
    assert values["settle_ns"] == 1000 and values["step_error_pct"] == 100
    assert values["output_cm_offset_mv"] == pytest.approx(200, rel=0.05)


def test_stand_in_without_an_operating_point(tmp_path):
    # Two sources fixing one node at 1 V and 2 V leave ngspice no operating point at all, the way the
    # tail fault's circuit did at slow
    text = benchkit.with_signoff_options(benchkit.deck("settling"))
    broken = text.replace(".control\n", "vfixed_one fixed 0 1\nvfixed_two fixed 0 2\n.control\n", 1)
    assert broken != text
    run = benchkit.run_ota(broken, {}, tmp_path)
    assert run.returncode == 0
    assert "the deck found no operating point and no transient runs" in run.output
    start = figures.read_start(tmp_path)
    assert not start.found and not start.held
    assert not (tmp_path / "steps.txt").exists()
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures.NO_START in done.stdout
    values = printed(done.stdout)
    assert values["settle_ns"] == 1000 and values["step_error_pct"] == 100
    assert "output_cm_offset_mv" not in values


# START GUARDS
# The stand-in's output common mode follows its CMFB offset and its TAIL sits at 0.75 V, so each guard
# is tried just inside and just outside its limit
@pytest.mark.parametrize("offset_v, held", [(0.095, True), (0.105, False)])
def test_common_mode_guard_beside_its_limit(tmp_path, offset_v, held):
    run = benchkit.run_ota(benchkit.with_signoff_options(benchkit.deck("settling")), {"cm_offset_v": offset_v}, tmp_path)
    assert run.returncode == 0 and not run.errors()
    assert figures.read_start(tmp_path).held == held
    assert (tmp_path / "steps.txt").exists() == held


@pytest.mark.parametrize("least_v, held", [(0.74, True), (0.76, False)])
def test_tail_guard_beside_its_limit(tmp_path, least_v, held):
    text = benchkit.deck("settling")
    moved = text.replace(".csparam tail_least_v=0.3\n", f".csparam tail_least_v={least_v}\n")
    assert moved != text
    run = benchkit.run_ota(benchkit.with_signoff_options(moved), {}, tmp_path)
    assert run.returncode == 0 and not run.errors()
    assert figures.read_start(tmp_path).tail_v == pytest.approx(0.75, abs=1e-3)
    assert figures.read_start(tmp_path).held == held

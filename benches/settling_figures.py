import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import settling_schedule as schedule
from benches import wrdata

# STEP LIMITS
# A step that misses its change by more than this, or never enters its band, reads as the stretched
# phase, so that a broken amplifier fails the settling row rather than voiding the run (design review, R19)
BAND_FRACTION = 1e-3
ERROR_LIMIT_PCT = 2.0
SLEW_SPAN_NS = 2.0
MEAN_FROM, MEAN_TO = 0.3, 0.7
# The stimulus writes its stop time to 0.1 ps, so the record may end up to 1 ps before the last read
END_TOLERANCE_NS = 1e-3

START_FILE = "start.txt"
STEPS_FILE = "steps.txt"
START_NAMES = ("held", "output_cm_v", "output_dm_v", "summing_cm_v", "tail_v", "vcm_v")
OFF_START = "the start was off the running state and no step ran"
NO_START = "the deck found no operating point and no step ran"
FAILED_STEP = {"settle_ns": schedule.STRETCHED_NS, "step_error_pct": 100.0, "slew_v_per_us": 0.0, "slew_mean_v_per_us": 0.0}


class SettlingDataError(RuntimeError):
    pass


@dataclass(frozen=True)
class Start:
    found: bool
    held: bool
    output_cm_v: float
    output_dm_v: float
    summing_cm_v: float
    tail_v: float
    vcm_v: float


@dataclass(frozen=True)
class Record:
    time_ns: np.ndarray
    output_dm: np.ndarray
    output_cm: np.ndarray
    summing_cm: np.ndarray


@dataclass(frozen=True)
class Step:
    settle_ns: float
    slew_v_per_us: float
    slew_mean_v_per_us: float
    error_pct: float
    kick_v: float


# DATA
def read_rows(path: Path, columns: int) -> np.ndarray:
    rows = wrdata.read_columns(path, columns, SettlingDataError)
    if not len(rows):
        raise SettlingDataError(f"{path.name} is empty")
    return rows


def read_start(folder: Path) -> Start:
    """The deck's starting point, one value a row after wrdata's scale: held flag, output CM and DM, summing CM, TAIL, VCM.

    The held flag is 1 for a start on the running state, 0 for one off it and -1 where no operating point was found.
    """
    rows = read_rows(folder / START_FILE, 2)
    if len(rows) != len(START_NAMES):
        raise SettlingDataError(f"{START_FILE} holds {len(rows)} rows, not {len(START_NAMES)}")
    values = dict(zip(START_NAMES, rows[:, 1]))
    if values["held"] not in (-1.0, 0.0, 1.0):
        raise SettlingDataError(f"the held flag in {START_FILE} is {values['held']:g}, not -1, 0 or 1")
    return Start(**values | {"found": values["held"] != -1.0, "held": values["held"] == 1.0})


def read_record(folder: Path) -> Record:
    """The deck's transient in seconds: time and output DM, time and output CM, time and summing CM."""
    data = read_rows(folder / STEPS_FILE, 6)
    time = data[:, 0]
    if not (np.array_equal(data[:, 2], time) and np.array_equal(data[:, 4], time)):
        raise SettlingDataError(f"the three time columns of {STEPS_FILE} differ")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SettlingDataError(f"the times in {STEPS_FILE} are not increasing")
    return Record(time * 1e9, data[:, 1], data[:, 3], data[:, 5])


def read_times(plan: list[schedule.Cycle]) -> tuple[float, float]:
    """The first and the last time that the figures read, in ns."""
    times = schedule.timings(plan)
    steps = [timing.phase2_ns for cycle, timing in zip(plan, times) if cycle.stretched]
    return min(steps), max(max(steps) + schedule.STRETCHED_NS, common_mode_time(plan))


def common_mode_time(plan: list[schedule.Cycle]) -> float:
    normal = [timing for cycle, timing in zip(plan, schedule.timings(plan)) if not cycle.stretched]
    return normal[-1].phase2_end_ns


def check_span(record: Record, plan: list[schedule.Cycle]) -> None:
    first, last = read_times(plan)
    if record.time_ns[0] > first or record.time_ns[-1] < last - END_TOLERANCE_NS:
        raise SettlingDataError(f"the record from {record.time_ns[0]:.4f} to {record.time_ns[-1]:.4f} ns does not cover "
                                f"the reads from {first:.4f} to {last:.4f} ns")


# ONE STEP
def window(record: Record, begin: float, end: float) -> tuple[np.ndarray, np.ndarray]:
    """The differential output from begin to end, with both ends interpolated."""
    inside = (record.time_ns > begin) & (record.time_ns < end)
    ends = np.interp([begin, end], record.time_ns, record.output_dm)
    time = np.concatenate([[begin], record.time_ns[inside], [end]])
    value = np.concatenate([[ends[0]], record.output_dm[inside], [ends[1]]])
    return time, value


def crossing(time: np.ndarray, value: np.ndarray, index: int, level: float) -> float:
    """Where the segment from sample index to the next meets level."""
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def settle_time(time: np.ndarray, value: np.ndarray, band: float) -> float | None:
    """From the window's start to the last entry into the band around its last value, or None when the
    last sample before the read is still outside, since the read itself is the band's centre."""
    final = value[-1]
    outside = np.abs(value - final) > band
    if outside[-2]:
        return None
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    edge = final + math.copysign(band, value[last] - final)
    return crossing(time, value, last, edge) - time[0]


def pass_time(time: np.ndarray, value: np.ndarray, direction: float) -> float | None:
    """The last time that the output passes its value at the window's start in the step's direction."""
    behind = direction * (value - value[0]) <= 0
    last = int(np.nonzero(behind)[0][-1])
    if last == len(value) - 1:
        return None
    return crossing(time, value, last, value[0])


def largest_rate(time: np.ndarray, value: np.ndarray, direction: float, begin: float) -> float:
    """Largest direction * (v(t + span) - v(t)) / span for t from begin, in V/ns.

    The difference is linear between the samples and the samples less the span, so its largest value
    is at one of them or at an end.
    """
    end = time[-1] - SLEW_SPAN_NS
    if end < begin:
        return 0.0
    starts = np.concatenate([[begin, end], time, time - SLEW_SPAN_NS])
    starts = starts[(starts >= begin) & (starts <= end)]
    rise = np.interp(starts + SLEW_SPAN_NS, time, value) - np.interp(starts, time, value)
    return max(0.0, float(np.max(direction * rise)) / SLEW_SPAN_NS)


def mean_rate(time: np.ndarray, value: np.ndarray, direction: float, begin: float) -> float:
    """Mean rate between the first crossings of 30 and 70 percent of the step after begin, in V/ns."""
    pre, change = value[0], value[-1] - value[0]
    after = time > begin
    time = np.concatenate([[begin], time[after]])
    value = np.concatenate([[pre], value[after]])
    crossings = []
    for fraction in (MEAN_FROM, MEAN_TO):
        level = pre + fraction * change
        reached = np.nonzero(direction * (value - level) >= 0)[0]
        if direction * change <= 0 or len(reached) == 0 or reached[0] == 0:
            return 0.0
        crossings.append(crossing(time, value, int(reached[0]) - 1, level))
    return (MEAN_TO - MEAN_FROM) * abs(change) / (crossings[1] - crossings[0])


def measure_step(record: Record, cycle: schedule.Cycle, timing: schedule.Timing) -> Step:
    """Settling, slew, error and kick of one stretched step, from the 50 percent point of PH2 to the read."""
    expected = cycle.change_v
    direction = math.copysign(1.0, expected)
    time, value = window(record, timing.phase2_ns, timing.phase2_ns + schedule.STRETCHED_NS)
    pre = value[0]
    error = abs(value[-1] - pre - expected) / abs(expected) * 100
    settle = settle_time(time, value, BAND_FRACTION * abs(expected))
    if settle is None or error > ERROR_LIMIT_PCT:
        settle = schedule.STRETCHED_NS
    kick = max(0.0, float(np.max(-direction * (value - pre))))
    passed = pass_time(time, value, direction)
    if passed is None:
        return Step(settle, 0.0, 0.0, error, kick)
    return Step(settle, largest_rate(time, value, direction, passed) * 1e3, mean_rate(time, value, direction, passed) * 1e3,
                error, kick)


# FIGURES
def offsets(output_cm: float, summing_cm: float, vcm: float) -> dict:
    return {"output_cm_offset_mv": abs(output_cm - vcm) * 1e3, "summing_cm_offset_mv": abs(summing_cm - vcm) * 1e3}


def figures(folder: Path) -> tuple[dict, list[str]]:
    """The printed figures of a run folder and the notes printed after them."""
    start = read_start(folder)
    steps_present = (folder / STEPS_FILE).exists()
    if not start.held:
        if steps_present:
            raise SettlingDataError(f"{START_FILE} says the start was off the running state, yet {STEPS_FILE} exists")
        # Without an operating point there are no common modes to print, so their rows read no value
        if not start.found:
            return dict(FAILED_STEP), [NO_START]
        return FAILED_STEP | offsets(start.output_cm_v, start.summing_cm_v, start.vcm_v), [OFF_START]
    if not steps_present:
        raise SettlingDataError(f"{START_FILE} says the start held, yet {STEPS_FILE} is missing")
    record = read_record(folder)
    plan = schedule.cycles()
    check_span(record, plan)
    steps = {cycle.label: measure_step(record, cycle, timing)
             for cycle, timing in zip(plan, schedule.timings(plan)) if cycle.stretched}
    values = {
        "settle_ns": max(step.settle_ns for step in steps.values()),
        "slew_v_per_us": min(step.slew_v_per_us for step in steps.values()),
        "slew_mean_v_per_us": min(step.slew_mean_v_per_us for step in steps.values()),
        "step_error_pct": max(step.error_pct for step in steps.values()),
    }
    for label, step in steps.items():
        values |= {f"settle_{label}_ns": step.settle_ns, f"slew_{label}_v_per_us": step.slew_v_per_us,
                   f"slew_mean_{label}_v_per_us": step.slew_mean_v_per_us, f"step_error_{label}_pct": step.error_pct,
                   f"kick_{label}_v": step.kick_v}
    read = common_mode_time(plan)
    common = np.interp(read, record.time_ns, record.output_cm), np.interp(read, record.time_ns, record.summing_cm)
    return values | offsets(*common, start.vcm_v), []


def main() -> int:
    if "SIGNOFF_DIR" not in os.environ:
        print("settling figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values, notes = figures(Path(os.environ["SIGNOFF_DIR"]))
    except SettlingDataError as error:
        print(f"settling figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())

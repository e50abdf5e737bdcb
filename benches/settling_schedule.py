import sys
from dataclasses import dataclass
from pathlib import Path

# CLOCK
# The plan's phase table: 234 ns phases in a 488.28 ns period, the delayed phases 5 ns behind, 1 ns edges
PERIOD_NS = 1e9 / 2.048e6
PHASE_NS = 234.0
LAG_NS = 5.0
EDGE_NS = 1.0
# A stretched phase 2 holds 5 ns past the 1 us read, so that the value read is not yet moved by PH2 opening
STRETCHED_NS = 1000.0
STRETCHED_HIGH_NS = STRETCHED_NS + 5.0
# The reset across Ci opens before the first clock. Phase 1 of the first clock is on from the start.
RESET_RELEASE_NS = 50.0
FIRST_CLOCK_NS = 100.0
# Inputs change in the previous phase 2 and D in phase 1, with the switches that see them open
INPUT_LEAD_NS = 100.0
DECISION_DELAY_NS = 100.0

# STEPS
# Cs / Ci and the differential DAC of the plan, so a full-scale step moves the state by 0.75 V
GAIN = 0.25
DAC_V = 1.5
FULL_SCALE_V = 1.5
STEP_V = GAIN * (FULL_SCALE_V + DAC_V)
SETTLING_CYCLES = 16


@dataclass(frozen=True)
class Cycle:
    input_v: float
    decision: bool
    stretched: bool = False
    label: str = ""

    @property
    def change_v(self) -> float:
        dac = DAC_V if self.decision else -DAC_V
        return GAIN * (self.input_v - dac)


@dataclass(frozen=True)
class Timing:
    begin_ns: float
    phase2_ns: float
    phase2_end_ns: float
    end_ns: float


def cycles() -> list[Cycle]:
    """Sixteen cycles at zero input with D alternating, then the three full-scale steps with their starts."""
    plan = [Cycle(0.0, index % 2 == 0) for index in range(SETTLING_CYCLES)]
    plan.append(Cycle(0.0, True))
    plan.append(Cycle(FULL_SCALE_V, False, True, "through_zero"))
    plan.append(Cycle(0.4, False))
    plan.append(Cycle(FULL_SCALE_V, False, True, "to_edge"))
    plan.append(Cycle(-FULL_SCALE_V, True, True, "from_edge"))
    return plan


def timings(plan: list[Cycle]) -> list[Timing]:
    """Begin of phase 1, the 50 percent point of PH2, its fall, and the next begin, for every cycle."""
    found, begin = [], FIRST_CLOCK_NS
    gap = PERIOD_NS / 2 - PHASE_NS
    for cycle in plan:
        phase2 = begin + PERIOD_NS / 2
        high = STRETCHED_HIGH_NS if cycle.stretched else PHASE_NS
        end = phase2 + high + gap
        found.append(Timing(begin, phase2 + EDGE_NS / 2, phase2 + high, end))
        begin = end
    return found


def states(plan: list[Cycle]) -> list[float]:
    """Ideal differential state after each cycle, from zero."""
    found, state = [], 0.0
    for cycle in plan:
        state += cycle.change_v
        found.append(state)
    return found


def stop_ns(plan: list[Cycle]) -> float:
    last = timings(plan)[-1]
    return last.phase2_ns + STRETCHED_NS if plan[-1].stretched else last.phase2_end_ns


# STIMULUS
def pulses(intervals: list[tuple[float, float]], high_at_start: bool) -> list[tuple[float, float]]:
    """PWL points of a 0 to 1 signal high over each interval, with 1 ns edges."""
    points = [(0.0, 1.0 if high_at_start else 0.0)]
    for rise, fall in intervals:
        if rise > 0:
            points += [(rise, 0.0), (rise + EDGE_NS, 1.0)]
        points += [(fall, 1.0), (fall + EDGE_NS, 0.0)]
    return points


def levels(changes: list[tuple[float, float]], first: float) -> list[tuple[float, float]]:
    points = [(0.0, first)]
    value = first
    for time, level in changes:
        if level != value:
            points += [(time, value), (time + EDGE_NS, level)]
            value = level
    return points


def phases(plan: list[Cycle]) -> dict[str, list[tuple[float, float]]]:
    found = {"ph1": [], "ph1d": [], "ph2": [], "ph2d": []}
    for index, timing in enumerate(timings(plan)):
        phase2 = timing.phase2_ns - EDGE_NS / 2
        found["ph1"].append((0.0 if index == 0 else timing.begin_ns, timing.begin_ns + PHASE_NS))
        found["ph1d"].append((0.0 if index == 0 else timing.begin_ns + LAG_NS, timing.begin_ns + PHASE_NS + LAG_NS))
        found["ph2"].append((phase2, timing.phase2_end_ns))
        found["ph2d"].append((phase2 + LAG_NS, timing.phase2_end_ns + LAG_NS))
    return {name: pulses(intervals, name.startswith("ph1")) for name, intervals in found.items()}


def pwl(name: str, node: str, points: list[tuple[float, float]]) -> str:
    body = " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)
    return f"v{name} {node} 0 pwl({body})"


def stimulus(plan: list[Cycle] | None = None) -> str:
    plan = plan or cycles()
    times = timings(plan)
    lines = ["* settling stimulus: written by benches/settling_schedule.py, do not edit",
             "* Logic shapes from 0 to 1 and the differential input in volts, which the deck scales and splits", ""]
    for name, points in phases(plan).items():
        lines.append(pwl(f"{name}_logic", f"{name}_logic", points))
    inputs = [(timing.begin_ns - INPUT_LEAD_NS, cycle.input_v) for cycle, timing in zip(plan[1:], times[1:])]
    lines.append(pwl("input_diff", "input_diff", levels(inputs, plan[0].input_v)))
    decisions = [(timing.begin_ns + DECISION_DELAY_NS, float(cycle.decision)) for cycle, timing in zip(plan[1:], times[1:])]
    lines.append(pwl("decision_logic", "decision_logic", levels(decisions, float(plan[0].decision))))
    lines.append(pwl("reset_logic", "reset_logic", [(0.0, 1.0), (RESET_RELEASE_NS, 1.0), (RESET_RELEASE_NS + EDGE_NS, 0.0)]))
    lines += ["", f".param stop_ns={stop_ns(plan):.4f}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    target = Path(argv[1]) if len(argv) > 1 else Path("benches/settling_stimulus.spice")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(stimulus())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

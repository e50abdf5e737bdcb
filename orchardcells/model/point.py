import functools
import math
from dataclasses import dataclass

from orchardcells.dsp import cases, loops, noise
from orchardcells.model import terms

# OUR POINT
FS = 2.048e6
OSR = 128
BANDWIDTH = FS / (2 * OSR)
ORDER = 2
BITS = 1
CS = 1e-12
UNIT_CAP = 0.25e-12
PHASE = 234e-9
# The settling row counts from the PH2 edge, 8 ns of which go to the PH2D lag and the DAC RC
SETTLE_ROW = 200e-9
SETTLE_LAG = 8e-9
SETTLE_BAND = 1e-3
SWITCH_SERIES = 2e3
SUMMING_PARASITIC = 0.3e-12
NEXT_STAGE = 0.5e-12
CMFB_LOAD = 0.1e-12
WIRING_LOAD = 0.1e-12
COMMON_MODE = 1.65
SWING_PER_SIDE = 0.8
TEST_DBFS = -6.0
TOP_DBFS = -3.0
JITTER = 100e-12
FLICKER_LOW_CI = 500.0
FLICKER_LOW_PRODUCT = 1.0
SNDR_ROW = 78.0
# Hold 4 dB of the modelled SNR for distortion and the short CI record, and 42 ns of the settling
# allowance for the second pole and the effects the one-pole model leaves out
DISTORTION_ALLOWANCE_DB = 4.0
MODEL_SETTLE = 150e-9
# Reference noise may reach this share of the switch term
REFERENCE_SHARE = 0.1

# OTA ASSUMPTIONS
# Pair gm/Id of an hv NMOS near 10/1 at 19 uA (kit notes); the long-channel thermal factor 2/3
PAIR_GM_PER_ID = 9.0
GAMMA = 2 / 3
LOAD_RATIO = 0.5
MILLER_CAP = 0.8e-12
# Flicker of one hv device, 57.5 nV/rtHz at 1 kHz for 160 um2 (kit notes), as a coefficient times area
FLICKER_AREA = (57.5e-9) ** 2 * 1e3 * 160
PAIR_AREA = 40.0
GAIN_DB = 60.0
# Unit matching of the reference paper's MIM case, Section III; a two-level DAC gives zero whatever it is
MIM_MATCHING = 0.0005

# CANDIDATES
# Ci in whole multiples of Cs. Below 1/4 the second integrator's input gain 0.25/a1 passes 1, the upper
# limit the reference paper sets on an integrator gain (Section II.A, item 5)
A1_CANDIDATES = (1 / 2, 1 / 3, 1 / 4)
# REFP at most 2.40 V and REFN at least 0.90 V keep 2 V of gate drive on the single-device DAC switches at 3.0 V
VREF_CANDIDATES = (1.2, 1.35, 1.5)


@dataclass(frozen=True)
class Corner:
    name: str
    temperature: float
    gbw: float
    slew: float
    cap: float


# gm as 1/R, current as measured on the bias (doc/bias.md), cap_cmim +-10 percent
RESISTANCE = {"tt": 1.0, "slow": 286 / 260, "fast": 234 / 260}
CURRENT = {"tt": 1.0, "slow": 3.42 / 4.76, "fast": 6.57 / 4.76}
CAP = {"tt": 1.0, "slow": 1.1, "fast": 0.9}
TEMPERATURE = {"tt": 300.15, "slow": 233.15, "fast": 358.15}
CORNERS = {
    name: Corner(name, TEMPERATURE[name], 1 / RESISTANCE[name] / CAP[name], CURRENT[name] / CAP[name], CAP[name])
    for name in ("tt", "slow", "fast")
}


def corner_factors(name: str) -> Corner:
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def integrating_cap(a1: float) -> float:
    if not (math.isfinite(a1) and 0 < a1 <= 1):
        raise ValueError(f"a1 = {a1!r} is outside (0, 1]")
    return CS / a1


def beta(a1: float) -> float:
    ci = integrating_cap(a1)
    return ci / (ci + CS + SUMMING_PARASITIC)


def load(a1: float) -> float:
    """Phase-2 load per side: next stage, CMFB, Ci in series with Cs and the summing node, wiring."""
    ci = integrating_cap(a1)
    series = ci * (CS + SUMMING_PARASITIC) / (ci + CS + SUMMING_PARASITIC)
    return NEXT_STAGE + CMFB_LOAD + series + WIRING_LOAD


@functools.cache
def state_peak(a1: float, dbfs: float) -> float:
    return loops.tone_state_peak(dbfs, a1)


def state_swing(a1: float, vref: float, dbfs: float) -> float:
    """Peak first-integrator excursion per side, in V, around the common mode."""
    return state_peak(a1, dbfs) * vref / 2


def settle_time(a1: float, vref: float, gbw: float, slew: float) -> float:
    """Time for the full-scale step to enter the 0.1 percent band, in the three-regime model.

    The step is input +Vref against DAC -Vref, a1 2 Vref differential or a1 Vref per side. Per side
    the OTA slews at `slew` until its error falls to slew tau, then settles with tau = 1/(2 pi beta GBW).
    """
    for name, value in (("vref", vref), ("gbw", gbw), ("slew", slew)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, got {value!r}")
    step = a1 * vref
    band = SETTLE_BAND * step
    tau = 1 / (2 * math.pi * beta(a1) * gbw)
    knee = slew * tau
    if step <= knee:
        return tau * math.log(step / band)
    if knee <= band:
        return (step - band) / slew
    return (step - knee) / slew + tau * math.log(knee / band)


def least_slew(a1: float, vref: float, allowed: float, gm_per_id: float = PAIR_GM_PER_ID,
               corner: str = "slow") -> tuple[float, float]:
    """Least tt slew rate per side, and its GBW, that settle the step within `allowed` at the corner.

    With current-source loads a full step steers the tail to one side and leaves each Cc half of it,
    so the pair sets GBW = (gm/Id) I_tail / (4 pi Cc) and the slew per side I_tail / (2 Cc), and
    GBW = (gm/Id) SR / (2 pi).
    """
    factors = corner_factors(corner)

    def settles(slew: float) -> bool:
        gbw = gm_per_id * slew / (2 * math.pi)
        return settle_time(a1, vref, gbw * factors.gbw, slew * factors.slew) <= allowed

    low, high = 1e5, 1e10
    if not settles(high) or settles(low):
        raise ValueError(f"no slew rate between {low:g} and {high:g} V/s brackets {allowed!r} s of settling")
    for _ in range(60):
        slew = math.sqrt(low * high)
        if settles(slew):
            high = slew
        else:
            low = slew
    return high, gm_per_id * high / (2 * math.pi)


def currents(a1: float, slew: float, cc: float = MILLER_CAP) -> dict:
    """First-stage tail and second-stage current per side at tt for a slew rate per side.

    Each Cc gets half the tail, and the output must follow its slew into the load and Cc.
    """
    tail = 2 * slew * cc
    second = slew * (load(a1) + cc)
    return {"tail": tail, "second": second, "total": tail + 2 * second}


def signal(vref: float, dbfs: float = TEST_DBFS) -> float:
    return (10 ** (dbfs / 20) * vref) ** 2 / 2


@functools.cache
def ideal_loop() -> dict:
    return cases.ideal_loop_check()


def quantization(vref: float) -> float:
    """Simulated in-band quantization noise of the ideal loop at -6 dBFS, in V2 for Vref,diff."""
    return signal(vref) / 10 ** (ideal_loop()["direct_sndr_db"] / 10)


def budget(a1: float, vref: float, gbw: float, slew: float, corner: str, quantization_power: float,
           cc: float = MILLER_CAP, pair_area: float = PAIR_AREA, flicker_low: float = FLICKER_LOW_CI) -> dict:
    """In-band power of every term at a corner, V2 at the modulator input."""
    factors = corner_factors(corner)
    temperature = factors.temperature
    gbw_corner = gbw * factors.gbw
    slew_corner = slew * factors.slew
    tau1 = SWITCH_SERIES * CS * factors.cap * RESISTANCE[corner]
    tau2 = 1 / (2 * math.pi * beta(a1) * gbw_corner)
    density = ota_density_at(gbw, corner, cc)
    integration_time = PHASE - SETTLE_LAG
    return {
        "quantization": quantization_power,
        "gain_leakage": float(terms.gain_leakage(OSR, ORDER, BITS, vref, a1, 10 ** (GAIN_DB / 20))),
        "sampling_settling": float(terms.sampling_settling(OSR, BITS, vref, 2 * PHASE, tau1)),
        "integration_settling": terms.integration_settling(OSR, BITS, vref, a1, slew_corner, tau2, integration_time).power,
        "dac_mismatch": float(terms.dac_mismatch(OSR, BITS, vref, MIM_MATCHING)),
        "jitter": terms.jitter(OSR, BANDWIDTH, vref, JITTER),
        "switch": terms.switch_noise(OSR, CS * factors.cap, temperature),
        "ota_thermal": terms.ota_noise(OSR, density, beta(a1), gbw_corner),
        "ota_flicker": float(terms.flicker(2 * FLICKER_AREA / pair_area, flicker_low, BANDWIDTH)),
    }


def ota_density_at(gbw: float, corner: str, cc: float = MILLER_CAP) -> float:
    factors = corner_factors(corner)
    gm1 = 2 * math.pi * gbw * factors.gbw * cc * factors.cap
    return terms.ota_density(gm1, factors.temperature, GAMMA, LOAD_RATIO)


@dataclass(frozen=True)
class OtaNoise:
    """The model's OTA noise terms in the units the noise bench prints them in, V2/Hz and V2."""
    white_density: float
    flicker_density_1khz: float
    in_band: float
    sampled: float


def ota_noise_terms(gbw: float, cc: float, pair_area: float, feedback: float, temperature: float,
                    low: float = FLICKER_LOW_CI, high: float = BANDWIDTH) -> OtaNoise:
    """The model's OTA noise for an OTA of that GBW, Miller capacitor and pair area in a loop of that beta.

    The white density takes gm1 = 2 pi GBW Cc, the flicker density 2 FLICKER_AREA / (pair area f), the
    in-band figure integrates both from low to high at the input, and the sampled variance is the white
    density through one pole at beta GBW.
    """
    for name, value in (("gbw", gbw), ("cc", cc), ("pair_area", pair_area), ("temperature", temperature)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, got {value!r}")
    if not (math.isfinite(feedback) and 0 < feedback <= 1):
        raise ValueError(f"beta = {feedback!r} is outside (0, 1]")
    white = terms.ota_density(2 * math.pi * gbw * cc, temperature, GAMMA, LOAD_RATIO)
    coefficient = 2 * FLICKER_AREA / pair_area
    in_band = float(terms.flicker(coefficient, low, high)) + white * (high - low)
    return OtaNoise(white, coefficient / 1e3, in_band, noise.single_pole_variance(white, feedback * gbw))


def paper_ota_term(a1: float, gbw: float, corner: str) -> float:
    """The text's OTA term at our point, with our density, for comparison with `ota_noise`."""
    factors = corner_factors(corner)
    return float(terms.ota_noise_paper(OSR, a1, ota_density_at(gbw, corner), 2 * math.pi * gbw * factors.gbw,
                                       CS * factors.cap, SWITCH_SERIES * RESISTANCE[corner]))


def least_gain_db(a1: float, vref: float, quantization_power: float, share: float = 0.01) -> float:
    """OTA gain at which the leakage term reaches `share` of the quantization noise."""
    unit = float(terms.gain_leakage(OSR, ORDER, BITS, vref, a1, 1.0))
    return 10 * math.log10(unit / (share * quantization_power))


def reference_density_allowed(corner: str = "tt") -> float:
    """Largest REFP-REFN noise density, V2/Hz, whose sampled term stays within its share of the switch term."""
    factors = corner_factors(corner)
    allowed = REFERENCE_SHARE * terms.switch_noise(OSR, CS * factors.cap, factors.temperature)
    return allowed * OSR * 4 * SWITCH_SERIES * CS * factors.cap


def snr(a1: float, vref: float, gbw: float, slew: float, corner: str, flicker_low: float = FLICKER_LOW_CI) -> float:
    terms_at = budget(a1, vref, gbw, slew, corner, quantization(vref), flicker_low=flicker_low)
    return terms.snr_db(signal(vref), terms_at)


@dataclass(frozen=True)
class Candidate:
    a1: float
    vref: float
    swing_test: float
    swing_top: float
    slew: float
    gbw: float
    current: dict
    snr_fast: float
    fits: bool


def candidate(a1: float, vref: float) -> Candidate:
    slew, gbw = least_slew(a1, vref, MODEL_SETTLE)
    swing_top = state_swing(a1, vref, TOP_DBFS)
    snr_fast = snr(a1, vref, gbw, slew, "fast")
    fits = swing_top <= SWING_PER_SIDE and snr_fast >= SNDR_ROW + DISTORTION_ALLOWANCE_DB
    return Candidate(a1, vref, state_swing(a1, vref, TEST_DBFS), swing_top, slew, gbw, currents(a1, slew), snr_fast, fits)


def candidates() -> list[Candidate]:
    return [candidate(a1, vref) for vref in VREF_CANDIDATES for a1 in A1_CANDIDATES]


def choose(table: list[Candidate]) -> Candidate:
    """The largest Vref with a fitting a1, and at it the fitting a1 of least current."""
    fitting = [entry for entry in table if entry.fits]
    if not fitting:
        raise ValueError("no candidate fits the swing and the SNR target")
    vref = max(entry.vref for entry in fitting)
    return min((entry for entry in fitting if entry.vref == vref), key=lambda entry: entry.current["total"])


def halved_tail_settle(chosen: Candidate, corner: str) -> tuple[float, float]:
    """Predicted settling with the tail halved, for gm as the square root of current and as current."""
    factors = corner_factors(corner)
    slew = chosen.slew * factors.slew / 2
    strong = settle_time(chosen.a1, chosen.vref, chosen.gbw * factors.gbw / math.sqrt(2), slew) + SETTLE_LAG
    weak = settle_time(chosen.a1, chosen.vref, chosen.gbw * factors.gbw / 2, slew) + SETTLE_LAG
    return strong, weak


@dataclass(frozen=True)
class BuiltSettling:
    tau: float
    settle: float
    integration_settling: float


def built_settling(a1: float, vref: float, gbw: float, slew: float, corner: str) -> BuiltSettling:
    """The model's settling terms at a measured GBW and a measured slew rate per side, both at the corner.

    No corner factor is applied, since the figures were measured there. The settling time counts from
    the PH2 edge with the lag included, and the noise term is the integration settling over the phase.
    """
    corner_factors(corner)
    settle = settle_time(a1, vref, gbw, slew) + SETTLE_LAG
    tau = 1 / (2 * math.pi * beta(a1) * gbw)
    power = terms.integration_settling(OSR, BITS, vref, a1, slew, tau, PHASE - SETTLE_LAG).power
    return BuiltSettling(tau, settle, power)

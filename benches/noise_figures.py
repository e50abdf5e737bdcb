import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares

from benches import wrdata
from orchardcells import sizing
from orchardcells.dsp import noise
from orchardcells.model import point
from orchardcells.model.terms import switch_noise
from orchardcells.schematic import network

# BANDS
# The in-band figure runs from the first bin of the 4096-cycle record to the band edge, as every
# comparison of the model, .noise and the transient does
BAND = (point.FLICKER_LOW_CI, point.BANDWIDTH)
# White plus flicker holds from the band's lower edge until the second stage and Rz raise the
# input-referred density above about 1 MHz
FIT_BAND = (500.0, 1e6)
FIT_TOLERANCE = 0.02
# The loop must hold the summing node within this of the source at the top of the fit band
CLOSED_LOOP_LEAST = 0.95
LOOP_PRODUCT_HZ = 1e6

DENSITY_FILE = "density.txt"
TRANSFER_FILE = "transfer.txt"
SWITCH_FILE = "switches.txt"
# Each switch network's density across Cs, and the replicas in series along its path
NETWORKS = {
    "phase1_p": ("sum", "sum"),
    "phase1_n": ("sum", "sum"),
    "phase2_p": ("select_p", "dac_p", "sum"),
    "phase2_n": ("select_n", "dac_n", "sum"),
}
REPLICAS = ("select_p", "dac_p", "select_n", "dac_n", "sum")


class NoiseDataError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    frequency: np.ndarray
    input_density: np.ndarray
    sampled_density: np.ndarray
    summing: np.ndarray
    sampled: np.ndarray


@dataclass(frozen=True)
class Split:
    white: float
    flicker_1khz: float
    slope: float

    def flicker(self, frequency):
        return self.flicker_1khz * (1e3 / np.asarray(frequency)) ** self.slope

    def density(self, frequency):
        return self.white + self.flicker(frequency)


# DATA
def read_columns(path: Path, columns: int) -> np.ndarray:
    rows = wrdata.read_columns(path, columns, NoiseDataError)
    if len(rows) < noise.LEAST_POINTS:
        raise NoiseDataError(f"{path.name} holds {len(rows)} lines, fewer than {noise.LEAST_POINTS}")
    return rows


def read_run(folder: Path) -> Run:
    """The deck's densities (frequency, input, frequency, across Cs in V/rtHz) and transfers (frequency, real, imaginary twice)."""
    density = read_columns(folder / DENSITY_FILE, 4)
    transfer = read_columns(folder / TRANSFER_FILE, 6)
    frequency = density[:, 0]
    grids = (density[:, 2], transfer[:, 0], transfer[:, 3])
    if any(grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9, atol=0) for grid in grids):
        raise NoiseDataError("the densities and the transfers are not on one frequency grid")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseDataError("the frequencies are not positive and rising")
    if np.any(density[:, 1] <= 0) or np.any(density[:, 3] <= 0):
        raise NoiseDataError("a density is zero or negative")
    if frequency[0] > FIT_BAND[0] or frequency[-1] < FIT_BAND[1]:
        raise NoiseDataError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    return Run(frequency, density[:, 1] ** 2, density[:, 3] ** 2,
               transfer[:, 1] + 1j * transfer[:, 2], transfer[:, 4] + 1j * transfer[:, 5])


# WHITE AND FLICKER
def split(frequency, density, band=FIT_BAND, tolerance=FIT_TOLERANCE) -> Split:
    """White density plus flicker F (1 kHz / f)^slope, fitted in log over the band, refused beyond tolerance."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < noise.LEAST_POINTS:
        raise NoiseDataError(f"{inside.sum()} points between {band[0]:g} and {band[1]:g} Hz are too few for the split")
    f, s = frequency[inside], density[inside]
    start = np.log([s.min(), max(s[0] - s.min(), s.min()) * f[0] / 1e3, 1.0])

    def misfit(x):
        return np.log((np.exp(x[0]) + np.exp(x[1]) * (1e3 / f) ** x[2]) / s)

    fitted = least_squares(misfit, [start[0], start[1], 1.0], bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 2.0]))
    result = Split(float(np.exp(fitted.x[0])), float(np.exp(fitted.x[1])), float(fitted.x[2]))
    worst = float(np.max(np.abs(result.density(f) / s - 1)))
    if not fitted.success or worst > tolerance:
        raise NoiseDataError(f"white plus flicker misses the input density by {worst:.1%} between {band[0]:g} and {band[1]:g} Hz")
    return result


# INTEGRALS
def band_integral(frequency, density, low: float, high: float) -> float:
    """Trapezoid integral from low to high, the edges interpolated in log-log."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise NoiseDataError(f"the sweep does not cover {low:g} to {high:g} Hz")
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(density)))
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    s = np.concatenate([[edges[0]], density[inside], [edges[1]]])
    return float(np.trapezoid(s, f))


def thermal_variance(run: Run, parts: Split) -> float:
    """Variance across Cs of the density's white share, over the whole sweep.

    Each point keeps the white share of the fitted input density, so no subtraction of the large 1/f part
    leaves a negative density below the flicker corner.
    """
    share = parts.white / parts.density(run.frequency)
    try:
        return noise.sampled_variance_from_density(run.frequency, run.sampled_density * share)
    except ValueError as error:
        raise NoiseDataError(f"across Cs: {error}") from None


# LOOP
def closed_loop_bandwidth(frequency, transfer, start: float = FIT_BAND[1]) -> float:
    """Where |summing node / source| falls through 1/sqrt(2) above start, in log f."""
    frequency, magnitude = np.asarray(frequency), np.abs(np.asarray(transfer))
    first = int(np.searchsorted(frequency, start))
    if first >= frequency.size or magnitude[first] < CLOSED_LOOP_LEAST:
        raise NoiseDataError(f"the summing node does not follow the source within {1 - CLOSED_LOOP_LEAST:.0%} at {start:g} Hz")
    below = np.nonzero(magnitude[first:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise NoiseDataError("the summing node never falls 3 dB below the source")
    index = first + int(below[0])
    fraction = (magnitude[index - 1] - 1 / math.sqrt(2)) / (magnitude[index - 1] - magnitude[index])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


def loop_product(frequency, transfer, at: float = LOOP_PRODUCT_HZ) -> float:
    """|T| f at one frequency of the one-pole region, with T = H / (1 - H) from the series source."""
    loop = np.asarray(transfer) / (1 - np.asarray(transfer))
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.abs(loop) * np.asarray(frequency)))))


# SWITCHES
def replica_ohms(folder: Path) -> dict[str, float]:
    """On-resistance of each replica, from the deck's one row of (index, value) pairs."""
    row = wrdata.read_columns(folder / SWITCH_FILE, 2 * len(REPLICAS), NoiseDataError)
    if len(row) != 1:
        raise NoiseDataError(f"{SWITCH_FILE} holds {len(row)} rows, not one")
    ohms = dict(zip(REPLICAS, row[0, 1::2]))
    if not all(math.isfinite(value) and value > 0 for value in ohms.values()):
        raise NoiseDataError(f"a replica reads no positive resistance: {ohms}")
    return ohms


def network_cs(corner: str) -> float:
    """Cs in F in closed form: the network's cap_cmim units from the kit's area and edge terms, the area term at the corner."""
    integrator = sizing.load("modulator")["integrator"]
    side = network.square_side(integrator["unit_cap_ff"])
    return integrator["cs_units"] * network.unit_ff(side, side, point.corner_factors(corner).cap) * 1e-15


def switch_figures(folder: Path, temperature: float, corner: str) -> dict:
    """kT/Cs of each side's switch networks against the closed form, and the switches' in-band term against the model's."""
    ohms = replica_ohms(folder)
    closed_form = noise.switch_variance(network_cs(corner), temperature)
    values = {"switch_kt_c_uv": math.sqrt(closed_form) * 1e6}
    variances, errors, resistance_errors = [], [], []
    for name, path in NETWORKS.items():
        data = read_columns(folder / f"{name}.txt", 2)
        try:
            variance = noise.sampled_variance_from_density(data[:, 0], data[:, 1] ** 2)
        except ValueError as error:
            raise NoiseDataError(f"{name}: {error}") from None
        # Below the corner of Cs and the path, Cs sees the whole path's 4kTR
        noise_ohms = data[0, 1] ** 2 / (4 * BOLTZMANN * temperature)
        path_ohms = sum(ohms[replica] for replica in path)
        values[f"switch_{name}_uv"] = math.sqrt(variance) * 1e6
        values[f"switch_{name}_noise_ohm"] = noise_ohms
        values[f"switch_{name}_path_ohm"] = path_ohms
        variances.append(variance)
        errors.append(abs(variance / closed_form - 1) * 100)
        resistance_errors.append(abs(noise_ohms / path_ohms - 1) * 100)
    values["switch_kt_c_error_pct"] = max(errors)
    values["switch_resistance_error_pct"] = max(resistance_errors)
    values["switch_in_band_rms_uv"] = math.sqrt(noise.in_band_power(sum(variances), point.OSR)) * 1e6
    return values


# MODEL SIDE
def built_ota() -> tuple[float, float]:
    """The Miller capacitor in F and the pair's area per device in um2, from the OTA's sizing table."""
    table = sizing.load("ota")
    caps, pair = table["capacitors"], table["pair"]
    unit_ff = network.unit_ff(caps["unit_w"], caps["unit_l"])
    return caps["miller_units"] * unit_ff * 1e-15, pair["w"] * pair["l"] * pair["units"]


def network_beta() -> float:
    # Ci, Cs and the model's 0.3 pF of summing-node parasitic, the network's 0.17 pF of wiring and about 0.13 pF of pair gate
    return point.beta(sizing.load("modulator")["integrator"]["a1"])


def sizing_point(corner: str) -> point.OtaNoise:
    """The model's terms at its own sizing point, with its own factors of the corner."""
    ota = sizing.load("modulator")["ota"]
    factors = point.corner_factors(corner)
    return point.ota_noise_terms(ota["gbw_tt_mhz"] * 1e6 * factors.gbw, ota["miller_cap_pf"] * 1e-12 * factors.cap,
                                 ota["pair_area_um2"], ota["beta"], factors.temperature)


def error_db(measured: float, model: float) -> float:
    return 10 * math.log10(measured / model)


def measured_terms(run: Run) -> tuple[point.OtaNoise, Split]:
    parts = split(run.frequency, run.input_density)
    in_band = band_integral(run.frequency, run.input_density, *BAND)
    return point.OtaNoise(parts.white, parts.flicker_1khz, in_band, thermal_variance(run, parts)), parts


def figures(folder: Path, temperature: float, corner: str = "tt") -> dict:
    run = read_run(folder)
    measured, parts = measured_terms(run)
    # GBW is the summing node's closed-loop bandwidth over beta, the figure that the model's noise
    # bandwidth (pi/2) beta GBW stands for, and gm1 = 2 pi GBW Cc follows the model's chain. The loop
    # product |T| f at 1 MHz reads gm1 / (2 pi Cc) more directly and is printed beside it.
    feedback = network_beta()
    closed_loop = closed_loop_bandwidth(run.frequency, run.summing)
    gbw = closed_loop / feedback
    cc, pair_area = built_ota()
    model = point.ota_noise_terms(gbw, cc, pair_area, feedback, temperature)
    at_sizing = sizing_point(corner)
    names = ("white_density", "flicker_density_1khz", "in_band", "sampled")
    errors = {name: error_db(getattr(measured, name), getattr(model, name)) for name in names}
    sizing_errors = [error_db(getattr(measured, name), getattr(at_sizing, name)) for name in names]
    values = {
        "closed_loop_mhz": closed_loop / 1e6,
        "loop_product_mhz": loop_product(run.frequency, run.summing) / 1e6,
        "beta": feedback,
        "gbw_mhz": gbw / 1e6,
        "gm1_us": 2 * math.pi * gbw * cc * 1e6,
        "miller_cap_pf": cc * 1e12,
        "pair_area_um2": pair_area,
        "flicker_slope": parts.slope,
    }
    for prefix, terms in (("", measured), ("model_", model), ("sizing_point_", at_sizing)):
        values[f"{prefix}white_density_nv"] = math.sqrt(terms.white_density) * 1e9
        values[f"{prefix}flicker_density_1khz_nv"] = math.sqrt(terms.flicker_density_1khz) * 1e9
        values[f"{prefix}in_band_rms_uv"] = math.sqrt(terms.in_band) * 1e6
        values[f"{prefix}sampled_rms_uv"] = math.sqrt(terms.sampled) * 1e6
    switches = switch_figures(folder, temperature, corner)
    model_switch = switch_noise(point.OSR, point.CS * point.corner_factors(corner).cap, temperature)
    switches["model_switch_in_band_rms_uv"] = math.sqrt(model_switch) * 1e6
    errors["switch"] = error_db((switches["switch_in_band_rms_uv"] * 1e-6) ** 2, model_switch)
    values |= switches
    values |= {f"{name}_error_db": value for name, value in errors.items()}
    values["model_error_db"] = max(abs(value) for value in errors.values())
    values["sizing_point_error_db"] = max(abs(value) for value in sizing_errors)
    return values


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        values = figures(folder, temperature, os.environ["SIGNOFF_CORNER"])
    except (KeyError, ValueError, NoiseDataError) as error:
        print(f"noise figures: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

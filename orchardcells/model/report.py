import math
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

from orchardcells.dsp import cases, decimator, loops
from orchardcells.model import point, search, swing, terms

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tests" / "fixtures" / "published_optima.toml"
BUILT = ROOT / "orchardcells" / "model" / "built_ota.toml"
BUILT_FIGURES = ("gbw_mhz", "slew_v_per_us", "miller_cap_pf", "settle_ns")
WEIGHTS = (0.5, 0.8, 1.0)
TITLE = '"Optimization Designs of Sigma-Delta ADCs via Nonideality and Power Analyses"'


def fraction(value: float) -> str:
    return str(Fraction(value).limit_denominator(20))


def table(header: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def db(signal: float, noise: float) -> str:
    if noise <= 0:
        return "none"
    ratio = 10 * math.log10(signal / noise)
    return f"{ratio:.1f}" if ratio < 150 else "over 150"


def power(value: float) -> str:
    return "0" if value == 0 else f"{value:.2e}"


# PAPER CASE
def paper_section() -> str:
    case = search.paper_case(FIXTURE)
    found = {name: search.search(case, reading, WEIGHTS) for name, reading in search.READINGS.items()}
    rows = []
    for entry in search.published(FIXTURE):
        weight = entry["weight"]
        claimed = []
        if "snr_db" in entry:
            claimed.append(f"SNR {entry['snr_db']} dB, {entry['power_mw']} mW")
        if "osr" in entry:
            claimed.append(f"OSR {entry['osr']}, B = {entry['bits']}")
        row = [f"{weight}", ", ".join(claimed)]
        for name in search.READINGS:
            best = next(item for item in found[name] if item.weight == weight)
            row.append(f"SNR {best.snr_db:.1f} dB, {best.power * 1e3:.2f} mW, OSR {best.osr}, B = {best.bits}, n = {best.order}, "
                       f"GBW {best.gbw / 1e6:.0f} MHz, SR {best.slew_rate / 1e6:.0f} V/us, Cs {best.cs * 1e12:.0f} pF, R {best.resistance:.0f} ohm")
        rows.append(row)
    largest = {name: max(found[name][1].terms, key=found[name][1].terms.get) for name in found}
    text = [
        "## The paper's case",
        "",
        f"We ran the search of Section II.B on the case of Section III: SNR {case['snr_spec_db']:g} dB, f_B = {case['bandwidth'] / 1e3:g} kHz, "
        f"A = {20 * math.log10(case['gain']):.0f} dB, Vref = {case['vref']} V, VDD = {case['vdd']} V, sigma_cap = {case['sigma_cap'] * 100:g} percent. "
        "The published figures are in tests/fixtures/published_optima.toml as the text gives them. Table I did not survive the extraction, so only the figures its prose names can be compared. "
        f"The text gives no a1, temperature, jitter, OTA load or branch count, and we took a1 = {case['a1']}, {case['temperature']:g} K, "
        f"{case['sigma_jitter'] * 1e12:g} ps, C_L = Cs and k_OTA = {case['branches']}. "
        f"The grid steps R, GBW, SR and Cs in ten values each over the ranges of Section II.B and OSR in whole numbers from 8 to {search.osr_range(case)[-1]}.",
        "",
        table(["K", "published", "derived reading", "printed reading"], rows),
        "",
        "Neither reading reproduces the published optima, and these figures are recorded, never gated.",
        "",
        f"- In the derived reading the largest term at K = 0.8 is `{largest['derived']}`. The thermal terms outweigh quantization by a wide margin, so a larger B buys nothing while the digital power grows as 2^B, and the search stays at B = 1.",
        f"- In the printed reading the largest term at K = 0.8 is `{largest['printed']}`. The OTA term nearly vanishes, but the printed DAC formula still costs more at B = 4 than quantization saves.",
        "- The model has no stability bound, so a third-order 1-bit loop is allowed at its linear quantization noise. The paper does not say how it excluded such points.",
        "- Cs sits at the bottom of its range in every run, since the relative power grows with Cs and no term that falls with Cs dominates.",
    ]
    return "\n".join(text)


# MEASUREMENT PATH
def dsp_section() -> str:
    check = cases.ideal_loop_check()
    taps = decimator.lowpass()
    rows = cases.first_order_case()
    averages = cases.first_order_averages(rows)
    text = [
        "## The measurement path",
        "",
        f"Every SNDR figure of the project goes through orchardcells/dsp. The decimator is a {taps.size}-tap Hamming FIR that divides by {decimator.FACTOR}. "
        f"Its gain stays within {decimator.passband_deviation_db(taps):.3f} dB of DC up to 8 kHz and falls to half at {decimator.half_gain_hz(taps) / 1e3:.2f} kHz. "
        "The spectrum removes the mean, applies a periodic Hann window, takes the three bins around a coherent tone as signal and counts bins from the first to the last one at or below 8 kHz as noise and distortion.",
        "",
        table(["figure", "value"], [
            [f"ideal 0.5/0.5 loop, {check['dbfs']:g} dBFS, {check['tone_hz'] / 1e3:g} kHz, {check['record']}-point direct FFT", f"{check['direct_sndr_db']:.2f} dB"],
            ["the same bitstream through the decimator", f"{check['decimated_sndr_db']:.2f} dB"],
            ["difference (the gate is 1 dB)", f"{check['difference_db']:+.3f} dB"],
            [f"the same bitstream decimated by the OSR, the hazard of finding R3", f"{check['osr_decimated_sndr_db']:.2f} dB"],
        ]),
        "",
        "The plan expects about 86 dB for the ideal loop. Our reading is lower because the figure moves between about 82 and 86 dB with the tone phase and the discarded start. The quantization row of the budget below uses the reading of this run.",
        "",
        "The first-order 1-bit loop of Section IV.B of the Q-Delta-Sigma paper (\"Delta-Sigma A/D Converter by Quadrature Component Decomposition\", fs = 1 MHz, OSR 100, band 5 kHz) runs through the same code with Hamming filters of 16, 32 and 64 taps cut at 5 kHz. "
        "A filter this short can't band-limit to 5 kHz, so we read its output at the full rate over the whole band it passes, as the prototype's recovered signal carries it, and also after decimation by 100 over 0 to 5 kHz. "
        "The average is over the tones " + ", ".join(f"{row['tone_hz']:g}" for row in rows if row["taps"] == rows[0]["taps"]) + " Hz at -6 dBFS.",
        "",
        table(["taps", "full-rate output, average", "decimated by 100, average"],
              [[str(length), f"{figures['output_band_db']:.1f} dB", f"{figures['decimated_db']:.1f} dB"] for length, figures in averages.items()]),
        "",
        f"The paper's Fig. 9 shows about 50 dB on average with 64 taps. We read {averages[64]['output_band_db']:.1f} dB. The paper gives neither its amplitude nor how it measured, so the case is recorded, not gated. "
        f"The bitstream's own 5 kHz figure, without a filter, averages {averages[64]['direct_db']:.1f} dB.",
    ]
    return "\n".join(text)


# OUR POINT
def point_section() -> tuple[str, dict]:
    table_rows = point.candidates()
    chosen = point.choose(table_rows)
    corners = point.CORNERS
    candidate_rows = []
    for entry in table_rows:
        mark = "chosen" if entry is chosen else ("fits" if entry.fits else "misses")
        candidate_rows.append([
            fraction(entry.a1), f"{entry.vref:g}", f"{entry.swing_test:.3f}", f"{entry.swing_top:.3f}",
            f"{entry.slew / 1e6:.1f}", f"{entry.gbw / 1e6:.2f}", f"{entry.current['tail'] * 1e6:.1f}",
            f"{entry.current['second'] * 1e6:.1f}", f"{entry.current['total'] * 1e6:.1f}", f"{entry.snr_fast:.2f}", mark,
        ])
    vref, a1 = chosen.vref, chosen.a1
    quantization = point.quantization(vref)
    signal = point.signal(vref)
    budgets = {name: point.budget(a1, vref, chosen.gbw, chosen.slew, name, quantization) for name in corners}
    product = {name: point.budget(a1, vref, chosen.gbw, chosen.slew, name, quantization, flicker_low=point.FLICKER_LOW_PRODUCT)["ota_flicker"]
               for name in corners}
    paper_switch = {name: terms.switch_noise_paper(point.OSR, point.CS * corners[name].cap, corners[name].temperature) for name in corners}
    labels = {
        "quantization": "quantization, ideal loop simulated (this run)",
        "gain_leakage": f"finite gain leakage, A = {point.GAIN_DB:g} dB",
        "sampling_settling": f"sampling settling, {point.SWITCH_SERIES / 1e3:g} kOhm in series with Cs",
        "integration_settling": "integration settling, three regimes",
        "dac_mismatch": "DAC mismatch, two levels",
        "jitter": f"jitter, {point.JITTER * 1e12:g} ps rms at f_B and Vref",
        "switch": "switch, kT/Cs each side and phase, 4kT/(Cs OSR)",
        "ota_thermal": "OTA thermal, sampled over (pi/2) beta GBW",
        "ota_flicker": f"OTA flicker, {point.PAIR_AREA:g} um2 pair, {point.FLICKER_LOW_CI:g} Hz to 8 kHz",
    }
    budget_rows = [[labels[name]] + [power(budgets[corner][name]) for corner in corners] + [db(signal, budgets["tt"][name])]
                   for name in labels]
    totals = {corner: sum(budgets[corner].values()) for corner in corners}
    budget_rows.append(["total"] + [power(totals[corner]) for corner in corners] + [db(signal, totals["tt"])])
    budget_rows.append(["SNR, all terms"] + [db(signal, totals[corner]) for corner in corners] + [""])
    linear = float(terms.quantization(point.OSR, point.ORDER, point.BITS, vref))
    budget_rows.append(["for comparison: the text's linear quantization term"] + [power(linear)] * len(corners) + [db(signal, linear)])
    budget_rows.append(["for comparison: the text's switch term 8kT/(Cs OSR)"] + [power(paper_switch[corner]) for corner in corners] + [db(signal, paper_switch["tt"])])
    paper_ota = {corner: point.paper_ota_term(a1, chosen.gbw, corner) for corner in corners}
    budget_rows.append(["for comparison: the text's OTA term, both phases"] + [power(paper_ota[corner]) for corner in corners] + [db(signal, paper_ota["tt"])])
    budget_rows.append([f"for comparison: OTA flicker from {point.FLICKER_LOW_PRODUCT:g} Hz"] + [power(product[corner]) for corner in corners] + [db(signal, product["tt"])])

    slow, fast = corners["slow"], corners["fast"]
    gm1 = 2 * math.pi * chosen.gbw * point.MILLER_CAP
    density = point.ota_density_at(chosen.gbw, "tt")
    least_gain = point.least_gain_db(a1, vref, quantization)
    ci_units = round(point.CS / a1 / point.UNIT_CAP)
    cs_units = round(point.CS / point.UNIT_CAP)
    reference = point.reference_density_allowed()
    halved = {name: point.halved_tail_settle(chosen, name) for name in corners}
    settle = {name: point.settle_time(a1, vref, chosen.gbw * corners[name].gbw, chosen.slew * corners[name].slew) + point.SETTLE_LAG
              for name in corners}
    slew_stretch = 50.0
    targets = [
        ["GBW at tt", f"{chosen.gbw / 1e6:.2f} MHz", f"{chosen.gbw * slow.gbw / 1e6:.2f} MHz at slow, closed loop beta GBW with beta = {point.beta(a1):.3f}"],
        ["slew rate per side at tt", f"{chosen.slew / 1e6:.1f} V/us", f"{chosen.slew * slow.slew / 1e6:.1f} V/us at slow, {2 * chosen.slew / 1e6:.1f} V/us differential at tt"],
        ["DC gain", f"{point.GAIN_DB:g} dB (the specification's row)", f"the leakage term alone needs {least_gain:.0f} dB to stay at 1 percent of quantization"],
        ["input pair gm/Id", f"{point.PAIR_GM_PER_ID:g} /V", "links GBW and slew, GBW = (gm/Id) SR / (2 pi) with SR per side"],
        ["input white density, differential", f"{math.sqrt(density) * 1e9:.1f} nV/rtHz", f"gm1 = {gm1 * 1e6:.0f} uS with Cc = {point.MILLER_CAP * 1e12:g} pF, gamma = 2/3 and loads at half the pair's gm"],
        ["input pair area", f"{point.PAIR_AREA:g} um2 per device", "sets the flicker row"],
        ["first-stage tail at tt", f"{chosen.current['tail'] * 1e6:.1f} uA", f"twice the slew per side times Cc = {point.MILLER_CAP * 1e12:g} pF"],
        ["second stage per side at tt", f"{chosen.current['second'] * 1e6:.1f} uA", f"slew times Cc plus the load of {point.load(a1) * 1e12:.3f} pF"],
    ]
    inputs = [
        ["fs, OSR, f_B", f"{point.FS / 1e6:g} MHz, {point.OSR}, {point.BANDWIDTH / 1e3:g} kHz"],
        ["order, quantizer", f"{point.ORDER}, {point.BITS} bit"],
        ["Cs per side", f"{point.CS * 1e12:g} pF, {cs_units} units of {point.UNIT_CAP * 1e15:g} fF"],
        ["summing-node parasitic Cp", f"{point.SUMMING_PARASITIC * 1e12:g} pF"],
        ["phase-2 load besides Ci", f"next stage {point.NEXT_STAGE * 1e12:g} pF, CMFB {point.CMFB_LOAD * 1e12:g} pF, wiring {point.WIRING_LOAD * 1e12:g} pF"],
        ["settling row", f"{point.SETTLE_ROW * 1e9:g} ns to {point.SETTLE_BAND * 100:g} percent, {point.SETTLE_LAG * 1e9:g} ns of it for the PH2D lag and the DAC RC"],
        ["model settling target at slow", f"{point.MODEL_SETTLE * 1e9:g} ns after the lag"],
        ["output swing per side", f"{point.COMMON_MODE - point.SWING_PER_SIDE:.2f} V to {point.COMMON_MODE + point.SWING_PER_SIDE:.2f} V"],
        ["SNR target of the model at fast", f"{point.SNDR_ROW + point.DISTORTION_ALLOWANCE_DB:g} dB, the sndr row plus {point.DISTORTION_ALLOWANCE_DB:g} dB for distortion and the short record"],
    ]
    corner_rows = [[name, f"{corners[name].temperature - 273.15:g} C", f"{1 / point.RESISTANCE[name]:.3f}", f"{point.CURRENT[name]:.3f}",
                    f"{corners[name].cap:.2f}", f"{corners[name].gbw:.3f}", f"{corners[name].slew:.3f}"] for name in corners]
    text = [
        "## Our point",
        "",
        "OSR 128, n = 2, B = 1 and Cs = 1 pF are fixed. The model chooses a1, Vref and the OTA's GBW, slew rate and gain, so that the settling, gain and noise terms hold at the slow corner with the least current.",
        "",
        table(["input", "value"], inputs),
        "",
        "The constant-gm bias moves gm as 1/R and currents as the bias block measured them (slow 3.42 uA, tt 4.76 uA, fast 6.57 uA of core current, from the extracted signoff run in doc/bias.md), and cap_cmim moves by 10 percent. "
        "GBW goes as gm/Cc and the slew rate as I/Cc.",
        "",
        table(["corner", "temperature", "gm", "current", "cap", "GBW", "slew rate"], corner_rows),
        "",
        "### Candidates",
        "",
        "For each candidate we find the least tt slew rate whose step, input +Vref against DAC -Vref, settles at slow within the model's target, with the GBW the input pair gives at that current. "
        "The state swing is the first integrator's peak per side around 1.65 V, from the ideal loop with its second integrator rescaled so the bitstream stays that of the 0.5/0.5 loop (R1). "
        "A candidate fits when its -3 dBFS swing stays within the output swing and its modelled SNR at fast reaches the target. Currents are at tt and leave out the CMFB amplifier and the bias.",
        "",
        table(["a1", "Vref,diff (V)", "swing at -6 dBFS (V)", "swing at -3 dBFS (V)", "slew per side (V/us)", "GBW (MHz)",
               "tail (uA)", "second stage per side (uA)", "OTA total (uA)", "SNR at fast (dB)", ""], candidate_rows),
        "",
        f"We take the largest Vref the DAC switches allow, {vref:g} V (REFP {point.COMMON_MODE + vref / 2:.2f} V, REFN {point.COMMON_MODE - vref / 2:.2f} V), which is also the plan's full-scale input. "
        "A smaller Vref lowers the current, since the step shrinks with it, but it shrinks the sensor's full scale while the thermal floor in volts stays, and the SNR at -6 dBFS does not show that loss of range. "
        f"At that Vref the fitting a1 of least current is {fraction(a1)}. Below 1/4 the second integrator's input gain 0.25/a1 would pass 1, the upper limit the paper sets on an integrator gain (Section II.A, item 5). "
        f"Ci is then {point.CS / a1 * 1e12:g} pF per side, {ci_units} units.",
        "",
        "### OTA targets",
        "",
        table(["target", "value", "note"], targets),
        "",
        "The second stage is sized by slewing, because the output must follow the Miller capacitor's slew into its load. "
        f"At gm/Id = {point.PAIR_GM_PER_ID:g} that current gives about {point.PAIR_GM_PER_ID * chosen.current['second'] * 1e6:.0f} uS, above the 60 to 120 uS for which the OTA review's two-pole model found 65 to 80 degrees, so the OTA step should check whether a lower slew with more GBW costs less. "
        f"The specification's stretch row asks {slew_stretch:g} V/us of differential slew, and this least-current point gives {2 * chosen.slew / 1e6:.1f} V/us at tt and {2 * chosen.slew * slow.slew / 1e6:.1f} V/us at slow, so the stretch row stays unmet by design.",
        "",
        table(["corner", "settling of the step, one-pole model", "with the tail halved, gm as root of current", "with the tail halved, gm as current"],
              [[name, f"{settle[name] * 1e9:.0f} ns", f"{halved[name][0] * 1e9:.0f} ns", f"{halved[name][1] * 1e9:.0f} ns"] for name in corners]),
        "",
        "These times count from the PH2 edge, the lag included, at the model's own sizing point. They were the first prediction for the tail_mirror_halved fault. The built OTA's prediction and runs are in doc/ota.md, section Settling, and its settling at the measured GBW and slew is in section The built OTA below.",
        "",
        "### Noise budget",
        "",
        f"In-band powers in V2 at the modulator input for a {point.TEST_DBFS:g} dBFS tone ({signal:.3f} V2 of signal), per corner, with the SNR of each term alone at tt.",
        "",
        table(["term", "tt", "slow", "fast", "SNR alone at tt (dB)"], budget_rows),
        "",
        "- The OTA's noise refers to the input with a gain of 1, as the plan's charge balance shows. The text's OTA term divides the output noise by a1^2, and its comparison row shows what that reading would cost.",
        f"- The quantization row is the simulated ideal loop. The text's linear term, with the 1-bit quantizer's step of 2 Vref, puts {10 * math.log10(quantization / linear):.1f} dB less noise in the band, and the model takes the simulation.",
        "- The switch row is the kT/Cs of each side in each phase, the variance the sndr bench will inject. The text's 8kT/(Cs OSR) is twice that (3 dB).",
        "- The flicker row starts at 500 Hz, the first bin of the 4096-cycle CI record, as every comparison of the model, .noise and the transient does. The product's own band from 1 Hz is the comparison row.",
        f"- The references come in through ports. Their noise through a {point.SWITCH_SERIES / 1e3:g} kOhm DAC path stays within {point.REFERENCE_SHARE * 100:g} percent of the switch term if the REFP-REFN density is at most {math.sqrt(reference) * 1e9:.1f} nV/rtHz up to 1/(4 R Cs) = {1 / (4 * point.SWITCH_SERIES * point.CS) / 1e6:.0f} MHz. That is a requirement on the reference, outside this cell.",
    ]
    sizing = {
        "integrator": {"a1": a1, "cs_units": cs_units, "ci_units": ci_units, "unit_cap_ff": point.UNIT_CAP * 1e15,
                       "vref_diff_v": vref, "refp_v": round(point.COMMON_MODE + vref / 2, 3), "refn_v": round(point.COMMON_MODE - vref / 2, 3),
                       "common_mode_v": point.COMMON_MODE},
        "ota": {"gbw_tt_mhz": round(chosen.gbw / 1e6, 2), "slew_tt_v_per_us": round(chosen.slew / 1e6, 1), "dc_gain_db": point.GAIN_DB,
                "pair_gm_per_id": point.PAIR_GM_PER_ID, "miller_cap_pf": point.MILLER_CAP * 1e12, "pair_area_um2": point.PAIR_AREA,
                "tail_ua": round(chosen.current["tail"] * 1e6, 1), "second_stage_ua": round(chosen.current["second"] * 1e6, 1),
                "white_density_nv": round(math.sqrt(density) * 1e9, 1), "load_pf": round(point.load(a1) * 1e12, 3),
                "beta": round(point.beta(a1), 3)},
    }
    return "\n".join(text), sizing


# THE BUILT OTA
def read_built(path: Path) -> dict:
    """The built OTA's measured figures per corner and the runs that made them."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    runs = table.get("runs")
    if not isinstance(runs, dict) or not all(isinstance(runs.get(key), str) and runs[key] for key in ("gbw", "slew")):
        raise ValueError(f"{path}: [runs] must name the gbw and slew runs")
    corners = {}
    for name in point.CORNERS:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise ValueError(f"{path}: no [{name}] table")
        values = {}
        for key in BUILT_FIGURES:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{path}: [{name}] {key} must be a positive number, got {value!r}")
            values[key] = float(value)
        corners[name] = values
    return {"runs": runs, "corners": corners}


def built_section(a1: float, vref: float, path: Path = BUILT) -> str:
    built = read_built(path)
    rows = []
    for name, values in built["corners"].items():
        gbw = values["gbw_mhz"] * 1e6
        slew = values["slew_v_per_us"] * 1e6 / 2
        result = point.built_settling(a1, vref, gbw, slew, name)
        gm1 = 2 * math.pi * gbw * values["miller_cap_pf"] * 1e-12
        rows.append([name, f"{values['gbw_mhz']:.2f}", f"{values['slew_v_per_us']:.1f}", f"{values['miller_cap_pf']:.2f}",
                     f"{gm1 * 1e6:.1f}", f"{result.tau * 1e9:.2f}", f"{result.settle * 1e9:.0f}", f"{values['settle_ns']:.1f}",
                     power(result.integration_settling)])
    text = [
        "### The built OTA",
        "",
        f"The model's settling terms at the OTA as built, from the figures in orchardcells/model/built_ota.toml. GBW is {built['runs']['gbw']}. "
        f"The slew rate and settle_ns are {built['runs']['slew']}. The model takes half the differential slew rate per side and applies no corner factor, since each figure was measured at its corner.",
        "",
        table(["corner", "GBW (MHz)", "slew, differential (V/us)", "Cc (pF)", "gm1 = 2 pi GBW Cc (uS)", "tau (ns)",
               "model settling (ns)", "bench settle_ns", "integration settling term (V2)"], rows),
        "",
        "- The model's step is a1 Vref per side from rest. The bench's step starts with the DAC's kick the wrong way through Ci, and the common mode of the outputs moves while the OTA slews, so the bench's figure is the longer one.",
    ]
    return "\n".join(text)


# MODEL TERMS
def model_section() -> str:
    rows = [
        ["ideal quantization", "I.A", "`quantization`", "OSR to the power 2n+1, where the text prints n+1"],
        ["finite-gain leakage", "I.A", "`gain_leakage`", "pole at 1 - a1/A, OSR to the power 2n-1, where the text prints n-1"],
        ["sampling settling", "I.B", "`sampling_settling`", "as printed, exp(-T/tau1) over T/2"],
        ["integration settling", "I.B", "`integration_settling`", "three regimes, each the integral of the error squared over the half-normal density of Vs"],
        ["DAC mismatch", "I.C", "`dac_mismatch`", "zero for a two-level DAC"],
        ["clock jitter", "I.D", "`jitter`", "as printed, at f_B and Vref"],
        ["switch noise", "I.E", "`switch_noise`, `switch_noise_paper`", "kT/Cs a side and phase, 4kT/(Cs OSR), against the printed 8kT/(Cs OSR)"],
        ["OTA noise, both phases", "I.E", "`ota_noise_paper`, `ota_noise`", "the text's term, and ours sampled at the summing node with gain 1"],
        ["reference noise", "I.E", "`reference_noise`", "as printed, density/(OSR 4 R Cs)"],
        ["relative power", "I, Relative Power Model", "`relative_power`", "K1 = 0.434, K2 = 0.59e-10, DEM adds 60 percent above 3 bits"],
        ["peak SNR", "II", "`snr_db`", "signal over the sum of the terms"],
    ]
    text = [
        "## The model",
        "",
        f"orchardcells/model/terms.py holds one function per term of {TITLE}. Each takes SI units and returns in-band power in V2 at the modulator input.",
        "",
        table(["term", "section", "function", "reading"], rows),
        "",
        "### Readings of the garbled text",
        "",
        "The text was extracted from PDF. Where it is ambiguous we derived the term ourselves, and tests/test_model_symbolic.py holds each numeric function equal to its sympy result at a point.",
        "",
        "- Finite gain (Section I.A). The printed powers of OSR, n+1 and n-1, don't give a noise that falls with the order. The in-band integral of the leaky NTF (mu^2 + w^2)^n gives 2n+1 and 2n-1, and we use those. The expansion keeps the mu^2 term and drops one of order mu from (1 - mu)^n, and against the exact NTF it holds within about 2 percent up to mu = 0.2 pi/OSR.",
        "- Partial and full slewing (Section I.B). The conditions of equations 8, 9, 12 and 14 are broken in the text. We read them from the error expressions, which meet at |Vs| = SR tau2/a1 and at (T/2 + tau2) SR/a1. The upper edge of full slewing is |Vs| = 2 Vref with probability erf(2 Vref/(sqrt(2) sigma)), where the text prints erf(2 Vref/sigma).",
        "- Regime noise (Section I.B). We take each P Pr product of equation 16 as the integral of the error squared times the density over the regime, which is exact. The text's P_lin = error_max^2/9 stays available as `linear_settling_paper`.",
        "- DAC mismatch (Section I.C). A two-level DAC is linear whatever its mismatch, so B = 1 gives zero. The printed formula would give Vref^2 2 sigma^2 / OSR.",
        "- OTA noise (Section I.E). The text writes GBW/A for the 3 dB frequency of the non-inverting amplifier. We read A there as the closed-loop gain, 1 in sampling and 1 + 2 a1 in integration. Read as the open-loop gain, both OTA terms nearly vanish.",
        "- OTA noise at our point. The text refers the output noise to the input through 1/a1^2. The plan's charge balance, confirmed by its review of the OTA step, refers the OTA's noise to the input with a gain of 1, sampled at the summing node over the closed-loop noise bandwidth (pi/2) beta GBW. Our budget uses `ota_noise`.",
        "- Switch noise (Section I.E). The text states 8kT/(Cs OSR) for a fully differential integrator. kT/Cs on each side in each phase gives 4kT/(Cs OSR), and tests/test_dsp_noise.py holds both against hand numbers.",
        "- Signal (Section II). The text prints (2 Vref)^2 as the signal of its peak SNR. We use the full-scale sine, Vref^2/2, with Vref the differential full scale.",
        "- Relative power (Section I). DEM at 60 percent of the modulator's power is read as a factor of 1.6 above 3 bits. If the 60 percent is of a total that holds the DEM, the factor is 2.5. C_L of the OTA power is read as Cs.",
    ]
    return "\n".join(text)


# GAIN AT THE SWING EDGE
def law_label(gain) -> str:
    if math.isinf(gain.centre):
        return "infinite"
    centre, edge = 20 * math.log10(gain.centre), 20 * math.log10(gain.edge)
    if gain.flat:
        return f"flat {centre:.0f} dB"
    return f"{centre:.0f} dB falling to {edge:.0f} dB" + (", in dB" if gain.reading == "db" else "")


def swing_section(sizing: dict) -> str:
    ours, vref = sizing["integrator"]["a1"], sizing["integrator"]["vref_diff_v"]
    rows = swing.study(vref, ours)
    noise = swing.run_noise(rows)
    allowed = swing.tolerance(rows)
    breaks = swing.order_breaks(rows, allowed)
    loss = {a1: {edge: swing.edge_loss(rows, a1, edge) for edge in swing.SET_DB} for a1 in (swing.PLAN_A1, ours)}

    def law_row(a1: float, edge_db: float, centre_db: float = swing.CENTRE_DB) -> swing.Case:
        law = loops.swing_gain(centre_db, edge_db, swing.EDGE_V)
        return next(row for row in rows if row.a1 == a1 and row.gain == law)

    flat = {a1: law_row(a1, swing.CENTRE_DB) for a1 in (swing.PLAN_A1, ours)}

    def control(a1: float, flat_db: float) -> float:
        return law_row(a1, flat_db, flat_db).mean_db - flat[a1].mean_db

    db_row = next(row for row in rows if row.gain.reading == "db" and not row.gain.flat)
    edge = swing.EDGE_ROW_DB
    holds = loss[ours][edge] <= allowed
    table_rows = [[fraction(row.a1), law_label(row.gain), f"{row.mean_db:.2f}", f"{row.mean_db - flat[row.a1].mean_db:+.2f}",
                   f"{row.peak_v:.3f}", "infinite" if math.isinf(row.peak_gain_db) else f"{row.peak_gain_db:.1f}"] for row in rows]
    lowest = swing.SET_DB[-1]
    largest_peak = max(row.peak_v for row in rows)
    phases = len(swing.PHASES)
    starts = [fraction(phase / math.pi) + (" pi" if phase else "") for phase in swing.PHASES]
    reproduced = all(abs(loss[swing.PLAN_A1][edge_db] - found) <= allowed for edge_db, found in swing.REPORTED_LOSS_DB.items())
    low_flat = -control(swing.PLAN_A1, swing.FLAT_DB[-1])
    verdict = (f"At our a1 of {fraction(ours)} the {edge:g} dB edge reads {-loss[ours][edge]:+.2f} dB against a flat {swing.CENTRE_DB:g} dB, "
               + (f"within the noise, so {edge:g} dB at the edge holds for our loop." if holds else
                  f"a loss beyond the noise, so {edge:g} dB at the edge does not hold for our loop."))
    order = ("No row reads more than the noise above a row of the same a1 whose gain is at least as high at every output up to 1.6 V."
             if not breaks else
             "These rows read more than the noise above a row of the same a1 with at least their gain everywhere: "
             + ", ".join(f"{law_label(low.gain)} over {law_label(high.gain)} at a1 = {fraction(low.a1)}" for high, low in breaks) + ".")
    text = [
        "## Gain at the swing edge",
        "",
        "The own sign-off row dc_gain_edge_db is to hold the lower of the OTA's differential DC gains with its outputs at 0.85 V and 2.45 V per side to at least 50 dB. "
        "The 50 dB came from a behavioural second-order loop at -6 dBFS whose first-integrator gain falls as the fourth power of the swing, from 60 dB at the centre to a set value at 1.6 V differential. "
        "With its state peaking at 1.37 V, the plan's a1 of 1/3, that study found no loss at 50 dB, about 4 dB of SNDR at 40 dB and about 13 dB at 30 dB. "
        f"We reran it with our loop at the plan's a1 and at ours, {fraction(ours)}. The figures come from `swing.study` in `python -m orchardcells.model.report` (`make model`), the run that writes this note.",
        "",
        "`loops.finite_gain_second_order` is the ideal loop of the measurement path with a first integrator of finite gain. "
        "The summing node sits at -y/A(y) at the end of each phase 2, and its charge gives Ci y' + (Cs + Ci + Cp) y'/A(y') = Ci y + (Ci + Cp) y/A(y) + Cs (u - d), "
        f"with Cs = {point.CS * 1e12:g} pF, Ci = Cs/a1 and Cp = {point.SUMMING_PARASITIC * 1e12:g} pF of our point, y the differential output and d the DAC level. "
        "Newton solves it for y' at every clock. A flat gain moves the pole to 1 - a1/A to first order, and an infinite one gives the ideal loop's bitstream bit for bit, "
        "as tests/test_dsp_loops.py holds against runs.",
        "",
        "The study does not say whether the gain falls in gain or in dB. "
        f"We read it in gain, A(y) = A0 - (A0 - A_set)(|y|/{swing.EDGE_V:g} V)^4 with A0 = {swing.CENTRE_DB:g} dB, so the gain stays near A0 over most of the swing. "
        f"The other reading lets 20 log A fall by the same law, lies below ours everywhere, and we ran it once, at the plan's a1 and {lowest:g} dB. "
        f"Past {swing.EDGE_V:g} V both laws keep falling without a clip. The gain of our reading reaches zero at {swing.EDGE_V:g} (A0/(A0 - A_set))^(1/4) V, "
        f"{loops.swing_gain(swing.CENTRE_DB, lowest, swing.EDGE_V).zero:.3f} V for {lowest:g} dB, and the update keeps the state short of it. "
        f"No state in these runs passed {largest_peak:.3f} V.",
        "",
        f"Each row is the mean of {phases} runs of the measurement path's ideal-loop tone ({cases.TONE_CYCLES * cases.FS_HZ / cases.RECORD / 1e3:g} kHz at {cases.DBFS:g} dBFS, "
        f"{cases.RECORD} clocks after {cases.DISCARD} discarded, through the decimator), started at the phases " + ", ".join(starts[:-1]) + f" and {starts[-1]}. "
        f"The first run of the infinite rows is the measurement path's own figure, {law_row(ours, math.inf, math.inf).sndr_db[0]:.2f} dB. "
        f"One run scatters by {noise:.2f} dB rms about its row's mean, pooled over all rows, so two means differ by {noise * math.sqrt(2 / phases):.2f} dB rms from the tone's phase alone. "
        f"We take twice that, {allowed:.2f} dB, as the noise of a comparison. The state peak is the largest |y| of the {phases} runs, and the gain at the peak is the law's there.",
        "",
        table(["a1", "OTA gain, centre to 1.6 V", "SNDR (dB)", f"SNDR against flat {swing.CENTRE_DB:g} dB (dB)", "state peak (V differential)", "gain at the peak (dB)"], table_rows),
        "",
        f"- {order}",
        f"- {verdict}",
        ("- We reproduced the study's losses." if reproduced else "- We did not reproduce the study's losses.")
        + f" At the plan's a1 the 40 dB and 30 dB edges read {-loss[swing.PLAN_A1][40.0]:+.2f} and {-loss[swing.PLAN_A1][30.0]:+.2f} dB against a flat {swing.CENTRE_DB:g} dB, where it found losses of about 4 and 13 dB. "
        f"With the edge at {edge:g} dB the gain at the peak is {law_row(swing.PLAN_A1, edge).peak_gain_db:.1f} dB, a few dB above the set value as the study says, "
        f"and with the edge at {lowest:g} dB it is still {law_row(swing.PLAN_A1, lowest).peak_gain_db:.1f} dB in our reading.",
        f"- The db reading at {lowest:g} dB sees {db_row.peak_gain_db:.1f} dB at the peak and reads {db_row.mean_db - flat[db_row.a1].mean_db:+.2f} dB against a flat {swing.CENTRE_DB:g} dB, "
        + ("within the noise, so the reading moves no conclusion." if flat[db_row.a1].mean_db - db_row.mean_db <= allowed else "a loss beyond the noise, so the reading matters."),
        f"- A flat {swing.FLAT_DB[0]:g} dB over the whole swing reads {control(swing.PLAN_A1, swing.FLAT_DB[0]):+.2f} dB against a flat {swing.CENTRE_DB:g} dB at the plan's a1 and {control(ours, swing.FLAT_DB[0]):+.2f} dB at ours, "
        f"and a flat {swing.FLAT_DB[-1]:g} dB {control(swing.PLAN_A1, swing.FLAT_DB[-1]):+.2f} and {control(ours, swing.FLAT_DB[-1]):+.2f} dB."
        + (f" So in this loop a loss of {swing.REPORTED_LOSS_DB[lowest]:g} dB needs a gain below {swing.FLAT_DB[-1]:g} dB over much of the swing, not only at its edge."
           if low_flat < swing.REPORTED_LOSS_DB[lowest] else ""),
    ]
    return "\n".join(text)


def sizing_text(sizing: dict) -> str:
    lines = ["# Written by python -m orchardcells.model.report from the modulator model; make model-doc rewrites it"]
    for section, values in sizing.items():
        lines += ["", f"[{section}]"]
        for key, value in values.items():
            lines.append(f"{key} = {value!r}" if not isinstance(value, float) else f"{key} = {value:.6g}")
    return "\n".join(lines) + "\n"


def write(doc: Path, sizing_path: Path) -> None:
    point_text, sizing = point_section()
    parts = [
        "# Modulator model and the sizing of our point",
        "",
        "Written by `python -m orchardcells.model.report` (`make model`). Every figure in this note comes from that run, and `make model-doc` rewrites the note and orchardcells/sizing/modulator.toml from it.",
        "",
        f"We size the first integrator with the modulator model of {TITLE}, and we measure every SNDR through the decimator and FFT path of orchardcells/dsp. "
        "The model picks a1, Vref and the OTA targets below, and writes them to orchardcells/sizing/modulator.toml for the schematic and layout generators.",
        "",
        model_section(),
        "",
        point_text,
        "",
        built_section(sizing["integrator"]["a1"], sizing["integrator"]["vref_diff_v"]),
        "",
        dsp_section(),
        "",
        swing_section(sizing),
        "",
        paper_section(),
        "",
    ]
    doc.parent.mkdir(parents=True, exist_ok=True)
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(parts))
    sizing_path.write_text(sizing_text(sizing))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m orchardcells.model.report DOC.md SIZING.toml")
    write(Path(sys.argv[1]), Path(sys.argv[2]))

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import benchkit
from benches import noise_figures as figures
from orchardcells.model import point

BOLTZMANN = 1.380649e-23
CELSIUS = 27.0
KELVIN = CELSIUS + 273.15
LIMIT_DB = 1.76
CLOSED_LOOP_HZ = 20e6
# 40 points a decade from 1 Hz to 10 GHz, and to 100 GHz for the switches, as the deck sweeps
FREQUENCY = np.logspace(0, 10, 401)
SWITCH_FREQUENCY = np.logspace(0, 11, 441)
# The schematic replicas at tt
REPLICA_OHMS = {"select_p": 2100.0, "dac_p": 2095.0, "select_n": 970.0, "dac_n": 970.0, "sum": 1360.0}


# SYNTHETIC RUNS
def one_pole(frequency=FREQUENCY, corner=CLOSED_LOOP_HZ):
    return 1 / (1 + 1j * frequency / corner)


def write_run(folder, white, flicker_1khz, slope=1.0, summing=None, sampled=None, frequency=FREQUENCY):
    """The deck's two wrdata files for an input density white + flicker (1 kHz / f)^slope."""
    summing = one_pole(frequency) if summing is None else summing
    sampled = summing if sampled is None else sampled
    density = white + flicker_1khz * (1e3 / frequency) ** slope
    folder.mkdir(parents=True, exist_ok=True)
    rows = zip(frequency, np.sqrt(density), frequency, np.sqrt(density) * np.abs(sampled))
    (folder / "density.txt").write_text("".join(f" {a:.8e}  {b:.8e}  {c:.8e}  {d:.8e} \n" for a, b, c, d in rows))
    rows = zip(frequency, summing.real, summing.imag, frequency, sampled.real, sampled.imag)
    (folder / "transfer.txt").write_text("".join(" " + "  ".join(f"{x:.8e}" for x in row) + " \n" for row in rows))
    return write_switches(folder)


def write_switches(folder, scale=None, ohms=None, kelvin=KELVIN, corner="tt", frequency=SWITCH_FREQUENCY):
    """The deck's replica row and, for each switch network, the one-pole density 4kTR / (1 + (2 pi f R Cs)^2) of its path.

    scale multiplies a network's density, and so its variance, from kT/Cs."""
    ohms = REPLICA_OHMS if ohms is None else ohms
    scale = scale or {}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "switches.txt").write_text(" " + "  ".join(f"{0:.10e}  {ohms[name]:.10e}" for name in figures.REPLICAS) + " \n")
    cs = figures.network_cs(corner)
    for name, path in figures.NETWORKS.items():
        resistance = sum(ohms[replica] for replica in path)
        density = scale.get(name, 1.0) * 4 * BOLTZMANN * kelvin * resistance / (1 + (2 * np.pi * frequency * resistance * cs) ** 2)
        rows = zip(frequency, np.sqrt(density))
        (folder / f"{name}.txt").write_text("".join(f" {a:.8e}  {b:.8e} \n" for a, b in rows))
    return folder


def model_for(corner=CLOSED_LOOP_HZ):
    """The model's terms for the built OTA with the GBW that a one-pole loop of that corner gives."""
    cc, pair_area = figures.built_ota()
    feedback = figures.network_beta()
    return point.ota_noise_terms(corner / feedback, cc, pair_area, feedback, KELVIN)


def post(folder, temperature=CELSIUS, corner="tt"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    for name, value in (("SIGNOFF_TEMP", temperature), ("SIGNOFF_CORNER", corner)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = str(value)
    return subprocess.run([sys.executable, "-m", "benches.noise_figures"], cwd=benchkit.ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def printed(done):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


# WHITE AND FLICKER SPLIT
@pytest.mark.parametrize("slope", [1.0, 1.15])
def test_split_of_a_known_density(slope):
    white, flicker = 4.6e-16, 3.0e-14
    parts = figures.split(FREQUENCY, white + flicker * (1e3 / FREQUENCY) ** slope)
    assert parts.white == pytest.approx(white, rel=1e-4)
    assert parts.flicker_1khz == pytest.approx(flicker, rel=1e-4)
    assert parts.slope == pytest.approx(slope, abs=1e-4)


def test_split_refuses_a_density_of_another_shape():
    # A second white step at 100 kHz is no white plus flicker
    density = 4.6e-16 + 3.0e-14 * (1e3 / FREQUENCY) + 2e-16 * (FREQUENCY < 1e5)
    with pytest.raises(figures.NoiseDataError, match="misses the input density"):
        figures.split(FREQUENCY, density)


# HAND CALCULATIONS
def test_figures_of_a_one_pole_loop_by_hand(tmp_path):
    white, flicker = 4.6e-16, 3.0e-14
    values = figures.figures(write_run(tmp_path, white, flicker), KELVIN)
    assert values["white_density_nv"] == pytest.approx(math.sqrt(white) * 1e9, rel=1e-4)
    assert values["flicker_density_1khz_nv"] == pytest.approx(math.sqrt(flicker) * 1e9, rel=1e-4)
    assert values["in_band_rms_uv"] ** 2 * 1e-12 == pytest.approx(flicker * 1e3 * math.log(16) + white * 7500, rel=1e-3)
    # The one pole's noise bandwidth, less the tail past 10 GHz, (2/pi) 20 MHz / 10 GHz of it
    assert values["sampled_rms_uv"] ** 2 * 1e-12 == pytest.approx(white * math.pi / 2 * CLOSED_LOOP_HZ, rel=3e-3)
    assert values["closed_loop_mhz"] == pytest.approx(CLOSED_LOOP_HZ / 1e6, rel=2e-3)
    assert values["loop_product_mhz"] == pytest.approx(CLOSED_LOOP_HZ / 1e6, rel=1e-3)
    assert values["miller_cap_pf"] == pytest.approx(0.5, rel=1e-3)
    assert values["pair_area_um2"] == 40
    assert values["beta"] == pytest.approx(4 / 5.3, rel=1e-9)
    assert values["gbw_mhz"] == pytest.approx(CLOSED_LOOP_HZ / 1e6 / values["beta"], rel=2e-3)


def test_model_side_for_the_built_ota_by_hand(tmp_path):
    values = figures.figures(write_run(tmp_path, 4.6e-16, 3.0e-14), KELVIN)
    cc = values["miller_cap_pf"] * 1e-12
    gm1 = 2 * math.pi * values["gbw_mhz"] * 1e6 * cc
    assert values["gm1_us"] == pytest.approx(gm1 * 1e6, rel=1e-5)
    assert values["model_white_density_nv"] ** 2 * 1e-18 == pytest.approx(8 * BOLTZMANN * KELVIN / gm1, rel=1e-5)
    assert values["model_sampled_rms_uv"] ** 2 * 1e-12 == pytest.approx(2 * BOLTZMANN * KELVIN * values["beta"] / cc, rel=1e-5)
    assert values["model_flicker_density_1khz_nv"] == pytest.approx(math.sqrt(2 * 57.5e-18 ** 2 * 160 / 40 * 1e18) * 1e9,
                                                                    rel=1e-9)


def test_sizing_point_by_hand(tmp_path):
    values = figures.figures(write_run(tmp_path, 4.6e-16, 3.0e-14), KELVIN)
    assert values["sizing_point_white_density_nv"] == pytest.approx(22.1, abs=0.05)
    assert values["sizing_point_sampled_rms_uv"] ** 2 * 1e-12 == pytest.approx(2 * BOLTZMANN * KELVIN * 0.755 / 0.8e-12,
                                                                                rel=1e-9)


# THE ROW'S LIMIT
@pytest.mark.parametrize("error", [1.70, 1.82])
def test_model_error_beside_the_limit(tmp_path, error):
    # The white density off by `error` carries the sampled variance with it, the flicker is the model's
    model = model_for()
    white = model.white_density * 10 ** (error / 10)
    values = figures.figures(write_run(tmp_path, white, model.flicker_density_1khz), KELVIN)
    assert values["white_density_error_db"] == pytest.approx(error, abs=0.02)
    assert values["sampled_error_db"] == pytest.approx(error, abs=0.02)
    assert values["model_error_db"] == pytest.approx(error, abs=0.02)
    assert (values["model_error_db"] <= LIMIT_DB) == (error <= LIMIT_DB)


@pytest.mark.parametrize("white_db, flicker_db, worst", [(1.0, -1.5, "flicker_density_1khz"), (1.5, -1.0, "white_density")])
def test_model_error_is_the_worst_term_in_either_sign(tmp_path, white_db, flicker_db, worst):
    model = model_for()
    folder = write_run(tmp_path, model.white_density * 10 ** (white_db / 10), model.flicker_density_1khz * 10 ** (flicker_db / 10))
    values = figures.figures(folder, KELVIN)
    assert values["model_error_db"] == pytest.approx(abs(values[f"{worst}_error_db"]), rel=1e-12)
    assert values["model_error_db"] == pytest.approx(1.5, abs=0.02)


# SWITCHES
def test_switch_figures_by_hand(tmp_path):
    values = figures.figures(write_run(tmp_path, 4.6e-16, 3.0e-14), KELVIN)
    cs = 4 * (1.5 * 12.86 ** 2 + 0.04 * 4 * 12.86) * 1e-15
    assert cs == pytest.approx(1.0005e-12, rel=1e-4)
    assert values["switch_kt_c_uv"] == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / cs) * 1e6, rel=1e-9)
    assert values["switch_kt_c_uv"] == pytest.approx(64.36, abs=0.01)
    # Each path's integral stops at 100 GHz, past a corner of 30 to 80 MHz, so it misses about 2e-4 of kT/Cs
    for name in figures.NETWORKS:
        assert values[f"switch_{name}_uv"] == pytest.approx(values["switch_kt_c_uv"], rel=1e-3)
    assert values["switch_kt_c_error_pct"] < 0.2
    assert values["switch_phase2_p_path_ohm"] == pytest.approx(2100 + 2095 + 1360, rel=1e-9)
    assert values["switch_phase1_n_noise_ohm"] == pytest.approx(2 * 1360, rel=1e-6)
    assert values["switch_resistance_error_pct"] < 1e-4
    # Four uncorrelated kT/Cs a clock, 1/OSR of them in the band
    assert values["switch_in_band_rms_uv"] ** 2 * 1e-12 == pytest.approx(4 * BOLTZMANN * KELVIN / cs / 128, rel=2e-3)
    assert values["model_switch_in_band_rms_uv"] ** 2 * 1e-12 == pytest.approx(4 * BOLTZMANN * KELVIN / 1e-12 / 128, rel=1e-9)
    assert values["switch_error_db"] == pytest.approx(10 * math.log10(1e-12 / cs), abs=0.01)


def test_switch_figures_at_slow_by_hand(tmp_path):
    kelvin = 233.15
    folder = write_switches(write_run(tmp_path, 4.6e-16, 3.0e-14), kelvin=kelvin, corner="slow")
    done = post(folder, -40.0, "slow")
    assert done.returncode == 0, done.stderr
    values = printed(done)
    # The area term of cap_cmim rises by 1.1 at wcs, its edge term stays
    cs = 4 * (1.1 * 1.5 * 12.86 ** 2 + 0.04 * 4 * 12.86) * 1e-15
    assert values["switch_kt_c_uv"] == pytest.approx(math.sqrt(BOLTZMANN * kelvin / cs) * 1e6, rel=1e-6)
    assert values["switch_kt_c_error_pct"] < 0.2


@pytest.mark.parametrize("excess, over", [(1.095, False), (1.105, True)])
def test_switch_kt_c_error_beside_ten_percent(tmp_path, excess, over):
    folder = write_switches(write_run(tmp_path, 4.6e-16, 3.0e-14), scale={"phase2_n": excess})
    values = figures.figures(folder, KELVIN)
    assert values["switch_kt_c_error_pct"] == pytest.approx((excess - 1) * 100, abs=0.1)
    assert (values["switch_kt_c_error_pct"] > 10) == over


@pytest.mark.parametrize("scale, worst", [({"phase1_p": 1.06, "phase2_n": 0.97}, 6.0),
                                          ({"phase1_p": 0.97, "phase2_n": 1.06}, 6.0),
                                          ({"phase1_n": 0.92, "phase2_p": 1.03}, 8.0)])
def test_switch_kt_c_error_is_the_worst_network_in_either_sign(tmp_path, scale, worst):
    values = figures.figures(write_switches(write_run(tmp_path, 4.6e-16, 3.0e-14), scale=scale), KELVIN)
    assert values["switch_kt_c_error_pct"] == pytest.approx(worst, abs=0.1)
    assert values["switch_resistance_error_pct"] == pytest.approx(worst, abs=0.1)


def test_switch_term_joins_the_model_error(tmp_path):
    # Every switch network 1.6 times kT/Cs, 2.0 dB, past the OTA's terms of the model's own loop
    model = model_for()
    folder = write_run(tmp_path, model.white_density, model.flicker_density_1khz)
    values = figures.figures(write_switches(folder, scale=dict.fromkeys(figures.NETWORKS, 1.6)), KELVIN)
    assert values["switch_error_db"] == pytest.approx(10 * math.log10(1.6), abs=0.01)
    assert values["model_error_db"] == pytest.approx(values["switch_error_db"], rel=1e-12)
    assert values["model_error_db"] > LIMIT_DB


@pytest.mark.parametrize("garble", ["missing", "two_rows", "word", "negative", "short"])
def test_garbled_replica_row_fails(tmp_path, garble):
    folder = write_run(tmp_path, 4.6e-16, 3.0e-14)
    path = folder / "switches.txt"
    row = path.read_text()
    fields = row.split()
    if garble == "missing":
        path.unlink()
    else:
        path.write_text({
            "two_rows": row + row,
            "word": " ".join(fields[:3] + ["Warning"] + fields[4:]) + "\n",
            "negative": " ".join(fields[:3] + ["-970"] + fields[4:]) + "\n",
            "short": " ".join(fields[:-1]) + "\n",
        }[garble])
    done = post(folder)
    assert done.returncode != 0 and not printed(done)


@pytest.mark.parametrize("garble", ["missing", "nan", "flat"])
def test_garbled_switch_density_fails(tmp_path, garble):
    folder = write_run(tmp_path, 4.6e-16, 3.0e-14)
    path = folder / "phase2_p.txt"
    if garble == "missing":
        path.unlink()
    elif garble == "nan":
        lines = path.read_text().splitlines(keepends=True)
        lines[200] = f" {SWITCH_FREQUENCY[200]:.8e}  nan \n"
        path.write_text("".join(lines))
    else:
        # A density that stays flat to the sweep's end has no integral
        path.write_text("".join(f" {f:.8e}  1e-8 \n" for f in SWITCH_FREQUENCY))
    done = post(folder)
    assert done.returncode != 0 and not printed(done)


# REFUSED RUNS
def test_post_prints_every_figure_of_a_good_run(tmp_path):
    done = post(write_run(tmp_path, 4.6e-16, 3.0e-14))
    assert done.returncode == 0, done.stderr
    assert printed(done)["model_error_db"] > 0
    assert len(done.stdout.splitlines()) == len(printed(done))


def test_missing_file_fails(tmp_path):
    folder = write_run(tmp_path, 4.6e-16, 3.0e-14)
    (folder / "transfer.txt").unlink()
    done = post(folder)
    assert done.returncode != 0 and not printed(done)
    assert "transfer.txt is missing" in done.stderr


@pytest.mark.parametrize("garble", ["empty", "word", "nan", "short", "blank"])
def test_garbled_density_fails(tmp_path, garble):
    folder = write_run(tmp_path, 4.6e-16, 3.0e-14)
    path = folder / "density.txt"
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[100].split()
    lines[100] = {
        "empty": None,
        "word": " ".join(fields[:2] + ["Warning"] + fields[3:]) + "\n",
        "nan": " ".join(fields[:3] + ["nan"]) + "\n",
        "short": " ".join(fields[:3]) + "\n",
        "blank": "\n",
    }[garble]
    path.write_text("" if garble == "empty" else "".join(lines))
    done = post(folder)
    assert done.returncode != 0 and not printed(done)


def test_density_that_has_not_rolled_off_fails(tmp_path):
    # Across Cs the density stays flat to the sweep's end
    folder = write_run(tmp_path, 4.6e-16, 3.0e-14, sampled=np.ones(FREQUENCY.size, dtype=complex))
    done = post(folder)
    assert done.returncode != 0 and not printed(done)
    assert "has not rolled off" in done.stderr


def test_files_on_two_grids_fail(tmp_path):
    folder = write_run(tmp_path, 4.6e-16, 3.0e-14)
    density = (folder / "density.txt").read_text()
    write_run(tmp_path, 4.6e-16, 3.0e-14, frequency=FREQUENCY * 1.01)
    (folder / "density.txt").write_text(density)
    done = post(folder)
    assert done.returncode != 0 and not printed(done)


def test_open_loop_fails(tmp_path):
    # A summing node that no longer follows the source at 1 MHz has no closed-loop bandwidth to read
    done = post(write_run(tmp_path, 4.6e-16, 3.0e-14, summing=one_pole(corner=1e5)))
    assert done.returncode != 0 and not printed(done)


@pytest.mark.parametrize("temperature, corner", [(None, "tt"), ("warm", "tt"), (CELSIUS, None), (CELSIUS, "nokit_corner")])
def test_missing_or_garbled_corner_fails(tmp_path, temperature, corner):
    done = post(write_run(tmp_path, 4.6e-16, 3.0e-14), temperature, corner)
    assert done.returncode != 0 and not printed(done)


def test_sizing_point_takes_the_model_s_own_corner(tmp_path):
    # At slow the model's GBW falls by 260/286/1.1 and its Cc rises by 1.1, so gm1 falls by 260/286
    folder = write_run(tmp_path, 4.6e-16, 3.0e-14)
    slow = printed(post(folder, -40.0, "slow"))
    tt = figures.figures(folder, KELVIN)
    ratio = slow["sizing_point_white_density_nv"] ** 2 / tt["sizing_point_white_density_nv"] ** 2
    assert ratio == pytest.approx(286 / 260 * 233.15 / KELVIN, rel=1e-5)


# DECK ON THE STAND-IN
def stand_in_density(folder, text=None, frequency=1e3):
    """Input-referred density of the stand-in at one frequency, V2/Hz."""
    run = benchkit.run_ota(text or benchkit.deck("noise"), {}, folder)
    assert run.returncode == 0 and not run.errors()
    data = figures.read_columns(folder / "density.txt", 4)
    return float(np.interp(frequency, data[:, 0], data[:, 1] ** 2))


def test_stand_in_input_density_by_hand(tmp_path):
    # Each side's first-stage resistor R against gm/2 per side of the differential input: 2 x 4kT / (R gm^2)
    healthy = benchkit.OTA_HEALTHY
    stage1_ohms = 10 ** (healthy["gain_db"] / 20) / (healthy["second_gain"] * healthy["gm"])
    expected = 2 * 4 * BOLTZMANN * (benchkit.TEMP + 273.15) / (stage1_ohms * healthy["gm"] ** 2)
    assert stand_in_density(tmp_path) == pytest.approx(expected, rel=0.01)


def test_every_network_resistor_is_noiseless():
    resistors = re.findall(r"^r\w+ .*$", benchkit.deck("noise"), re.M)
    assert len(resistors) == 10
    assert all(line.endswith(" noisy=0") for line in resistors), resistors


def test_a_noisy_reset_path_would_show(tmp_path):
    # Its current noise runs through the feedback path, and the OTA's gain holds the summing node less
    # well at low frequency, 56 nV/rtHz at 10 Hz against the stand-in's 1.8 nV/rtHz
    text = benchkit.deck("noise")
    noisy = re.sub(r"^(rdc_[pn] .*) noisy=0$", r"\1", text, flags=re.M)
    assert noisy.count("noisy=0") == text.count("noisy=0") - 2
    quiet = stand_in_density(tmp_path / "quiet", frequency=10.0)
    assert stand_in_density(tmp_path / "noisy", noisy, frequency=10.0) > 100 * quiet


def test_a_switch_left_off_stops_the_run(tmp_path):
    text = benchkit.deck("noise")
    off = text.replace("xreplica_sum vcm replica_sum vdd 0 vdd 0 switch_tg", "xreplica_sum vcm replica_sum 0 vdd vdd 0 switch_tg")
    assert off != text
    run = benchkit.run_ota(off, {}, tmp_path)
    assert run.returncode != 0
    assert run.figure("sum_ohm") > 100e3
    assert not (tmp_path / "density.txt").exists()


def test_stand_in_switch_networks_read_kt_over_cs(tmp_path):
    run = benchkit.run_ota(benchkit.deck("noise"), {}, tmp_path)
    assert run.returncode == 0 and not run.errors()
    values = figures.switch_figures(tmp_path, KELVIN, "tt")
    assert values["switch_kt_c_error_pct"] < 2
    assert values["switch_resistance_error_pct"] < 3
    assert run.figure("cs_pf") == pytest.approx(figures.network_cs("tt") * 1e12, rel=1e-3)


@pytest.mark.parametrize("ohms", [500.0, 20e3])
def test_switch_network_reads_kt_over_cs_whatever_r(tmp_path, ohms):
    # Phase 1 of the P side through two resistors of R in place of its switch cells
    text = benchkit.deck("noise")
    for line in ("xphase1_input_p switch_input phase1_bottom_p vdd 0 vdd 0 switch_tg",
                 "xphase1_top_p switch_vcm phase1_top_p vdd 0 vdd 0 switch_tg"):
        assert line in text
        name, first, second = line.split()[:3]
        text = text.replace(line, f"r{name[1:]} {first} {second} {ohms:g}")
    run = benchkit.run_ota(text, {}, tmp_path)
    assert run.returncode == 0 and not run.errors()
    values = figures.switch_figures(tmp_path, KELVIN, "tt")
    assert values["switch_phase1_p_noise_ohm"] == pytest.approx(2 * ohms, rel=1e-3)
    assert values["switch_phase1_p_uv"] ** 2 == pytest.approx(values["switch_kt_c_uv"] ** 2, rel=0.01)


# SCHEMATIC RUN AGAINST THE HAND FIGURES
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    run = benchkit.run_schematic_ota(benchkit.deck("noise"), folder)
    assert run.returncode == 0 and not run.errors()
    return figures.figures(folder, KELVIN)


def test_schematic_in_band_against_its_densities(schematic):
    # K ln(8000/500) + S_w 7500 from the printed densities, 0.10 dB above the integral at tt, where the
    # fitted flicker falls a little faster than 1/f
    white = schematic["white_density_nv"] ** 2 * 1e-18
    flicker = schematic["flicker_density_1khz_nv"] ** 2 * 1e-18 * 1e3
    hand = flicker * math.log(16) + white * 7500
    assert 10 * math.log10(hand / (schematic["in_band_rms_uv"] ** 2 * 1e-12)) == pytest.approx(0.1, abs=0.3)


def test_schematic_sampled_variance_against_one_pole(schematic):
    # S_w (pi/2) f_cl reads 1.05 dB below the variance across Cs at tt. A flat density through the
    # transfer to Cs would read 1.8 dB below it, and the second stage and Rz raise the density above 1 MHz by 2.9 dB.
    white = schematic["white_density_nv"] ** 2 * 1e-18
    hand = white * math.pi / 2 * schematic["closed_loop_mhz"] * 1e6
    assert 10 * math.log10(schematic["sampled_rms_uv"] ** 2 * 1e-12 / hand) == pytest.approx(1.05, abs=0.5)


def test_schematic_switch_noise_against_kt_over_cs(schematic):
    # 64.4 uV at tt against 64.36 uV in closed form
    assert schematic["switch_kt_c_error_pct"] < 2
    assert schematic["switch_error_db"] == pytest.approx(0.0, abs=0.1)


def test_schematic_closed_loop_against_the_loop_product(schematic):
    assert schematic["closed_loop_mhz"] == pytest.approx(schematic["loop_product_mhz"], rel=0.1)

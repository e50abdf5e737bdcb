import pytest

import benchkit

# The stand-in bias sources ITAIL, ILOAD and ICMFB from its own supply, and the OTA stand-in feeds
# the bias's IPLOAD sink through its 220 kOhm
BIAS_UA = 10 + 10 + 5
OTA_UA = 5
FIGURES = ["bias_current_ua", "ota_current_ua", "supply_current_ua"]


def quiescent(folder, **params):
    return benchkit.run_ota(benchkit.deck("quiescent"), params, folder)


def test_currents_by_hand(tmp_path):
    run = quiescent(tmp_path)
    assert run.returncode == 0 and not run.errors()
    assert run.figure("bias_current_ua") == pytest.approx(BIAS_UA, rel=1e-4)
    assert run.figure("ota_current_ua") == pytest.approx(OTA_UA, rel=1e-4)
    assert run.figure("supply_current_ua") == pytest.approx(BIAS_UA + OTA_UA, rel=1e-4)


def test_offset_beyond_the_pins_prints_no_current(tmp_path):
    run = quiescent(tmp_path, offset_v=0.3)
    assert run.returncode != 0
    for name in FIGURES:
        assert not run.gives(name), name


def test_missing_cell_fails(tmp_path):
    stand_in = tmp_path / "no_ota.spice"
    text = benchkit.OTA_STAND_IN.read_text()
    stand_in.write_text(text[:text.index(".subckt ota ")])
    run = benchkit.run_ota(benchkit.deck("quiescent"), {}, tmp_path, stand_in)
    assert run.returncode != 0 or run.errors()
    for name in FIGURES:
        assert not run.gives(name), name

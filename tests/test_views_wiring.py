from pathlib import Path

import pytest

from orchardcells.views import wiring

CASES = Path(__file__).parent / "cases"
TINY = CASES / "wiring_tiny.spice"


def netlist(tmp_path, body):
    path = tmp_path / "extracted.spice"
    path.write_text(".subckt cell A_P A_N B\n" + body + ".ends cell\n")
    return path


# TINY EXTRACTION
def test_tiny_by_hand():
    # T_A_P: C0 2 + C1 3; T_A_N: C0 2 + C2 1.5; B_A_P: C1 3, C4 being within its own net; B_A_N: C3 4
    assert wiring.wiring(TINY) == pytest.approx({"T_A_P": 5.0, "T_A_N": 3.5, "B_A_P": 3.0, "B_A_N": 4.0,
                                                 "QUIET": 0.0})


def test_pairs_differ_in_both_orders():
    found = {entry["pair"]: entry for entry in wiring.pairs(wiring.wiring(TINY))}
    assert found["T_A"]["difference"] == pytest.approx(1.5)
    assert found["T_A"]["percent"] == pytest.approx(100 * 1.5 / 4.25)
    assert found["B_A"]["difference"] == pytest.approx(-1.0)
    assert found["B_A"]["percent"] == pytest.approx(-100 / 3.5)


def test_asked_nets_only():
    assert wiring.wiring(TINY, ["B_A_N", "T_A_P"]) == pytest.approx({"B_A_N": 4.0, "T_A_P": 5.0})


def test_table_prints_every_port_and_pair(capsys):
    assert wiring.main([str(TINY)]) == 0
    out = capsys.readouterr().out
    assert "| QUIET | 0.0 |" in out
    assert "| T_A | 5.0 | 3.5 | +1.50 | +35.29 |" in out


@pytest.mark.parametrize("text, farads", [("2f", 2e-15), ("3e-15", 3e-15), ("0.5p", 0.5e-12), ("1.5fF", 1.5e-15),
                                          ("2MEG", 2e6)])
def test_values_with_suffixes(text, farads):
    assert wiring.number(text) == pytest.approx(farads)


# NETS WITHOUT PARASITICS
def test_port_without_parasitic_reads_zero(tmp_path):
    path = netlist(tmp_path, "C0 A_P A_N 1f\n")
    assert wiring.wiring(path)["B"] == 0.0


def test_net_on_a_device_only_reads_zero(tmp_path):
    path = netlist(tmp_path, "X0 A_P INNER cap_cmim w=1u l=1u\nC0 A_P A_N 1f\n")
    assert wiring.wiring(path, ["INNER"]) == {"INNER": 0.0}


def test_net_nowhere_in_the_netlist_fails(tmp_path):
    path = netlist(tmp_path, "C0 A_P A_N 1f\n")
    with pytest.raises(wiring.WiringError, match="no net C_P"):
        wiring.wiring(path, ["A_P", "C_P"])


# MISSING AND GARBLED INPUT
def test_missing_file_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_garbled_case_fails(capsys):
    assert wiring.main([str(CASES / "wiring_garbled.spice")]) == 1
    assert ":8: '3e-15x' is no capacitance" in capsys.readouterr().err


@pytest.mark.parametrize("body", [
    "C0 A_P A_N\n",
    "C0 A_P A_N 1f 2f\n",
    "C0 A_P A_N abc\n",
    "C0 A_P A_N nan\n",
    "C0 A_P A_N -1f\n",
    "Q0 A_P A_N B npn\n",
    "X0 A_P\n",
    "C0 A_P A_N 1f\n+ 2f\n",
])
def test_garbled_lines_fail(tmp_path, body):
    with pytest.raises(wiring.WiringError):
        wiring.wiring(netlist(tmp_path, body))


def test_continuation_before_any_line_fails(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text("+ A_P A_N\n.subckt cell A_P A_N\n.ends\n")
    with pytest.raises(wiring.WiringError, match="continuation"):
        wiring.wiring(path)


@pytest.mark.parametrize("text", ["C0 A_P A_N 1f\n", ".subckt a X\n.ends\n.subckt b Y\n.ends\n", ""])
def test_netlist_without_one_subcircuit_fails(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    with pytest.raises(wiring.WiringError):
        wiring.wiring(path)

import math

import pytest

from orchardcells.views import spread

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def sample(corner, index, value, row="psrr"):
    return f"{row},{corner} sample {index},{value},dB,layout"


@pytest.mark.parametrize("order", [(90.0, 100.0), (100.0, 90.0)])
def test_least_is_worst_in_both_orders(tmp_path, order):
    path = values(tmp_path, [sample("tt", 1, order[0]), sample("tt", 2, order[1])])
    [entry] = spread.spread(spread.read_samples(path, "psrr"), 2, "least")
    assert entry["worst"] == 90.0
    assert entry["worst_sample"] == order.index(90.0) + 1


@pytest.mark.parametrize("order", [(90.0, 100.0), (100.0, 90.0)])
def test_greatest_is_worst_in_both_orders(tmp_path, order):
    path = values(tmp_path, [sample("tt", 1, order[0]), sample("tt", 2, order[1])])
    [entry] = spread.spread(spread.read_samples(path, "psrr"), 2, "greatest")
    assert entry["worst"] == 100.0


def test_mean_and_sigma_by_hand(tmp_path):
    # 1, 2, 3, 4: mean 2.5, sample variance 5/3
    path = values(tmp_path, [sample("slow", index, index) for index in (3, 1, 4, 2)])
    [entry] = spread.spread(spread.read_samples(path, "psrr"), 4, "least")
    assert entry["mean"] == pytest.approx(2.5)
    assert entry["sigma"] == pytest.approx(math.sqrt(5 / 3))


def test_corners_apart_and_other_rows_ignored(tmp_path):
    lines = [sample("tt", 1, 80), sample("fast", 1, 70), "supply_current,tt,130,uA,layout", sample("tt", 1, 1, "cmrr")]
    table = spread.spread(spread.read_samples(values(tmp_path, lines), "psrr"), 1, "least")
    assert {entry["corner"]: entry["worst"] for entry in table} == {"tt": 80, "fast": 70}


def test_missing_sample_fails(tmp_path):
    path = values(tmp_path, [sample("tt", 1, 80), sample("tt", 3, 81)])
    with pytest.raises(spread.SpreadError, match="2 of samples 1 to 3"):
        spread.spread(spread.read_samples(path, "psrr"), 3, "least")


def test_duplicate_sample_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match="twice"):
        spread.read_samples(values(tmp_path, [sample("tt", 1, 80), sample("tt", 1, 81)]), "psrr")


@pytest.mark.parametrize("line, message", [
    ("psrr,tt sample 1,abc,dB,layout", "no number"),
    ("psrr,tt sample 1,nan,dB,layout", "nan"),
    ("psrr,tt,80,dB,layout", "no mismatch sample"),
    ("psrr,tt sample 1,80", "3 fields"),
])
def test_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(spread.SpreadError, match=message):
        spread.read_samples(values(tmp_path, [line]), "psrr")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("figure,where,value\n" + sample("tt", 1, 80) + "\n")
    with pytest.raises(spread.SpreadError, match="header"):
        spread.read_samples(path, "psrr")


def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(spread.SpreadError, match="header"):
        spread.read_samples(empty, "psrr")
    with pytest.raises(spread.SpreadError, match="No such file"):
        spread.read_samples(tmp_path / "absent.csv", "psrr")
    with pytest.raises(spread.SpreadError, match="no sample of row psrr"):
        spread.read_samples(values(tmp_path, ["supply_current,tt,130,uA,layout"]), "psrr")


def test_main_fails_without_printing_a_table(tmp_path, capsys):
    assert spread.main([str(tmp_path / "absent.csv"), "psrr", "--samples", "1", "--worst", "least"]) == 1
    assert "|" not in capsys.readouterr().out
    path = values(tmp_path, [sample("tt", 1, 80)])
    assert spread.main([str(path), "psrr", "--samples", "1", "--worst", "least"]) == 0
    assert "| tt | 1 | 80.0 | 1 |" in capsys.readouterr().out

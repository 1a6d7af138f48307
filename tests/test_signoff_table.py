"""The signoff table generator on a hand-written values.csv"""

from pathlib import Path

import pytest

from analyses.signoff_table import TableError, main, read_values, report

CASE = Path(__file__).resolve().parent / "cases/signoff_values.csv"
CORNERS = ["tt", "slow_hot"]


def written(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_figures_land_in_their_corner_rows():
    values, area = read_values(CASE)
    text = report(values, area, CORNERS, CASE)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()[:1] in (["tt"], ["slow_hot"])}
    assert lines["tt"][1:] == ["5.090", "17.500", "2.330", "-16.700", "3.120", "-17.400", "1.530", "1.320", "3.400"]
    assert lines["slow_hot"][5] == "3.810"
    assert "Core area 7811.6 um2." in text


def test_mismatch_rows_give_least_and_greatest_in_either_order():
    values, area = read_values(CASE)
    rows = [line.split() for line in report(values, area, CORNERS, CASE).splitlines()]
    assert ["supply_current_mismatch", "tt", "2", "5.050", "5.180"] in rows
    assert ["supply_current_mismatch_hot", "fast_hot", "2", "5.710", "5.860"] in rows
    assert ["isolation_mismatch", "tt", "2", "-17.390", "-17.310"] in rows


def test_missing_corner_fails():
    values, area = read_values(CASE)
    with pytest.raises(TableError, match="no supply_current at fast_cold"):
        report(values, area, CORNERS + ["fast_cold"], CASE)


def test_missing_samples_fail(tmp_path):
    text = "".join(line for line in CASE.read_text().splitlines(True) if "isolation_mismatch" not in line)
    values, area = read_values(written(tmp_path, text))
    with pytest.raises(TableError, match="no samples of isolation_mismatch"):
        report(values, area, CORNERS, CASE)


def test_missing_area_fails(tmp_path):
    text = "".join(line for line in CASE.read_text().splitlines(True) if not line.startswith("core_area"))
    with pytest.raises(TableError, match="no core_area"):
        read_values(written(tmp_path, text))


@pytest.mark.parametrize("garble, message", [
    (("3.81,u", "3.8x1,u"), "not a number"),
    (("3.81,u", "nan,u"), "is nan"),
    (("slow_hot vdd=1.2", "slow hot"), "unreadable place"),
    (("row,where,value", "row,place,value"), "not the columns"),
])
def test_garbled_values_fail(tmp_path, garble, message):
    with pytest.raises(TableError, match=message):
        read_values(written(tmp_path, CASE.read_text().replace(*garble, 1)))


def test_value_given_twice_fails(tmp_path):
    text = CASE.read_text() + "gain,tt,17.6,dB,extracted\n"
    with pytest.raises(TableError, match="given twice"):
        read_values(written(tmp_path, text))


def test_missing_file_exits_2(tmp_path):
    assert main(["--values", str(tmp_path / "none.csv"), "--report", str(tmp_path / "out.txt")]) == 2

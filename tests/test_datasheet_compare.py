"""The datasheet comparison on hand-written figures of both sides"""

from pathlib import Path

import pytest

from analyses.datasheet_compare import CompareError, compare, expected_rows, main, read_figures

CASES = Path(__file__).resolve().parent / "cases"
DATASHEET = CASES / "datasheet_figures.csv"
SIGNOFF = CASES / "datasheet_signoff_values.csv"
CONFIG = "tests/cases/datasheet_config.toml"


def written(tmp_path, text, name="figures.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def replaced(tmp_path, old, new, source=DATASHEET):
    text = source.read_text()
    assert old in text
    return written(tmp_path, text.replace(old, new, 1), source.name)


def verdicts(datasheet=DATASHEET, signoff=SIGNOFF, cheap=False):
    lines, misses = compare(read_figures(datasheet), read_figures(signoff), expected_rows(CONFIG, "tt", cheap))
    return {(line[0], line[1]): line[7] for line in lines}, misses


def test_hand_figures_are_held():
    found, misses = verdicts()
    assert misses == 0
    assert set(found) == {("gain", "tt"), ("bandwidth", "tt"), ("supply_current", "tt vdd=1.2"),
                          ("core_area", "the bounding box of lna"), ("stability", "tt"), ("iip3", "tt"),
                          ("supply_current_mismatch", "tt, worst of 2 samples"),
                          ("gain_mismatch", "tt, worst of 2 samples")}


def test_rows_of_other_corners_and_views_are_left_out():
    rows = [row["name"] for row in expected_rows(CONFIG, "tt")]
    assert "supply_current_mismatch_hot" not in rows
    found, _ = verdicts()
    assert ("gain", "tt") in found


def test_cheap_rows_leave_out_samples_and_two_tones():
    rows = [row["name"] for row in expected_rows(CONFIG, "tt", cheap=True)]
    assert rows == ["gain", "bandwidth", "supply_current", "core_area", "stability"]


@pytest.mark.parametrize("new, verdict", [
    ("gain,tt,17.199,", "within"),
    ("gain,tt,16.801,", "within"),
    ("gain,tt,17.201,", "MISS"),
    ("gain,tt,16.799,", "MISS"),
])
def test_decibels_held_to_two_tenths(tmp_path, new, verdict):
    found, misses = verdicts(replaced(tmp_path, "gain,tt,17.1,", new))
    assert found[("gain", "tt")] == verdict
    assert misses == (verdict == "MISS")


@pytest.mark.parametrize("new, verdict", [
    ("bandwidth,tt,2.549,", "within"),
    ("bandwidth,tt,2.451,", "within"),
    ("bandwidth,tt,2.551,", "MISS"),
    ("bandwidth,tt,2.449,", "MISS"),
])
def test_other_units_held_to_two_percent(tmp_path, new, verdict):
    found, _ = verdicts(replaced(tmp_path, "bandwidth,tt,2.52,", new))
    assert found[("bandwidth", "tt")] == verdict


def test_unitless_row_held_to_two_percent(tmp_path):
    found, _ = verdicts(replaced(tmp_path, "stability,tt,1.56,", "stability,tt,1.52,"))
    assert found[("stability", "tt")] == "within"
    found, _ = verdicts(replaced(tmp_path, "stability,tt,1.56,", "stability,tt,1.51,"))
    assert found[("stability", "tt")] == "MISS"


def swapped(path, row, tmp_path):
    """PATH with the values of ROW's two samples exchanged."""
    lines = path.read_text().splitlines(True)
    index = [i for i, line in enumerate(lines) if line.startswith(f"{row},")]
    assert len(index) == 2
    first, second = (lines[i].split(",") for i in index)
    first[2], second[2] = second[2], first[2]
    lines[index[0]], lines[index[1]] = ",".join(first), ",".join(second)
    return written(tmp_path, "".join(lines), path.name)


def test_worst_sample_of_a_max_row_in_either_order(tmp_path):
    # The least samples differ by 0.9 mA, the greatest agree.
    found, _ = verdicts()
    assert found[("supply_current_mismatch", "tt, worst of 2 samples")] == "within"
    found, _ = verdicts(swapped(DATASHEET, "supply_current_mismatch", tmp_path))
    assert found[("supply_current_mismatch", "tt, worst of 2 samples")] == "within"
    (tmp_path / "signoff").mkdir()
    found, _ = verdicts(signoff=swapped(SIGNOFF, "supply_current_mismatch", tmp_path / "signoff"))
    assert found[("supply_current_mismatch", "tt, worst of 2 samples")] == "within"


def test_worst_sample_of_a_min_row_in_either_order(tmp_path):
    # The greatest samples differ by 0.5 dB, the least agree within 0.1 dB.
    found, _ = verdicts()
    assert found[("gain_mismatch", "tt, worst of 2 samples")] == "within"
    found, _ = verdicts(swapped(DATASHEET, "gain_mismatch", tmp_path))
    assert found[("gain_mismatch", "tt, worst of 2 samples")] == "within"
    (tmp_path / "signoff").mkdir()
    found, _ = verdicts(signoff=swapped(SIGNOFF, "gain_mismatch", tmp_path / "signoff"))
    assert found[("gain_mismatch", "tt, worst of 2 samples")] == "within"


def test_worst_sample_past_the_tolerance_misses(tmp_path):
    found, misses = verdicts(replaced(tmp_path, "tt vdd=1.2 sample 2,5.2,", "tt vdd=1.2 sample 2,5.31,"))
    assert found[("supply_current_mismatch", "tt, worst of 2 samples")] == "MISS"
    assert misses == 1


@pytest.mark.parametrize("line, side", [("gain,tt,17.1,dB,layout", "datasheet"), ("gain,tt,17.0,dB,layout", "signoff")])
def test_row_missing_from_either_side_fails(tmp_path, line, side):
    source = DATASHEET if side == "datasheet" else SIGNOFF
    path = written(tmp_path, "".join(text for text in source.read_text().splitlines(True) if not text.startswith(line)),
                   source.name)
    arguments = {"datasheet": path} if side == "datasheet" else {"signoff": path}
    with pytest.raises(CompareError, match=f"gain: no {side} figure at tt on the layout netlist"):
        verdicts(**arguments)


def test_row_of_the_other_view_only_fails(tmp_path):
    path = replaced(tmp_path, "gain,tt,17.1,dB,layout", "gain,tt,17.1,dB,extracted")
    with pytest.raises(CompareError, match="gain: no datasheet figure at tt on the layout netlist"):
        verdicts(path)


def test_sample_missing_from_one_side_fails(tmp_path):
    path = written(tmp_path, "".join(line for line in DATASHEET.read_text().splitlines(True)
                                     if not line.startswith("gain_mismatch,tt sample 2")), DATASHEET.name)
    with pytest.raises(CompareError, match="gain_mismatch: 1 datasheet samples at tt, the row has 2"):
        verdicts(path)


def test_samples_on_one_side_only_fail(tmp_path):
    text = DATASHEET.read_text().replace("gain_mismatch,tt sample 1", "gain_mismatch,tt").replace(
        "gain_mismatch,tt sample 2,17.0,dB,layout,CACE tb_ac.sch\n", "")
    with pytest.raises(CompareError, match="samples on one side only"):
        verdicts(written(tmp_path, text, DATASHEET.name))


@pytest.mark.parametrize("old, new, message", [
    ("gain,tt,17.1,", "gain,tt,17.x1,", "'17.x1', not a number"),
    ("gain,tt,17.1,", "gain,tt,,", "'', not a number"),
    ("gain,tt,17.1,", "gain,tt,nan,", "is nan"),
    ("gain,tt,17.1,", "gain,tt,inf,", "is inf"),
    ("tt vdd=1.2,5.05", "tt vdd 1.2,5.05", "unreadable place 'tt vdd 1.2'"),
    ("row,where,value", "row,place,value", "not the columns"),
    ("supply_current,tt vdd=1.2,5.05,mA", "supply_current,tt vdd=1.2,5.05,A", "units differ: A, mA"),
    ("gain,tt,17.1,dB,layout,CACE tb_ac.sch", "gain,tt,17.1,dB,layout", "missing or extra column"),
])
def test_garbled_datasheet_fails(tmp_path, old, new, message):
    with pytest.raises(CompareError, match=message):
        verdicts(replaced(tmp_path, old, new))


def test_garbled_signoff_value_fails(tmp_path):
    with pytest.raises(CompareError, match="'5.0mA', not a number"):
        verdicts(signoff=replaced(tmp_path, "tt vdd=1.2,5.0,", "tt vdd=1.2,5.0mA,", SIGNOFF))


def test_figure_given_twice_fails(tmp_path):
    with pytest.raises(CompareError, match="given twice"):
        verdicts(written(tmp_path, DATASHEET.read_text() + "gain,tt,17.2,dB,layout,CACE tb_ac.sch\n"))


def test_empty_and_missing_files_fail(tmp_path):
    with pytest.raises(CompareError, match="holds no figure"):
        read_figures(written(tmp_path, "row,where,value,unit,netlist\n"))
    with pytest.raises(CompareError, match="not readable"):
        read_figures(tmp_path / "none.csv")


def test_command_exit_codes(tmp_path, capsys):
    arguments = ["--signoff", str(SIGNOFF), "--config", CONFIG]
    assert main(["--datasheet", str(DATASHEET)] + arguments) == 0
    assert "8 of 8 figures at tt within tolerance, held to signoff" in capsys.readouterr().out
    assert main(["--datasheet", str(replaced(tmp_path, "gain,tt,17.1,", "gain,tt,17.3,"))] + arguments) == 1
    assert "NOT held to signoff" in capsys.readouterr().out
    assert main(["--datasheet", str(tmp_path / "none.csv")] + arguments) == 2
    assert main(["--datasheet", str(DATASHEET), "--cheap"] + arguments) == 0
    assert "5 of 5 figures" in capsys.readouterr().out

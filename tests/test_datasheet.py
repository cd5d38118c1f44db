import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

PAGE = f"# Necstep\n\nbefore\n\n{datasheet.BEGIN}\nold tables\n{datasheet.END}\n\nafter\n"
RUN = "test run"


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "datasheet.md").write_text(PAGE)
    return tmp_path


@pytest.fixture
def no_plots(monkeypatch):
    monkeypatch.setattr(datasheet, "load_pyplot", lambda: None)


def run(folder, *arguments):
    return datasheet.main(["datasheet.py", *[str(argument) for argument in arguments]], folder=folder)


def line_of(text, characteristic):
    lines = [line for line in text.splitlines() if line.startswith(f"| {characteristic} |")]
    assert len(lines) == 1, characteristic
    return lines[0]


def test_known_answer(folder, no_plots):
    assert run(folder, CASES / "datasheet_known.csv", RUN) == 1
    text = (folder / "datasheet.md").read_text()
    assert text.startswith("# Necstep\n\nbefore\n\n" + datasheet.BEGIN)
    assert text.endswith(datasheet.END + "\n\nafter\n")
    assert "old tables" not in text
    assert "from the values of the test run" in text

    assert line_of(text, "LSB by end-point fit") == (
        "| LSB by end-point fit | mV | 6.375 to 8.625 | 7.446 | not run | not run | not run | not run | schematic |")
    assert line_of(text, "Least chord gain over a ±25 ps input") == (
        "| Least chord gain over a ±25 ps input | s/s | at least 6.4 | 8.341 | not run | 2.73 | not run | not run "
        "| schematic |")
    assert line_of(text, "Greatest chord gain over a ±25 ps input") == (
        "| Greatest chord gain over a ±25 ps input | s/s | at most 9.6 | 8.374 (schematic) | not run "
        "| 2.974 (extracted) | not run | not run | per value |")
    assert line_of(text, "Staircase codes not exact, 16 levels at code centres, 100 MS/s") == (
        "| Staircase codes not exact, 16 levels at code centres, 100 MS/s | codes | at most 0 | 0 "
        "| not specified | not specified | not specified | not specified | schematic |")
    assert line_of(text, "Static INL after the tester procedure, end-point fit").endswith(
        "| 0.08 | not run | not run | not run | not run | model on schematic block runs |")
    assert line_of(text, "Worst slack, slow library, 5 % derate") == (
        "| Worst slack, slow library, 5 % derate | -0.7159 | ns | at least 0 | tt | configured |")


def test_missing_figure_is_not_zero(folder, no_plots):
    run(folder, CASES / "datasheet_known.csv", RUN)
    text = (folder / "datasheet.md").read_text()
    assert line_of(text, "Codes never produced on the staircase") == (
        "| Codes never produced on the staircase | codes | at most 0 | not run | not run | not run | not run "
        "| not run | not run |")
    assert line_of(text, "Supply power at 100 MS/s, logic at transistor level") == (
        "| Supply power at 100 MS/s, logic at transistor level | not run | mW | at most 0.7 | tt | not run |")
    assert "| |" not in text
    assert "No trim run was given" in text
    assert "matplotlib is not installed" in text


def test_trim_samples_either_order(folder, no_plots):
    assert run(folder, CASES / "datasheet_known.csv", RUN, CASES / "datasheet_trim.csv", "trim test run") == 1
    text = (folder / "datasheet.md").read_text()
    assert "From the trim test run." in text
    assert line_of(text, "Input offset after the tester procedure") == (
        "| Input offset after the tester procedure | mV | -3 to 3 | -1.25 to 0.75 (2 of 8 samples) | not run "
        "| not run | not run | -2.75 to 0.25 (2 of 8 samples) | schematic |")
    assert line_of(text, "Offset code found against the optimum at the corner").split(" | ")[3] == (
        "0 to 1 (2 of 8 samples)")
    assert line_of(text, "Input offset at offset code 16").split(" | ")[3] == "-24.6 (1 of 8 samples)"


def test_missing_file_fails(folder, no_plots, capsys):
    assert run(folder, CASES / "datasheet_absent.csv", RUN) == 1
    assert "cannot read" in capsys.readouterr().err
    assert (folder / "datasheet.md").read_text() == PAGE


def test_garbled_line_fails(folder, no_plots, capsys):
    assert run(folder, CASES / "datasheet_garbled.csv", RUN) == 1
    assert "line 3" in capsys.readouterr().err
    assert (folder / "datasheet.md").read_text() == PAGE


def test_missing_column_fails(folder, no_plots, capsys):
    assert run(folder, CASES / "datasheet_no_netlist.csv", RUN) == 1
    assert "no column netlist" in capsys.readouterr().err
    assert (folder / "datasheet.md").read_text() == PAGE


@pytest.mark.parametrize("line", ["lsb,tt,,mV,schematic", "lsb,tt,nan,mV,schematic", "lsb,tt,7.4,mV,drawn",
                                  "lsb,hot,7.4,mV,schematic", "lsb,ff_hot,7.5,mV,schematic",
                                  "lsb,tt,7.4,V,schematic", "lsb,tt sample,7.4,mV,schematic", ""])
def test_bad_line_fails(folder, no_plots, tmp_path, line):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlsb,ff_hot,7.4,mV,schematic\n"
                      f"{line}\nlsb,ss_hot,7.3,mV,schematic\n")
    assert run(folder, values, RUN) == 1
    assert (folder / "datasheet.md").read_text() == PAGE


def test_missing_marker_fails(folder, no_plots):
    (folder / "datasheet.md").write_text("# Necstep\n")
    assert run(folder, CASES / "datasheet_known.csv", RUN) == 1


def test_usage(folder):
    assert run(folder, CASES / "datasheet_known.csv") == 2
    assert run(folder, CASES / "datasheet_known.csv", RUN, CASES / "datasheet_trim.csv") == 2


def test_stale_plots_removed(folder, no_plots):
    (folder / "trim_offsets.png").write_bytes(b"old")
    run(folder, CASES / "datasheet_known.csv", RUN)
    assert not (folder / "trim_offsets.png").exists()


def test_plots(folder):
    assert run(folder, CASES / "datasheet_known.csv", RUN) == 0
    for name in ("lsb_corners.png", "ta_gain_corners.png", "transfer_tt.png"):
        assert 0 < (folder / name).stat().st_size < 80_000
        assert f"]({name})" in (folder / "datasheet.md").read_text()
    assert not (folder / "trim_offsets.png").exists()
    assert run(folder, CASES / "datasheet_known.csv", RUN, CASES / "datasheet_trim.csv", "trim test run") == 0
    assert 0 < (folder / "trim_offsets.png").stat().st_size < 80_000

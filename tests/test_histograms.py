"""Tests of the CDS histograms"""

import math
import shutil
from pathlib import Path

import pytest

from model import histograms

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "histograms_values" / "values.csv"


@pytest.fixture
def model_run(tmp_path):
    """An out folder of the model bench, laid out as signoff sim leaves it."""
    case = CASES / "histograms_model"
    run = tmp_path / "model"
    (run / "spec").mkdir(parents=True)
    shutil.copy(case / "values.csv", run / "spec" / "values.csv")
    for corner in histograms.CORNERS:
        shutil.copytree(case / corner, run / "spec" / "model" / corner)
    return str(run)


def test_known_answer():
    print("checking mean and sigma for 800 uV on fd at Av 0.75 and 800 uV of comparator noise")
    pixel = {"reset": 800e-6 * 0.75}
    comparator = {"noise": 800e-6, "offset": 2e-3, "delay": 37e-9}
    result = histograms.convert_corner(pixel, comparator, count=1_000_000, seed=5)
    assert result["mean"] == pytest.approx(100, abs=0.01)
    expected = math.sqrt(2 * 0.6 ** 2 + 2 * 0.8 ** 2 + 1 / 6)
    assert result["expected"] == pytest.approx(expected, rel=1e-9)
    assert result["sigma"] == pytest.approx(expected, rel=0.01)


def test_offset_and_delay_cancel():
    print("checking that offset and delay leave the codes' statistics alone")
    pixel = {"reset": 0.6e-3}
    quiet = histograms.convert_corner(pixel, {"noise": 0.5e-3, "offset": 0.0, "delay": 0.0}, count=200_000)
    loud = histograms.convert_corner(pixel, {"noise": 0.5e-3, "offset": 2.47e-3, "delay": 40.7e-9}, count=200_000)
    assert loud["mean"] == pytest.approx(quiet["mean"], abs=0.02)
    assert loud["sigma"] == pytest.approx(quiet["sigma"], rel=0.02)


def test_figures_of_the_test_case(model_run):
    print("checking the figures read from the test values and model run")
    rows = histograms.read_values(str(VALUES))
    comparator, sources = histograms.comparator_figures(rows, str(VALUES), "ff")
    assert comparator["noise"] == pytest.approx(238.042e-6)
    assert comparator["offset"] == pytest.approx(-2.47e-3)
    assert comparator["delay"] == pytest.approx(36.8838e-9)
    assert sources["noise"] == ("ff temp=105", "schematic")
    pixel = histograms.pixel_figures(model_run, "ss")
    assert pixel["reset"] == pytest.approx(557.24e-6 * 0.86376, rel=1e-4)
    assert pixel["netlist"] == "schematic"


def test_page_from_the_test_case(model_run):
    print("checking the page written from the test values")
    corners = histograms.collect(model_run, str(VALUES))
    assert list(corners) == ["tt", "ss", "ff"]
    for name, corner in corners.items():
        assert corner["count"] >= 1_000_000
        assert corner["mean"] == pytest.approx(100, abs=0.02)
        assert corner["sigma"] == pytest.approx(corner["expected"], rel=0.03)
    page = histograms.table(corners, "run", "values.csv", "plot.png")
    assert "make histograms" in page
    assert "fed by schematic runs" in page
    assert "ss temp=105, schematic" in page


def test_missing_row_fails(model_run):
    print("checking values without the delay at ss")
    with pytest.raises(histograms.HistogramError, match="delay"):
        histograms.collect(model_run, str(CASES / "histograms_missing" / "values.csv"))


def test_garbled_value_fails(model_run):
    print("checking a noise value with two decimal points")
    with pytest.raises(histograms.HistogramError, match="noise"):
        histograms.collect(model_run, str(CASES / "histograms_garbled" / "values.csv"))


def test_missing_values_file_fails(model_run, tmp_path):
    print("checking a sign-off run that left no values.csv")
    code = histograms.main(["--model-run", model_run, "--values", str(tmp_path / "values.csv"),
                            "--table", str(tmp_path / "page.md"), "--plot", str(tmp_path / "plot.png")])
    assert code == 1
    assert not (tmp_path / "page.md").exists()


def test_wrong_unit_fails(model_run, tmp_path):
    print("checking a noise row in mV")
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("186.398,uV", "0.186398,mV"))
    with pytest.raises(histograms.HistogramError, match="mV"):
        histograms.collect(model_run, str(path))


def test_duplicate_row_fails(tmp_path):
    print("checking a noise row given twice and an offset row given three times")
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text() + "noise,tt temp=105,190.0,uV,schematic\n")
    rows = histograms.read_values(str(path))
    with pytest.raises(histograms.HistogramError, match="2 times"):
        histograms.figure(rows, str(path), "noise", "tt temp=105", "uV")
    path.write_text(VALUES.read_text() + 'offset,"tt, 3sigma of 30 samples",1.5,mV,schematic\n')
    rows = histograms.read_values(str(path))
    with pytest.raises(histograms.HistogramError, match="3 times"):
        histograms.figure(rows, str(path), "offset", "tt", "mV")


def test_offset_takes_the_larger_bound(tmp_path):
    print("checking that the offset is the 3 sigma bound of larger size, in both orders")
    rows = histograms.read_values(str(VALUES))
    assert histograms.figure(rows, "values", "offset", "tt", "mV")[0] == pytest.approx(-1.27)
    assert histograms.figure(rows, "values", "offset", "ss", "mV")[0] == pytest.approx(1.39)


def test_offset_with_one_bound_fails(tmp_path):
    print("checking an offset row with only one of its two bounds")
    path = tmp_path / "values.csv"
    lines = [line for line in VALUES.read_text().splitlines() if "-1.27" not in line]
    path.write_text("\n".join(lines) + "\n")
    rows = histograms.read_values(str(path))
    with pytest.raises(histograms.HistogramError, match="1 times"):
        histograms.figure(rows, "values", "offset", "tt", "mV")


def test_model_run_without_a_figure_fails(model_run):
    print("checking a model run whose bench failed at ff")
    log = Path(model_run) / "spec" / "model" / "ff" / "command.log"
    log.write_text("running model_reset\nbench failed: model_reset: ngspice exited with 1\n")
    with pytest.raises(histograms.HistogramError, match="model_uv"):
        histograms.collect(model_run, str(VALUES))

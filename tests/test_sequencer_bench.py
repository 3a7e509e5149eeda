"""Sequencer bench runner"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench  # noqa: E402
from sequencer_bench import BenchError, parse_figure  # noqa: E402

CASES = ROOT / "tests" / "cases"
SMOKE_DECK = ROOT / "benches" / "cosim_smoke.sp"
EDGES = ("t_pd_fall", "t_settle_rise", "t_settle_fall", "t_az_fall")
SETTLE_FIGURES = ("settle_rise_ns", "settle_fall_ns", "settle_fall_before_az_open_ns")

GOOD = """sequencer bench starting
row 1: 160 cycles, then 20 in power-down
rows = 7
failures = 0
tb/sequencer_tb.sv:206: $finish called at 8301000 (1ps)
"""

FAILING = """sequencer bench starting
FAIL row 2: ready rise at cycle 131.0, expected 130.0
FAIL row 2: settle fall at cycle 61.0, expected 60.0
failures = 2
"""

RESET = """sequencer reset test starting
FAIL: latch_en is x at the start of reset
samples = 660
unknown_outputs = 1
"""


def test_good_output():
    assert parse_figure(GOOD, "failures") == 0


def test_failure_count():
    assert parse_figure(FAILING, "failures") == 2
    assert parse_figure(RESET, "unknown_outputs") == 1


def test_other_figure_is_not_taken():
    with pytest.raises(BenchError):
        parse_figure(RESET, "failures")


@pytest.mark.parametrize("text", [
    "",
    "sequencer bench starting\n",
    "failures =\n",
    "failures = none\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
    "total_failures = 0\n",
])
def test_garbled_or_missing_output(text):
    with pytest.raises(BenchError):
        parse_figure(text, "failures")


def fake_runs(outputs):
    """Stand in for the tools, answering each vvp run with the next output."""
    answers = iter(outputs)

    def run(command):
        if command[0] == "vvp":
            answer = next(answers)
            if isinstance(answer, Exception):
                raise answer
            return answer
        return ""
    return run


def test_main_prints_both_figures(monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([FAILING, RESET]))
    assert sequencer_bench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 2", "unknown_outputs = 1"]
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([FAILING, RESET]))
    assert sequencer_bench.main(["--check"]) == 1


def test_main_fails_without_a_figure(monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([GOOD, "sequencer reset test starting\n"]))
    assert sequencer_bench.main([]) == 1
    output = capsys.readouterr().out
    assert "unknown_outputs =" not in output
    assert "failures =" not in output


def test_main_fails_when_a_run_fails(monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([BenchError("vvp exited with 1")]))
    assert sequencer_bench.main([]) == 1
    assert "= 0" not in capsys.readouterr().out


def settle_measures():
    """Return the smoke deck's own .meas lines behind the settle figures."""
    lines = {}
    for line in SMOKE_DECK.read_text().splitlines():
        words = line.split()
        if words[:2] == [".meas", "tran"] and len(words) > 2 and words[2] in EDGES + SETTLE_FIGURES:
            lines[words[2]] = line
    assert sorted(lines) == sorted(EDGES + SETTLE_FIGURES)
    return [lines[name] for name in EDGES + SETTLE_FIGURES]


def measure_settle(case, directory):
    """Run the settle measures on a case's ideal sources and return what ngspice printed."""
    deck = directory / "settle.sp"
    sources = (CASES / case / "sources.sp").read_text()
    deck.write_text("\n".join(["settle edges", ".param vdd=1.8", sources, *settle_measures(),
                               ".tran 1n 1.5u", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in SETTLE_FIGURES:
            printed[name.strip()] = value.strip()
    assert sorted(printed) == sorted(SETTLE_FIGURES)
    return printed


def test_settle_edges(tmp_path):
    print("checking settle 0.5 ns after pd and 460 ns ahead of az opening")
    printed = measure_settle("settle_edges", tmp_path)
    assert float(printed["settle_rise_ns"]) == pytest.approx(0.5, abs=0.01)
    assert float(printed["settle_fall_ns"]) == pytest.approx(700, abs=0.01)
    assert float(printed["settle_fall_before_az_open_ns"]) == pytest.approx(460, abs=0.01)


def test_settle_late(tmp_path):
    print("checking settle ahead of pd and 10 ns after az opens")
    printed = measure_settle("settle_late", tmp_path)
    assert float(printed["settle_rise_ns"]) == pytest.approx(-0.3, abs=0.01)
    assert float(printed["settle_fall_ns"]) == pytest.approx(1170, abs=0.01)
    assert float(printed["settle_fall_before_az_open_ns"]) == pytest.approx(-10, abs=0.01)


def test_settle_stuck(tmp_path):
    print("checking that a settle that never falls prints no fall figure")
    printed = measure_settle("settle_stuck", tmp_path)
    assert float(printed["settle_rise_ns"]) == pytest.approx(0.5, abs=0.01)
    assert printed["settle_fall_ns"] == "failed"
    assert printed["settle_fall_before_az_open_ns"] == "failed"

"""Sequencer bench runner"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import sequencer_bench  # noqa: E402
from sequencer_bench import BenchError, parse_figure  # noqa: E402

GOOD = """sequencer bench starting
row 1: 160 cycles, then 20 in power-down
rows = 6
failures = 0
tb/sequencer_tb.sv:189: $finish called at 7861000 (1ps)
"""

FAILING = """sequencer bench starting
FAIL row 2: ready rise at cycle 131.0, expected 130.0
FAIL row 2: azh fall at cycle 129.0, expected 128.0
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

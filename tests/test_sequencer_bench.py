"""Sequencer bench runner"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench  # noqa: E402
from sequencer_bench import BenchError, failed, parse_figure, parse_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tb" / "sequencer_tb.sv"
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


PAIR_GOOD = """sequencer bench starting: SETTLE_CYCLES 90 BIAS_CYCLES 80 DISCHARGE_CYCLES 14
row 1: 192 cycles, then 20 in power-down
rows = 20
preparations = 21
off_cycles = 80
discharge_cycles = 14
on_cycles = 68
failures = 0
"""

PAIR_FAILING = """sequencer bench starting: SETTLE_CYCLES 90 BIAS_CYCLES 80 DISCHARGE_CYCLES 14
FAIL row 8: second preparation: 80 off, 13 discharge, 69 on, the first had 80, 14, 68
rows = 20
preparations = 21
off_cycles = 80
discharge_cycles = 14
on_cycles = 68
failures = 1
"""

PAIR_RESET = """sequencer reset test starting
samples = 1598
unknown_outputs = 0
"""

PAIR_COUNTS = "DISCHARGE_CYCLES=14 AZ_OPEN=148 AZH_OPEN=160 READY=162\n"


def fake_runs(outputs, counts=PAIR_COUNTS, commands=None):
    """Stand in for the tools, answering each vvp run with the next output and make with the counts."""
    answers = iter(outputs)

    def run(command):
        if commands is not None:
            commands.append(command)
        if command[0] == "make":
            return counts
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


def test_pair_counts():
    print("checking the pair's counts as make prints them")
    assert parse_parameters(PAIR_COUNTS) == {"DISCHARGE_CYCLES": 14, "AZ_OPEN": 148, "AZH_OPEN": 160,
                                             "READY": 162}
    assert list(parse_parameters("READY=170 AZH_OPEN=168 AZ_OPEN=156 DISCHARGE_CYCLES=22\n")) == [
        "DISCHARGE_CYCLES", "AZ_OPEN", "AZH_OPEN", "READY"]


@pytest.mark.parametrize("text", [
    "",
    "\n",
    "DISCHARGE_CYCLES=14 AZ_OPEN=148 AZH_OPEN=160\n",
    "DISCHARGE_CYCLES=14 AZ_OPEN=148 AZH_OPEN=160 READY=\n",
    "DISCHARGE_CYCLES=14 AZ_OPEN=148 AZH_OPEN=160 READY=16x\n",
    "DISCHARGE_CYCLES=14 AZ_OPEN=148 AZH_OPEN=160 READY=-162\n",
    "DISCHARGE_CYCLES=14 AZ_OPEN=148 AZH_OPEN=160 READY=162 READY=162\n",
    "DISCHARGE_CYCLES=14 AZ_OPEN=148 AZH_OPEN=160 READY=162 SETTLE_CYCLES=90\n",
    "DISCHARGE_CYCLES=14 AZ_OPEN=148 AZH_OPEN=160 READY 162\n",
    "DISCHARGE_CYCLES=14 AZ_OPEN=148\nAZH_OPEN=160 READY=162\n",
    "expr: syntax error\n",
])
def test_garbled_pair_counts(text):
    with pytest.raises(BenchError):
        parse_parameters(text)


def test_failed_figures():
    print("checking which figures fail the check")
    assert failed({"failures": 0, "unknown_outputs": 0}) == []
    assert failed({"failures": 2, "unknown_outputs": 0}) == ["failures = 2"]
    assert failed({"failures": 0, "unknown_outputs": 1}) == ["unknown_outputs = 1"]
    assert failed({"failures": 0, "unknown_outputs": 0, "preparations": 21, "discharge_cycles": 14}) == []
    assert failed({"failures": 0, "unknown_outputs": 0, "preparations": 0}) == ["no preparation measured"]


def test_main_pair_prints_its_counts(monkeypatch, capsys):
    commands = []
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([PAIR_GOOD, PAIR_RESET], commands=commands))
    assert sequencer_bench.main(["--pair", "--check"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-6:] == ["failures = 0", "preparations = 21", "off_cycles = 80", "discharge_cycles = 14",
                          "on_cycles = 68", "unknown_outputs = 0"]

    # Each bench gets the pair's counts as its own parameters
    compiles = [command for command in commands if command[0] == "iverilog"]
    assert len(compiles) == 2
    for command, bench in zip(compiles, ("sequencer_tb", "sequencer_reset_tb")):
        overrides = [command[i + 1] for i, word in enumerate(command) if word == "-P"]
        assert overrides == [f"{bench}.DISCHARGE_CYCLES=14", f"{bench}.AZ_OPEN=148",
                             f"{bench}.AZH_OPEN=160", f"{bench}.READY=162"]


def test_main_pair_fails_on_a_failure(monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([PAIR_FAILING, PAIR_RESET]))
    assert sequencer_bench.main(["--pair", "--check"]) == 1
    assert "failures = 1" in capsys.readouterr().out.splitlines()


def test_main_pair_fails_on_garbled_counts(monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([PAIR_GOOD, PAIR_RESET], counts="READY=162\n"))
    assert sequencer_bench.main(["--pair"]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_main_pair_fails_without_its_counts(monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([GOOD, PAIR_RESET]))
    assert sequencer_bench.main(["--pair"]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_single_column_run_takes_no_counts(monkeypatch, capsys):
    commands = []
    monkeypatch.setattr(sequencer_bench, "run", fake_runs([PAIR_GOOD, PAIR_RESET], commands=commands))
    assert sequencer_bench.main(["--check"]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert not [command for command in commands if command[0] == "make" or "-P" in command]


def run_design(directory, design, parameters=()):
    """Compile the testbench against a design and return its failure count."""
    image = directory / "bench.vvp"
    overrides = [word for parameter in parameters for word in ("-P", f"sequencer_tb.{parameter}")]
    subprocess.run(["iverilog", "-g2012", "-Wall", *overrides, "-o", str(image), str(design), str(BENCH)],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse_figure(result.stdout, "failures")


@pytest.mark.parametrize("parameters", [
    (),
    ("DISCHARGE_CYCLES=14", "AZ_OPEN=148", "AZH_OPEN=160", "READY=162"),
])
def test_bench_passes_the_design(tmp_path, parameters):
    print("checking the design against the testbench with", parameters or "its defaults")
    assert run_design(tmp_path, DESIGN, parameters) == 0


# Each edit plants one slip in a copy of the design
SLIPS = {
    "colhigh_in_plain_mode": ("colhigh   <= row_mode && step", "colhigh   <= step"),
    "mode_taken_mid_row": ("assign row_mode = pd ? mode : switched;", "assign row_mode = mode;"),
    "sample_level": ("assign restart = ready && sample && !sample_last;",
                     "assign restart = ready && sample;"),
    "sample_while_not_ready": ("assign restart = ready && sample && !sample_last;",
                               "assign restart = sample && !sample_last;"),
    "short_second_discharge": ("step < WIDTH'(DISCHARGE_END);",
                               "step < WIDTH'(DISCHARGE_END) - (resample || restart);"),
    "colhigh_into_discharge": ("row_mode && step < WIDTH'(BIAS_CYCLES)", "row_mode && step <= WIDTH'(BIAS_CYCLES)"),
    "second_preparation_zeroes": ("if (resample || restart) begin", "if (1'b0) begin"),
    "colhigh_kept_at_power_down": ("""            colhigh   <= 1'b0;
            az        <= 1'b0;
            azh       <= 1'b0;
            latch_arm <= 1'b0;
            ready     <= 1'b0;
        end else begin""", """            az        <= 1'b0;
            azh       <= 1'b0;
            latch_arm <= 1'b0;
            ready     <= 1'b0;
        end else begin"""),
}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_bench_catches_a_slip(tmp_path, slip):
    print("checking that the testbench fails a design with", slip)
    old, new = SLIPS[slip]
    text = DESIGN.read_text()
    assert text.count(old) == 1
    design = tmp_path / "sequencer.sv"
    design.write_text(text.replace(old, new))
    assert run_design(tmp_path, design) > 0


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

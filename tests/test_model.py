"""Tests of the pixel reset-noise model and its bench"""

import math
from pathlib import Path

import pytest

from model import bench
from model.reset_noise import (BOLTZMANN, capacitance, capacitive_current, cds_histogram, ktc_noise,
                               read_capacitance, reset_noise, reset_pole, sampled_reset_noise)

CASES = Path(__file__).parent / "cases"

# the example pixel of Accurate Simulation and Modeling of Reset Noise in
# 3T CMOS Active Pixels, Section III, at 300 K
C1 = 3.63e-15
C2 = 3.75e-15
AV = 0.73
DC = 0.414e-15
RHO = 1.2
TEMPERATURE = 300.0

# follower pole of the synthetic pixel
FOLLOWER_POLE = 5e6
C_HIGH = C1 + C2 + DC
C_LOW = C1 + (1 - AV) * C2 + DC

RESET_NAMES = ["fd_reset_v", "noise_on_v", "low_i_re", "low_i_im", "low_v_re", "low_v_im",
               "high_i_re", "high_i_im", "high_v_re", "high_v_im"]


def test_sampled_charge_formula():
    print("checking the example pixel against 1.341 mV")
    assert reset_noise(C1, C2, AV, DC, RHO, TEMPERATURE) == pytest.approx(1.341e-3, rel=0.005)


def test_ktc_formula():
    print("checking kT/C on the read capacitance against 0.945 mV")
    assert read_capacitance(C1, C2, AV) == pytest.approx(4.6425e-15, rel=1e-6)
    assert ktc_noise(C1, C2, AV, TEMPERATURE) == pytest.approx(0.945e-3, rel=0.005)


def test_excess_factor_is_on_charge():
    print("checking that rho scales the charge variance, not the voltage")
    unity = reset_noise(C1, C2, AV, DC, 1.0, TEMPERATURE)
    assert reset_noise(C1, C2, AV, DC, 4.0, TEMPERATURE) == pytest.approx(2 * unity, rel=1e-9)


def test_capacitance_of_a_capacitor():
    print("checking C(f) on a 5 fF capacitor at 1 MHz")
    frequency = 1e6
    voltage = complex(0.3, -0.2)
    current = 2j * math.pi * frequency * 5e-15 * voltage
    assert capacitance(frequency, current, voltage) == pytest.approx(5e-15, rel=1e-9)
    assert capacitance(frequency, voltage, current) != pytest.approx(5e-15, rel=0.5)
    assert capacitance(2 * frequency, current, voltage) == pytest.approx(2.5e-15, rel=1e-9)


def test_capacitive_part_beside_a_switch():
    print("checking the capacitive part of 12 fF beside 30 kOhm at 300 MHz")
    frequency = 300e6
    voltage = complex(1e-3, 4e-4)
    current = (1 / 30e3 + 2j * math.pi * frequency * 12e-15) * voltage
    quadrature = capacitive_current(current, voltage)
    assert capacitance(frequency, quadrature, voltage) == pytest.approx(12e-15, rel=1e-9)
    assert capacitance(frequency, current, voltage) > 1.2 * 12e-15


def pixel_sweep(conductance, points=20):
    """fd admittance of the example pixel with reset on, from 10 Hz to 100 GHz."""
    frequencies = [10 * 10 ** (index / points) for index in range(10 * points + 1)]
    admittances = []
    for frequency in frequencies:
        omega = 2j * math.pi * frequency
        follower = AV / (1 + 1j * frequency / FOLLOWER_POLE)
        admittances.append(conductance + omega * (C1 + DC) + omega * C2 * (1 - follower))
    return frequencies, admittances


@pytest.mark.parametrize("frequency, expected, kind", [
    (100e3, C_LOW, "a soft reset at 100 kHz, below"),
    (1e9, C_HIGH, "a hard reset at 1 GHz, above"),
])
def test_reset_pole_against_the_follower(frequency, expected, kind):
    print(f"checking {kind} the follower's 5 MHz pole")
    conductance = 2 * math.pi * frequency * expected
    pole, c_reset = reset_pole(*pixel_sweep(conductance), conductance)
    assert pole == pytest.approx(frequency, rel=0.01)
    assert c_reset == pytest.approx(expected, rel=0.002)


def test_reset_pole_outside_the_sweep():
    print("checking poles below and above the sweep")
    with pytest.raises(ValueError):
        reset_pole(*pixel_sweep(1e-15), 1e-15)
    with pytest.raises(ValueError):
        reset_pole(*pixel_sweep(1.0), 1.0)
    with pytest.raises(ValueError):
        reset_pole(*pixel_sweep(1e-6), 0.0)


def test_reset_pole_on_a_sweep_that_falls():
    print("checking a sweep whose frequencies do not rise")
    frequencies, admittances = pixel_sweep(1e-6)
    frequencies[50], frequencies[51] = frequencies[51], frequencies[50]
    with pytest.raises(ValueError):
        reset_pole(frequencies, admittances, 1e-6)


def test_reset_pole_of_the_slow_corner_run():
    print("checking the ss sweep of the schematic run against 0.184 MHz and 8.58 fF")
    frequencies, admittances = bench.read_sweep(str(CASES / "model_sweep_ss" / bench.SWEEP))
    assert len(frequencies) == 201
    pole, c_reset = reset_pole(frequencies, admittances, admittances[0].real)
    assert pole == pytest.approx(0.1837e6, rel=0.005)
    assert c_reset == pytest.approx(8.581e-15, rel=0.002)


def test_garbled_sweep_fails():
    print("checking a sweep with two numbers run together")
    with pytest.raises(bench.BenchError):
        bench.read_sweep(str(CASES / "model_sweep_garbled" / bench.SWEEP))


def test_missing_or_cut_sweep_fails(tmp_path):
    print("checking a missing sweep, a bare header and a sweep cut mid-line")
    path = tmp_path / bench.SWEEP
    with pytest.raises(bench.BenchError):
        bench.read_sweep(str(path))
    text = (CASES / "model_sweep_ss" / bench.SWEEP).read_text()
    path.write_text(text.splitlines(True)[0])
    with pytest.raises(bench.BenchError):
        bench.read_sweep(str(path))
    path.write_text(text[:len(text) // 2])
    with pytest.raises(bench.BenchError):
        bench.read_sweep(str(path))
    path.write_text(text.replace("sweep_v_im", "sweep_v_mag"))
    with pytest.raises(bench.BenchError):
        bench.read_sweep(str(path))


def test_cds_histogram():
    print("checking CDS codes for a 100 mV signal with offset and delay")
    mean, sigma = cds_histogram(0.6e-3, 0.8e-3, 5e-3, 40e-9, signal=0.1, ramp_slope=1e5,
                                clock=100e6, count=200_000, seed=1)
    # offset and delay cancel, and each level adds its own reset and comparator noise
    assert mean == pytest.approx(100, abs=0.02)
    expected = math.sqrt(2 * 0.6 ** 2 + 2 * 0.8 ** 2 + 1 / 6)
    assert sigma == pytest.approx(expected, rel=0.02)


def test_cds_histogram_is_repeatable():
    print("checking the fixed seed")
    first = cds_histogram(1e-3, 0.5e-3, 0, 0, count=10_000, seed=3)
    assert cds_histogram(1e-3, 0.5e-3, 0, 0, count=10_000, seed=3) == first
    with pytest.raises(ValueError):
        cds_histogram(1e-3, 0.5e-3, 0, 0, count=100_000_000)


def test_parse_figures():
    print("checking figures read from ngspice print lines")
    text = "low_i_re = 1.000000000e+00\nfd_before           =  9.99e-01\n"
    assert bench.parse_figures(text, ["low_i_re", "fd_before"]) == {"low_i_re": 1.0, "fd_before": 0.999}


def test_garbled_output_fails():
    print("checking a garbled ngspice log")
    text = (CASES / "model_garbled" / "model_reset.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, RESET_NAMES)


def test_truncated_output_fails():
    print("checking an ngspice log cut short by an aborted noise run")
    text = (CASES / "model_truncated" / "model_reset.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, RESET_NAMES)


def test_empty_output_fails():
    print("checking an empty ngspice log")
    with pytest.raises(bench.BenchError):
        bench.parse_figures("", RESET_NAMES)


def example_runs(conductance):
    """Synthetic reset-on and read runs of the example pixel, with a given reset switch."""
    c_read = read_capacitance(C1, C2, AV)

    def point(prefix, frequency, c, conductance=0.0, gain=None):
        voltage = 1 / (conductance + 2j * math.pi * frequency * c)
        values = {f"{prefix}_i_re": 1.0, f"{prefix}_i_im": 0.0,
                  f"{prefix}_v_re": voltage.real, f"{prefix}_v_im": voltage.imag}
        if gain is not None:
            values[f"{prefix}_col_re"] = (gain * voltage).real
            values[f"{prefix}_col_im"] = (gain * voltage).imag
        return values

    low, high = bench.LOW_FREQUENCY, bench.HIGH_FREQUENCY
    read = {**point("low", low, c_read, 1e-9, AV), **point("high", high, C1 + C2, 1e-9)}
    reset = {**point("low", low, c_read + DC, conductance), **point("high", high, C_HIGH, conductance)}
    return reset, read, pixel_sweep(conductance)


def test_extract_on_the_example_pixel():
    print("checking the extraction on synthetic runs of the example pixel, hard reset")
    c_read = read_capacitance(C1, C2, AV)
    reset, read, sweep = example_runs(3e-5)
    reset["noise_on_v"] = math.sqrt(RHO * BOLTZMANN * TEMPERATURE / C_HIGH)
    release = {"step_before_v": 1e-3, "step_after_v": 1e-3 * C_HIGH / c_read}
    figures = bench.extract(reset, read, release, sweep, TEMPERATURE)
    assert figures["C1_ff"] == pytest.approx(3.63, rel=1e-6)
    assert figures["C2_ff"] == pytest.approx(3.75, rel=1e-6)
    assert figures["dC_ff"] == pytest.approx(0.414, rel=1e-6)
    assert figures["av"] == pytest.approx(AV, rel=1e-9)
    assert figures["reset_pole_mhz"] == pytest.approx(3e-5 / (2 * math.pi * C_HIGH) * 1e-6, rel=0.01)
    assert figures["c_reset_ff"] == pytest.approx(C_HIGH * 1e15, rel=1e-3)
    assert figures["rho"] == pytest.approx(RHO, rel=1e-3)
    assert figures["model_uv"] == pytest.approx(1341, rel=0.005)
    assert figures["reset_noise_error_pct"] == pytest.approx(0, abs=0.05)

    # a transient gain 10% low shows as the model 11% high
    release["step_after_v"] *= 0.9
    figures = bench.extract(reset, read, release, sweep, TEMPERATURE)
    assert figures["reset_noise_error_pct"] == pytest.approx(11.11, abs=0.05)


def test_extract_on_a_soft_reset():
    print("checking the extraction with the reset pole at 100 kHz, below the follower")
    c_read = read_capacitance(C1, C2, AV)
    conductance = 2 * math.pi * 100e3 * C_LOW
    reset, read, sweep = example_runs(conductance)
    reset["noise_on_v"] = math.sqrt(RHO * BOLTZMANN * TEMPERATURE / C_LOW)
    release = {"step_before_v": 1e-3, "step_after_v": 1e-3 * C_LOW / c_read}
    figures = bench.extract(reset, read, release, sweep, TEMPERATURE)
    expected = sampled_reset_noise(C_LOW, C1, C2, AV, RHO, TEMPERATURE)
    assert figures["c_reset_ff"] == pytest.approx(C_LOW * 1e15, rel=0.002)
    assert figures["rho"] == pytest.approx(RHO, rel=0.005)
    assert figures["model_uv"] == pytest.approx(expected * 1e6, rel=0.005)
    assert figures["reset_noise_error_pct"] == pytest.approx(0, abs=0.3)

    # the hard-reset formula, with rho taken on C1 + C2 + dC, reads this pixel 54% high
    hard = reset_noise(C1, C2, AV, DC, RHO * C_HIGH / C_LOW, TEMPERATURE)
    assert hard / expected == pytest.approx(C_HIGH / C_LOW, rel=1e-6)
    assert hard / expected > 1.5


def test_extract_fails_without_a_pole():
    print("checking a reset switch whose pole lies above the sweep")
    reset, read, sweep = example_runs(1.0)
    reset["noise_on_v"] = 1e-3
    release = {"step_before_v": 1e-3, "step_after_v": 1.5e-3}
    with pytest.raises(bench.BenchError):
        bench.extract(reset, read, release, sweep, TEMPERATURE)


def test_bench_fails_without_its_cells(tmp_path):
    print("checking a netlist that lacks the column cells")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pixel3t vrst rst fd sel col vdd vss\n.ends pixel3t\n")
    with pytest.raises(bench.BenchError):
        bench.check_cells(str(netlist), bench.CELLS)

"""Tests of the pixel reset-noise model and its bench"""

import math
from pathlib import Path

import pytest

from model import bench
from model.reset_noise import (capacitance, capacitive_current, cds_histogram, ktc_noise,
                               read_capacitance, reset_noise)

CASES = Path(__file__).parent / "cases"

# the example pixel of Accurate Simulation and Modeling of Reset Noise in
# 3T CMOS Active Pixels, Section III, at 300 K
C1 = 3.63e-15
C2 = 3.75e-15
AV = 0.73
DC = 0.414e-15
RHO = 1.2
TEMPERATURE = 300.0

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


def test_extract_on_the_example_pixel():
    print("checking the extraction on synthetic runs of the example pixel")
    boltzmann = 1.380649e-23
    c_read = read_capacitance(C1, C2, AV)
    c_on = C1 + C2 + DC
    noise_on = math.sqrt(RHO * boltzmann * TEMPERATURE / c_on)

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
    reset = {**point("low", low, c_read + DC, 3e-5), **point("high", high, c_on, 3e-5),
             "noise_on_v": noise_on}
    release = {"step_before_v": 1e-3, "step_after_v": 1e-3 * c_on / c_read}
    figures = bench.extract(reset, read, release, TEMPERATURE)
    assert figures["C1_ff"] == pytest.approx(3.63, rel=1e-6)
    assert figures["C2_ff"] == pytest.approx(3.75, rel=1e-6)
    assert figures["dC_ff"] == pytest.approx(0.414, rel=1e-6)
    assert figures["av"] == pytest.approx(AV, rel=1e-9)
    assert figures["rho"] == pytest.approx(RHO, rel=1e-6)
    assert figures["model_uv"] == pytest.approx(1341, rel=0.005)
    assert figures["reset_noise_error_pct"] == pytest.approx(0, abs=1e-6)

    # a transient gain 10% low shows as the model 11% high
    release["step_after_v"] *= 0.9
    assert bench.extract(reset, read, release, TEMPERATURE)["reset_noise_error_pct"] == pytest.approx(11.11, abs=0.01)


def test_bench_fails_without_its_cells(tmp_path):
    print("checking a netlist that lacks the column cells")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pixel3t vrst rst fd sel col vdd vss\n.ends pixel3t\n")
    with pytest.raises(bench.BenchError):
        bench.check_netlist(str(netlist))

"""Tests of the pixel reset-noise model and its bench"""

import math
from pathlib import Path

import pytest

from model import bench
from model.reset_noise import (BOLTZMANN, capacitance, capacitive_current, cds_histogram, follower_pole,
                               follower_share, ktc_noise, read_capacitance, released_reset_noise, reset_noise,
                               reset_pole)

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

RESET_NAMES = ["fd_reset_v", "noise_on_v", "noise_col_v", "noise_diff_v", "low_i_re", "low_i_im", "low_v_re", "low_v_im",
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


def test_follower_share():
    print("checking the column's share of fd's noise for poles in both orders")
    assert follower_share(5e6, 5e6) == pytest.approx(0.5, rel=1e-12)
    assert follower_share(15e6, 5e6) == pytest.approx(0.25, rel=1e-12)
    assert follower_share(5e6, 15e6) == pytest.approx(0.75, rel=1e-12)
    with pytest.raises(ValueError):
        follower_share(0.0, 5e6)
    with pytest.raises(ValueError):
        follower_share(5e6, -1.0)


def test_released_noise_of_a_hard_reset():
    print("checking that a hard reset gives the sampled-charge formula, 1.341 mV")
    released = released_reset_noise(C_HIGH, C1, C2, AV, DC, RHO, TEMPERATURE, 0.0)
    assert released == pytest.approx(reset_noise(C1, C2, AV, DC, RHO, TEMPERATURE), rel=1e-12)
    assert released == pytest.approx(1.341e-3, rel=0.005)


def test_released_noise_of_a_soft_reset():
    print("checking that a reset the column follows wholly keeps fd's noise, times (C_read + dC) / C_read")
    on = math.sqrt(RHO * BOLTZMANN * TEMPERATURE / C_LOW)
    released = released_reset_noise(C_LOW, C1, C2, AV, DC, RHO, TEMPERATURE, 1.0)
    assert released == pytest.approx(on * C_LOW / read_capacitance(C1, C2, AV), rel=1e-12)
    with pytest.raises(ValueError):
        released_reset_noise(C_LOW, C1, C2, AV, DC, RHO, TEMPERATURE, 1.2)


@pytest.mark.parametrize("reset, follower", [(2e6, 6e6), (6e6, 2e6), (40e6, 3e6)])
def test_released_noise_against_the_two_poles(reset, follower):
    print(f"checking the split against fd's spectrum, reset pole {reset / 1e6:g} MHz, follower's {follower / 1e6:g} MHz")
    # fd's noise power falls at the reset pole and the column follows through the follower's
    frequencies = [10 ** (index / 200) for index in range(0, 2801)]
    spectrum = [1 / (1 + (frequency / reset) ** 2) for frequency in frequencies]
    follows = [AV / (1 + 1j * frequency / follower) for frequency in frequencies]

    def integral(values):
        return sum((values[index] + values[index + 1]) / 2 * (frequencies[index + 1] - frequencies[index])
                   for index in range(len(values) - 1))

    fd = integral(spectrum)
    share = integral([power * gain.real for power, gain in zip(spectrum, follows)]) / fd
    power = integral([power * abs(gain) ** 2 for power, gain in zip(spectrum, follows)]) / fd

    # fd keeps (C1 + C2 + dC) v_fd - C2 v_col and lands on C_read
    c_read = read_capacitance(C1, C2, AV)
    alpha, beta = C_HIGH / c_read, -C2 / c_read
    expected = alpha ** 2 + 2 * alpha * beta * share + beta ** 2 * power
    on = RHO * BOLTZMANN * TEMPERATURE / C_HIGH
    released = released_reset_noise(C_HIGH, C1, C2, AV, DC, RHO, TEMPERATURE, follower_share(reset, follower))
    assert released ** 2 / on == pytest.approx(expected, rel=0.002)


def follower_sweep(pole, points=20):
    """Column-to-fd gain of a follower with one pole, from 10 kHz to 10 GHz."""
    frequencies = [10e3 * 10 ** (index / points) for index in range(6 * points + 1)]
    return frequencies, [AV / (1 + 1j * frequency / pole) for frequency in frequencies]


@pytest.mark.parametrize("pole", [3e6, 40e6])
def test_follower_pole(pole):
    print(f"checking the follower's pole of a {pole / 1e6:g} MHz follower")
    assert follower_pole(*follower_sweep(pole)) == pytest.approx(pole, rel=0.01)


def test_follower_pole_outside_or_garbled():
    print("checking a follower whose pole lies above the sweep, a falling sweep and a short one")
    with pytest.raises(ValueError):
        follower_pole(*follower_sweep(1e12))
    frequencies, gains = follower_sweep(3e6)
    frequencies[40], frequencies[41] = frequencies[41], frequencies[40]
    with pytest.raises(ValueError):
        follower_pole(frequencies, gains)
    with pytest.raises(ValueError):
        follower_pole([1e4], [AV])
    with pytest.raises(ValueError):
        follower_pole(*follower_sweep(3e6)[:1], [0.0] * 121)
    frequencies, gains = follower_sweep(3e6)
    gains[20] = 0.0
    with pytest.raises(ValueError):
        follower_pole(frequencies, gains)


def test_follower_pole_of_the_hot_slow_run():
    print("checking the ss, 1.62 V, 105 C follower sweep of the schematic run against 2.58 MHz")
    frequencies, gains = bench.read_follower(str(CASES / "model_follower_ss_hot" / bench.FOLLOWER))
    assert len(frequencies) == 121
    assert abs(gains[0]) == pytest.approx(0.864, abs=0.001)
    assert follower_pole(frequencies, gains) == pytest.approx(2.579e6, rel=0.005)


def release_runs(alpha, beta):
    """Held and kicked columns of a release whose final fd is alpha fd + beta col."""
    return {"held_fd_v": 1e-3, "held_col_v": 0.86e-3, "held_after_v": (alpha + beta * 0.86) * 1e-3,
            "kick_fd_v": 0.33e-3, "kick_col_v": 0.96e-3, "kick_after_v": (alpha * 0.33 + beta * 0.96) * 1e-3}


def test_release_map():
    print("checking alpha and beta from a held and a kicked column, for two maps")
    assert bench.release_map(release_runs(1.5, -0.6)) == pytest.approx((1.5, -0.6), rel=1e-9)
    assert bench.release_map(release_runs(1.2, -0.2)) == pytest.approx((1.2, -0.2), rel=1e-9)

    # the kicked column's final level sets beta
    release = release_runs(1.5, -0.6)
    release["kick_after_v"] += 0.096e-3
    # the determinant is 1 * 0.96 - 0.86 * 0.33 = 0.6762 (in mV^2)
    assert bench.release_map(release) == pytest.approx((1.5 - 0.86 * 0.096 / 0.6762, -0.6 + 0.096 / 0.6762),
                                                       rel=1e-9)


def test_garbled_follower_sweep_fails(tmp_path):
    print("checking a follower sweep with a renamed column, one cut short and the reset sweep in its place")
    text = (CASES / "model_follower_ss_hot" / bench.FOLLOWER).read_text()
    path = tmp_path / bench.FOLLOWER
    path.write_text(text.replace("follower_im", "follower_mag"))
    with pytest.raises(bench.BenchError):
        bench.read_follower(str(path))
    path.write_text("".join(text.splitlines(True)[:-1]))
    with pytest.raises(bench.BenchError):
        bench.read_follower(str(path))
    with pytest.raises(bench.BenchError):
        bench.read_follower(str(CASES / "model_sweep_ss" / bench.SWEEP))


def test_release_map_without_two_equations():
    print("checking a kicked column that repeats the held one, and a step that did not land")
    release = {"held_fd_v": 1e-3, "held_col_v": 0.86e-3, "held_after_v": 1e-3,
               "kick_fd_v": 1.1e-3, "kick_col_v": 0.95e-3, "kick_after_v": 1.1e-3}
    with pytest.raises(bench.BenchError):
        bench.release_map(release)
    with pytest.raises(bench.BenchError):
        bench.release_map({**release, "kick_fd_v": 0.0, "held_fd_v": 1e-6})


def test_released_gain():
    print("checking the gain of fd's noise for a column that follows none, all and half of it")
    assert bench.released_gain(1.5, -0.6, 0.0, 0.0) == pytest.approx(1.5, rel=1e-12)
    assert bench.released_gain(1.5, -0.6, 0.86, 0.86 ** 2) == pytest.approx(1.5 - 0.6 * 0.86, rel=1e-12)
    assert bench.released_gain(1.5, -0.6, 0.43, 0.37) == pytest.approx(math.sqrt(2.25 - 0.774 + 0.1332), rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.released_gain(0.5, -0.6, 1.0, 0.0)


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
    return reset, read, pixel_sweep(conductance), follower_sweep(FOLLOWER_POLE)


def column_noise(reset, share, power):
    """Column and fd-to-column noise for a column that carries the given share and power of fd's."""
    on = reset["noise_on_v"]
    reset["noise_col_v"] = on * math.sqrt(power)
    reset["noise_diff_v"] = on * math.sqrt(1 + power - 2 * share)


def charge_release():
    """A release that keeps the charge (C1 + C2 + dC) fd - C2 col and lands it on C_read."""
    c_read = read_capacitance(C1, C2, AV)
    return release_runs(C_HIGH / c_read, -C2 / c_read)


def test_extract_on_the_example_pixel():
    print("checking the extraction on synthetic runs of the example pixel, hard reset")
    c_read = read_capacitance(C1, C2, AV)
    reset, read, sweep, follower = example_runs(3e-5)
    reset["noise_on_v"] = math.sqrt(RHO * BOLTZMANN * TEMPERATURE / C_HIGH)
    column_noise(reset, 0.0, 1e-6)
    figures = bench.extract(reset, read, charge_release(), sweep, follower, TEMPERATURE)
    assert figures["C1_ff"] == pytest.approx(3.63, rel=1e-6)
    assert figures["C2_ff"] == pytest.approx(3.75, rel=1e-6)
    assert figures["dC_ff"] == pytest.approx(0.414, rel=1e-6)
    assert figures["av"] == pytest.approx(AV, rel=1e-9)
    pole = 3e-5 / (2 * math.pi * C_HIGH)
    assert figures["reset_pole_mhz"] == pytest.approx(pole * 1e-6, rel=0.01)
    assert figures["follower_pole_mhz"] == pytest.approx(5, rel=0.01)
    assert figures["c_reset_ff"] == pytest.approx(C_HIGH * 1e15, rel=1e-3)
    assert figures["rho"] == pytest.approx(RHO, rel=1e-3)
    assert figures["release_alpha"] == pytest.approx(C_HIGH / c_read, rel=1e-9)
    assert figures["release_beta"] == pytest.approx(-C2 / c_read, rel=1e-9)
    assert figures["transistor_uv"] == pytest.approx(1341, rel=0.005)

    # the model keeps the 0.8% of fd's noise below the follower's 5 MHz on C_read + dC
    share = 5e6 / (pole + 5e6)
    assert figures["follower_share"] == pytest.approx(share, rel=0.02)
    drop = math.sqrt(1 - share * (1 - (C_LOW / C_HIGH) ** 2))
    assert figures["model_uv"] == pytest.approx(1341 * drop, rel=0.005)
    assert figures["reset_noise_error_pct"] == pytest.approx(100 * (drop - 1), abs=0.02)

    # a release gain 10% low shows as the model 11% high
    release = charge_release()
    for name in ("held_after_v", "kick_after_v"):
        release[name] *= 0.9
    figures = bench.extract(reset, read, release, sweep, follower, TEMPERATURE)
    assert figures["reset_noise_error_pct"] == pytest.approx(100 * (drop / 0.9 - 1), abs=0.02)


def test_extract_on_a_soft_reset():
    print("checking the extraction with the reset pole at 100 kHz, below the follower")
    c_read = read_capacitance(C1, C2, AV)
    conductance = 2 * math.pi * 100e3 * C_LOW
    reset, read, sweep, follower = example_runs(conductance)
    reset["noise_on_v"] = math.sqrt(RHO * BOLTZMANN * TEMPERATURE / C_LOW)
    share = 5e6 / (100e3 + 5e6)
    column_noise(reset, AV * share, AV ** 2 * share)
    figures = bench.extract(reset, read, charge_release(), sweep, follower, TEMPERATURE)
    expected = released_reset_noise(C_LOW, C1, C2, AV, DC, RHO, TEMPERATURE, share)
    assert figures["c_reset_ff"] == pytest.approx(C_LOW * 1e15, rel=0.002)
    assert figures["rho"] == pytest.approx(RHO, rel=0.005)
    assert figures["follower_share"] == pytest.approx(share, rel=0.01)
    assert figures["column_share"] == pytest.approx(AV * share, rel=1e-6)
    assert figures["model_uv"] == pytest.approx(expected * 1e6, rel=0.005)
    assert figures["reset_noise_error_pct"] == pytest.approx(0, abs=0.3)

    # the hard-reset formula, with rho taken on C1 + C2 + dC, reads this pixel about 50% high
    hard = reset_noise(C1, C2, AV, DC, RHO * C_HIGH / C_LOW, TEMPERATURE)
    assert hard / expected > 1.45

    # a column that follows none of fd's noise leaves the transistor estimate 50% above the model
    column_noise(reset, 0.0, 1e-6)
    figures = bench.extract(reset, read, charge_release(), sweep, follower, TEMPERATURE)
    assert figures["reset_noise_error_pct"] < -30


def test_extract_fails_without_a_pole():
    print("checking a reset switch whose pole lies above the sweep")
    reset, read, sweep, follower = example_runs(1.0)
    reset["noise_on_v"] = 1e-3
    column_noise(reset, 0.0, 1e-6)
    with pytest.raises(bench.BenchError):
        bench.extract(reset, read, charge_release(), sweep, follower, TEMPERATURE)


def test_extract_fails_without_column_noise():
    print("checking reset-on runs that lack a positive column noise")
    reset, read, sweep, follower = example_runs(3e-5)
    reset["noise_on_v"] = 1e-3
    column_noise(reset, 0.0, 1e-6)
    reset["noise_col_v"] = 0.0
    with pytest.raises(bench.BenchError):
        bench.extract(reset, read, charge_release(), sweep, follower, TEMPERATURE)


def test_bench_fails_without_its_cells(tmp_path):
    print("checking a netlist that lacks the column cells")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pixel3t vrst rst fd sel col vdd vss\n.ends pixel3t\n")
    with pytest.raises(bench.BenchError):
        bench.check_cells(str(netlist), bench.CELLS)

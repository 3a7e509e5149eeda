"""Pixel reset-noise bench"""

import math
import os
import sys

from meas.spice import BenchError, check_cells, parse_figures, simulate, write_spiceinit
from model.reset_noise import (BOLTZMANN, capacitance, capacitive_current, ktc_noise, reset_pole,
                               sampled_reset_noise)

CELLS = ("pixel3t", "column_load", "bias", "sky130_fd_sc_hd__buf_2")

# follower within 0.1% of its DC gain, and column held to about 1% by its 2 pF
LOW_FREQUENCY = 100e3
HIGH_FREQUENCY = 300e6

SWEEP = "model_reset_sweep.data"
SWEEP_START = 10
SWEEP_STOP = 100e9
SWEEP_DECADE = 20
SWEEP_COLUMNS = ["frequency", "sweep_i_re", "sweep_i_im", "sweep_v_re", "sweep_v_im"]

STEP = 1e-3
STEP_WINDOW = 5
SETTLE = 1e-6


def phasor(values, prefix):
    return complex(values[f"{prefix}_re"], values[f"{prefix}_im"])


def read_sweep(path):
    """Frequencies and fd admittances of the reset-on sweep, as written by wrdata."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"no reset-on sweep: {error}") from error
    if not lines or [name.lower() for name in lines[0]] != SWEEP_COLUMNS:
        raise BenchError(f"{path}: header is not {' '.join(SWEEP_COLUMNS)}")
    points = round(SWEEP_DECADE * math.log10(SWEEP_STOP / SWEEP_START)) + 1
    if len(lines) - 1 != points:
        raise BenchError(f"{path}: {len(lines) - 1} points where the sweep has {points}")

    # read each point
    frequencies = []
    admittances = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            frequency, current_re, current_im, voltage_re, voltage_im = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}, line {number}: not five numbers") from None
        values = (frequency, current_re, current_im, voltage_re, voltage_im)
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}, line {number}: a value is not finite")
        voltage = complex(voltage_re, voltage_im)
        if voltage == 0:
            raise BenchError(f"{path}, line {number}: no AC voltage on fd")
        frequencies.append(frequency)
        admittances.append(complex(current_re, current_im) / voltage)

    # check both ends
    start, stop = frequencies[0], frequencies[-1]
    if not (math.isclose(start, SWEEP_START, rel_tol=1e-6) and math.isclose(stop, SWEEP_STOP, rel_tol=1e-6)):
        raise BenchError(f"{path}: sweep runs from {start:g} to {stop:g} Hz")
    return frequencies, admittances


def node_capacitance(frequency, values, band):
    """Capacitive part on fd from the probe current and fd voltage of one AC point."""
    current = phasor(values, f"{band}_i")
    voltage = phasor(values, f"{band}_v")
    if voltage == 0:
        raise BenchError(f"no AC voltage on fd at {frequency:g} Hz")
    return capacitance(frequency, capacitive_current(current, voltage), voltage)


def extract(reset, read, release, sweep, temperature):
    """Pixel capacitances, gain, excess factor and both noise figures from the three runs.

    With reset off, fd sees C1 + (1 - Av) C2 while the follower tracks, and C1 + C2
    once the column is held. With reset on and the column held, it sees C1 + C2 + dC.
    The noise charge is sampled on the reset-on C(f) at the reset pole.
    """
    c_read = node_capacitance(LOW_FREQUENCY, read, "low")
    c_held = node_capacitance(HIGH_FREQUENCY, read, "high")
    c_on = node_capacitance(HIGH_FREQUENCY, reset, "high")
    c_on_tracking = node_capacitance(LOW_FREQUENCY, reset, "low")
    av = abs(phasor(read, "low_col") / phasor(read, "low_v"))
    if not 0 < av < 1:
        raise BenchError(f"follower gain {av:g} is outside 0 to 1")

    # split the read capacitance
    c2 = (c_held - c_read) / av
    c1 = c_held - c2
    dc = c_on - c_held
    if c1 <= 0 or c2 <= 0:
        raise BenchError(f"C1 {c1:g} F and C2 {c2:g} F must both be positive")

    # reset pole and the capacitance the charge is sampled on
    # The conductance is taken at the first sweep point, far below both poles, because
    # near the follower's pole the bootstrapped gate adds a negative real part.
    frequencies, admittances = sweep
    try:
        pole, c_reset = reset_pole(frequencies, admittances, admittances[0].real)
    except ValueError as error:
        raise BenchError(str(error)) from None

    # excess factor from the reset-on noise
    noise_on = reset["noise_on_v"]
    if noise_on <= 0:
        raise BenchError(f"reset-on noise {noise_on:g} V is not positive")
    rho = noise_on ** 2 * c_reset / (BOLTZMANN * temperature)

    # redistribution gain from the release transient
    if abs(release["step_before_v"]) < 0.1 * STEP:
        raise BenchError(f"fd moved {release['step_before_v']:g} V for a {STEP:g} V step before release")
    gain = release["step_after_v"] / release["step_before_v"]

    model = sampled_reset_noise(c_reset, c1, c2, av, rho, temperature)
    transistor = noise_on * gain
    return {"C1_ff": c1 * 1e15,
            "C2_ff": c2 * 1e15,
            "dC_ff": dc * 1e15,
            "c_on_tracking_ff": c_on_tracking * 1e15,
            "reset_pole_mhz": pole * 1e-6,
            "c_reset_ff": c_reset * 1e15,
            "av": av,
            "rho": rho,
            "redistribution_gain": gain,
            "reset_tau_ns": reset_time_constant(reset) * 1e9,
            "noise_on_uv": noise_on * 1e6,
            "ktc_uv": ktc_noise(c1, c2, av, temperature) * 1e6,
            "model_uv": model * 1e6,
            "transistor_uv": transistor * 1e6,
            "reset_noise_error_pct": 100 * (model - transistor) / transistor}


def reset_time_constant(reset):
    """fd against the reset switch conductance, column held.

    This is the longer of the two time constants, so the release bench uses it for
    its step window.
    """
    current = phasor(reset, "low_i")
    voltage = phasor(reset, "low_v")
    conductance = (current / voltage).real
    if conductance <= 0:
        raise BenchError(f"reset switch conductance {conductance:g} S is not positive")
    return node_capacitance(HIGH_FREQUENCY, reset, "high") / conductance


def run(folder, header, netlist, temperature):
    write_spiceinit(folder)
    check_cells(netlist, CELLS)
    common = {"HEADER": header, "NETLIST": netlist, "LOW": LOW_FREQUENCY, "HIGH": HIGH_FREQUENCY}
    band = ["i_re", "i_im", "v_re", "v_im"]

    # reset on
    sweep_path = os.path.join(folder, SWEEP)
    if os.path.exists(sweep_path):
        os.remove(sweep_path)
    sweep_tokens = {"SWEEP": SWEEP, "SWEEP_START": f"{SWEEP_START:g}", "SWEEP_STOP": f"{SWEEP_STOP:g}",
                    "SWEEP_DECADE": SWEEP_DECADE}
    reset = simulate(folder, "model_reset", "model_reset.sp", {**common, **sweep_tokens},
                     ["fd_reset_v", "noise_on_v"] + [f"{side}_{name}" for side in ("low", "high") for name in band])
    sweep = read_sweep(sweep_path)
    tau = reset_time_constant(reset)
    print(f"reset time constant {tau * 1e9:.3g} ns", file=sys.stderr)

    # release transient
    step_time = 10e-9
    release_time = step_time + STEP_WINDOW * tau
    edge = max(tau / 10, 50e-12)
    timing = {"STEP": STEP, "STEP_TIME": f"{step_time:.6g}", "STEP_END": f"{step_time + edge:.6g}",
              "RELEASE": f"{release_time:.6g}", "RELEASE_END": f"{release_time + 100e-12:.6g}",
              "SETTLED": f"{release_time + SETTLE:.6g}", "STOP": f"{release_time + 1.2 * SETTLE:.6g}",
              "TSTEP": f"{min(tau / 10, 1e-9):.6g}", "TMAX": f"{min(tau / 10, 2e-9):.6g}"}
    release = simulate(folder, "model_release", "model_release.sp", {**common, **timing},
                       ["step_before_v", "step_after_v", "fd_release_v"])

    # reset off, fd at its released level
    read = simulate(folder, "model_read", "model_read.sp",
                    {**common, "FD_LEVEL": f"{release['fd_release_v']:.6f}"},
                    ["fd_read_v", "low_col_re", "low_col_im"]
                    + [f"{side}_{name}" for side in ("low", "high") for name in band])
    return extract(reset, read, release, sweep, temperature)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError as error:
        print(f"bench failed: {error.args[0]} is unset", file=sys.stderr)
        return 1
    try:
        figures = run(folder, header, netlist, temperature)
    except (BenchError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

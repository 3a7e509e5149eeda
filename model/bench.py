"""Pixel reset-noise bench"""

import math
import os
import sys

from meas.spice import BenchError, check_cells, parse_figures, simulate, write_spiceinit
from model.reset_noise import (BOLTZMANN, capacitance, capacitive_current, follower_pole, follower_share,
                               ktc_noise, released_reset_noise, reset_pole)

CELLS = ("pixel3t", "column_load", "bias", "sky130_fd_sc_hd__buf_2")

# follower within 0.1% of its DC gain, and column held to about 1% by its 2 pF
LOW_FREQUENCY = 100e3
HIGH_FREQUENCY = 300e6

SWEEP = "model_reset_sweep.data"
SWEEP_START = 10
SWEEP_STOP = 100e9
SWEEP_DECADE = 20
SWEEP_COLUMNS = ["frequency", "sweep_i_re", "sweep_i_im", "sweep_v_re", "sweep_v_im"]

FOLLOWER = "model_follower_sweep.data"
FOLLOWER_START = 10e3
FOLLOWER_STOP = 10e9
FOLLOWER_COLUMNS = ["frequency", "follower_re", "follower_im"]

# step on the held column's reset drain and on the kicked column's load, and when
# the kick comes before the release
STEP = 1e-3
RELEASE = 10e-9
KICK_LEAD = 1e-9
SETTLE = 1e-6

RELEASE_NAMES = ["t_open", "held_fd_v", "held_col_v", "held_after_v", "kick_fd_v", "kick_col_v", "kick_after_v",
                 "fd_release_v"]


def phasor(values, prefix):
    return complex(values[f"{prefix}_re"], values[f"{prefix}_im"])


def read_data(path, columns, start, stop):
    """Frequencies and values of an AC sweep, as written by wrdata, checked against its range."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"no sweep: {error}") from error
    if not lines or [name.lower() for name in lines[0]] != columns:
        raise BenchError(f"{path}: header is not {' '.join(columns)}")
    points = round(SWEEP_DECADE * math.log10(stop / start)) + 1
    if len(lines) - 1 != points:
        raise BenchError(f"{path}: {len(lines) - 1} points where the sweep has {points}")

    # read each point
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}, line {number}: not numbers") from None
        if len(values) != len(columns):
            raise BenchError(f"{path}, line {number}: {len(values)} numbers where the header has {len(columns)}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}, line {number}: a value is not finite")
        rows.append(values)

    # check both ends
    first, last = rows[0][0], rows[-1][0]
    if not (math.isclose(first, start, rel_tol=1e-6) and math.isclose(last, stop, rel_tol=1e-6)):
        raise BenchError(f"{path}: sweep runs from {first:g} to {last:g} Hz")
    return rows


def read_sweep(path):
    """Frequencies and fd admittances of the reset-on sweep."""
    frequencies = []
    admittances = []
    for number, (frequency, current_re, current_im, voltage_re, voltage_im) in enumerate(
            read_data(path, SWEEP_COLUMNS, SWEEP_START, SWEEP_STOP), start=2):
        voltage = complex(voltage_re, voltage_im)
        if voltage == 0:
            raise BenchError(f"{path}, line {number}: no AC voltage on fd")
        frequencies.append(frequency)
        admittances.append(complex(current_re, current_im) / voltage)
    return frequencies, admittances


def read_follower(path):
    """Frequencies and column-to-fd gains of the reset-off sweep."""
    rows = read_data(path, FOLLOWER_COLUMNS, FOLLOWER_START, FOLLOWER_STOP)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def node_capacitance(frequency, values, band):
    """Capacitive part on fd from the probe current and fd voltage of one AC point."""
    current = phasor(values, f"{band}_i")
    voltage = phasor(values, f"{band}_v")
    if voltage == 0:
        raise BenchError(f"no AC voltage on fd at {frequency:g} Hz")
    return capacitance(frequency, capacitive_current(current, voltage), voltage)


def release_map(release):
    """alpha and beta in fd's final level, alpha fd + beta col, from fd and the column at release.

    The held column starts with fd and the column a step up, the column following fd,
    and the kicked column has its column kicked just before the release. Each gives
    one equation in alpha and beta.
    """
    held_fd, held_col, held_after = release["held_fd_v"], release["held_col_v"], release["held_after_v"]
    kick_fd, kick_col, kick_after = release["kick_fd_v"], release["kick_col_v"], release["kick_after_v"]
    if not (held_fd > 0.5 * STEP and kick_col > 0.5 * STEP):
        raise BenchError(f"held fd {held_fd:g} V and kicked column {kick_col:g} V are not near the {STEP:g} V step")
    determinant = held_fd * kick_col - held_col * kick_fd
    if abs(determinant) < 0.1 * held_fd * kick_col:
        raise BenchError(f"the held and kicked columns give no two equations (determinant {determinant:g} V2)")
    alpha = (held_after * kick_col - held_col * kick_after) / determinant
    beta = (held_fd * kick_after - held_after * kick_fd) / determinant
    return alpha, beta


def released_gain(alpha, beta, col_share, col_power):
    """Gain of fd's reset-on noise through the release.

    col_share is the covariance of the column's noise with fd's, and col_power the
    column's noise power, both over fd's noise power, from the reset-on .noise runs.
    """
    power = alpha ** 2 + 2 * alpha * beta * col_share + beta ** 2 * col_power
    if not power > 0:
        raise BenchError(f"released noise power {power:g} times fd's is not positive")
    return math.sqrt(power)


def extract(reset, read, release, sweep, follower, temperature):
    """Pixel capacitances, gain, poles, excess factor and both noise figures from the three runs.

    With reset off, fd sees C1 + (1 - Av) C2 while the follower tracks, and C1 + C2
    once the column is held. With reset on and the column held, it sees C1 + C2 + dC.
    The model splits fd's reset-on noise at the follower's pole. The transistor estimate
    takes fd's and the column's reset-on noise from .noise and the release from the
    transient.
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

    # reset pole, the capacitance there, the follower's pole and the share between them
    # The conductance is taken at the first sweep point, far below both poles, because
    # near the follower's pole the bootstrapped gate adds a negative real part.
    frequencies, admittances = sweep
    try:
        pole, c_reset = reset_pole(frequencies, admittances, admittances[0].real)
        follower = follower_pole(*follower)
        share = follower_share(pole, follower)
    except ValueError as error:
        raise BenchError(str(error)) from None

    # excess factor from the reset-on noise
    noise_on = reset["noise_on_v"]
    if noise_on <= 0:
        raise BenchError(f"reset-on noise {noise_on:g} V is not positive")
    rho = noise_on ** 2 * c_reset / (BOLTZMANN * temperature)

    # the column's part of fd's noise, from the reset-on .noise runs
    noise_col, noise_diff = reset["noise_col_v"], reset["noise_diff_v"]
    if noise_col <= 0 or noise_diff <= 0:
        raise BenchError(f"column noise {noise_col:g} V and fd-to-column noise {noise_diff:g} V must be positive")
    col_power = (noise_col / noise_on) ** 2
    col_share = (noise_on ** 2 + noise_col ** 2 - noise_diff ** 2) / (2 * noise_on ** 2)

    # release from the transient
    alpha, beta = release_map(release)
    gain = released_gain(alpha, beta, col_share, col_power)

    model = released_reset_noise(c_reset, c1, c2, av, dc, rho, temperature, share)
    transistor = noise_on * gain
    return {"C1_ff": c1 * 1e15,
            "C2_ff": c2 * 1e15,
            "dC_ff": dc * 1e15,
            "c_on_tracking_ff": c_on_tracking * 1e15,
            "reset_pole_mhz": pole * 1e-6,
            "follower_pole_mhz": follower * 1e-6,
            "follower_share": share,
            "c_reset_ff": c_reset * 1e15,
            "av": av,
            "rho": rho,
            "column_share": col_share,
            "column_power": col_power,
            "release_alpha": alpha,
            "release_beta": beta,
            "redistribution_gain": gain,
            "model_gain": model / noise_on,
            "reset_tau_ns": reset_time_constant(reset) * 1e9,
            "noise_on_uv": noise_on * 1e6,
            "ktc_uv": ktc_noise(c1, c2, av, temperature) * 1e6,
            "model_uv": model * 1e6,
            "transistor_uv": transistor * 1e6,
            "reset_noise_error_pct": 100 * (model - transistor) / transistor}


def reset_time_constant(reset):
    """fd against the reset switch conductance, column held.

    This is the longer of the two time constants, so the release bench takes its
    time step from it.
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
    common = {"HEADER": header, "NETLIST": netlist, "LOW": LOW_FREQUENCY, "HIGH": HIGH_FREQUENCY,
              "SWEEP_DECADE": SWEEP_DECADE}
    band = ["i_re", "i_im", "v_re", "v_im"]

    # reset on
    sweep_path = os.path.join(folder, SWEEP)
    follower_path = os.path.join(folder, FOLLOWER)
    for path in (sweep_path, follower_path):
        if os.path.exists(path):
            os.remove(path)
    sweep_tokens = {"SWEEP": SWEEP, "SWEEP_START": f"{SWEEP_START:g}", "SWEEP_STOP": f"{SWEEP_STOP:g}"}
    reset = simulate(folder, "model_reset", "model_reset.sp", {**common, **sweep_tokens},
                     ["fd_reset_v", "noise_on_v", "noise_col_v", "noise_diff_v"]
                     + [f"{side}_{name}" for side in ("low", "high") for name in band])
    sweep = read_sweep(sweep_path)
    tau = reset_time_constant(reset)
    print(f"reset time constant {tau * 1e9:.3g} ns", file=sys.stderr)

    # release transient
    timing = {"STEP": STEP, "KICK": f"{RELEASE - KICK_LEAD:.6g}", "KICK_END": f"{RELEASE - KICK_LEAD + 100e-12:.6g}",
              "RELEASE": f"{RELEASE:.6g}", "RELEASE_END": f"{RELEASE + 100e-12:.6g}",
              "SETTLED": f"{RELEASE + SETTLE:.6g}", "STOP": f"{RELEASE + 1.2 * SETTLE:.6g}",
              "TSTEP": f"{min(tau / 10, 1e-9):.6g}", "TMAX": f"{min(tau / 10, 2e-9):.6g}"}
    release = simulate(folder, "model_release", "model_release.sp", {**common, **timing}, RELEASE_NAMES)
    if not RELEASE < release["t_open"] < RELEASE + 2e-9:
        raise BenchError(f"the reset gate fell through 90% of vdd at {release['t_open']:g} s, "
                         f"not within 2 ns of the release at {RELEASE:g} s")

    # reset off, fd at its released level
    follower_tokens = {"FOLLOWER": FOLLOWER, "FOLLOWER_START": f"{FOLLOWER_START:g}",
                       "FOLLOWER_STOP": f"{FOLLOWER_STOP:g}"}
    read = simulate(folder, "model_read", "model_read.sp",
                    {**common, **follower_tokens, "FD_LEVEL": f"{release['fd_release_v']:.6f}"},
                    ["fd_read_v", "low_col_re", "low_col_im"]
                    + [f"{side}_{name}" for side in ("low", "high") for name in band])
    follower = read_follower(follower_path)
    return extract(reset, read, release, sweep, follower, temperature)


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

"""Pixel reset-noise bench"""

import math
import os
import re
import subprocess
import sys

from model.reset_noise import BOLTZMANN, capacitance, capacitive_current, reset_noise, ktc_noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELLS = ("pixel3t", "column_load", "bias", "sky130_fd_sc_hd__buf_2")

# follower within 0.1% of its DC gain, and column held to about 1% by its 2 pF
LOW_FREQUENCY = 100e3
HIGH_FREQUENCY = 300e6

STEP = 1e-3
STEP_WINDOW = 5
SETTLE = 1e-6

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Named values from an ngspice log, as printed by print or meas; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice output lacks {', '.join(missing)}")
    values = {name: found[name] for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return values


def phasor(values, prefix):
    return complex(values[f"{prefix}_re"], values[f"{prefix}_im"])


def node_capacitance(frequency, values, band):
    """Capacitive part on fd from the probe current and fd voltage of one AC point."""
    current = phasor(values, f"{band}_i")
    voltage = phasor(values, f"{band}_v")
    if voltage == 0:
        raise BenchError(f"no AC voltage on fd at {frequency:g} Hz")
    return capacitance(frequency, capacitive_current(current, voltage), voltage)


def fill(template, tokens):
    with open(os.path.join(ROOT, "benches", template)) as handle:
        text = handle.read()
    for token, value in tokens.items():
        text = text.replace(f"@{token}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: tokens left unfilled: {', '.join(sorted(set(left)))}")
    return text


def simulate(folder, name, template, tokens, names):
    """Write a deck into the run folder, run ngspice on it and read its figures."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(fill(template, tokens))
    print(f"running {name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    return parse_figures(result.stdout, names)


def check_netlist(path):
    with open(path) as handle:
        text = handle.read().lower()
    missing = [cell for cell in CELLS if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M)]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}; the bench needs cell = {list(CELLS)}")


def extract(reset, read, release, temperature):
    """Pixel capacitances, gain, excess factor and both noise figures from the three runs.

    With reset off, fd sees C1 + (1 - Av) C2 while the follower tracks, and C1 + C2
    once the column is held. With reset on and the column held, it sees C1 + C2 + dC.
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

    # excess factor from the reset-on noise
    noise_on = reset["noise_on_v"]
    if noise_on <= 0:
        raise BenchError(f"reset-on noise {noise_on:g} V is not positive")
    rho = noise_on ** 2 * c_on / (BOLTZMANN * temperature)

    # redistribution gain from the release transient
    if abs(release["step_before_v"]) < 0.1 * STEP:
        raise BenchError(f"fd moved {release['step_before_v']:g} V for a {STEP:g} V step before release")
    gain = release["step_after_v"] / release["step_before_v"]

    model = reset_noise(c1, c2, av, dc, rho, temperature)
    transistor = noise_on * gain
    return {"C1_ff": c1 * 1e15,
            "C2_ff": c2 * 1e15,
            "dC_ff": dc * 1e15,
            "c_on_tracking_ff": c_on_tracking * 1e15,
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
    """fd against the reset switch conductance, column held."""
    current = phasor(reset, "low_i")
    voltage = phasor(reset, "low_v")
    conductance = (current / voltage).real
    if conductance <= 0:
        raise BenchError(f"reset switch conductance {conductance:g} S is not positive")
    return node_capacitance(HIGH_FREQUENCY, reset, "high") / conductance


def run(folder, header, netlist, temperature):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    check_netlist(netlist)
    common = {"HEADER": header, "NETLIST": netlist, "LOW": LOW_FREQUENCY, "HIGH": HIGH_FREQUENCY}
    band = ["i_re", "i_im", "v_re", "v_im"]

    # reset on
    reset = simulate(folder, "model_reset", "model_reset.sp", common,
                     ["fd_reset_v", "noise_on_v"] + [f"{side}_{name}" for side in ("low", "high") for name in band])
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
    return extract(reset, read, release, temperature)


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

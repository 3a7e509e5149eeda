#!/usr/bin/env python3
"""Transient-noise check of the pixel's reset release, outside CI.

The model bench takes the reset-on noise from .noise and the release from a
deterministic transient, because ngspice's devices are silent in transient. This
check runs the release itself on noise instead: many copies of the pixel on its
column, each with its own white noise source in series with its reset drain, are
released together, and fd's spread after the release is compared with its spread
at the release. The noise source only stands in for the switch's channel noise, so
the ratio, not the level, is the figure. Copies share the bias; seeds are fixed.

It reads the header and cells of a model-bench run folder (make crossings-model).
"""

import argparse
import concurrent.futures
import math
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.spice import BenchError, parse_figures, run_deck, write_spiceinit  # noqa: E402

# noise source of each copy, in V rms, and the slowest of the follower's time constants
NOISE = 0.02
FOLLOWER_TAU = 80e-9
SETTLE = 0.6e-6
AVERAGE = 100e-9


def noise_statistics(before, after, column):
    """Gain of fd's spread through the release, and the release map fitted to the copies.

    before and column are fd and the column at the release, after is fd once settled,
    one value a copy, each row of copies with its own mean taken off (one row a seed).
    Returns the gain sqrt(sum after^2 / sum before^2), alpha and beta of the fit
    after = alpha before + beta column, the residual's spread over fd's, and the
    column's covariance with fd over fd's power.
    """
    rows = [numpy.asarray(values, dtype=float) for values in (before, after, column)]
    if not (rows[0].shape == rows[1].shape == rows[2].shape) or rows[0].ndim != 2:
        raise ValueError("before, after and column must be rows of equal length")
    if rows[0].shape[1] < 3:
        raise ValueError(f"{rows[0].shape[1]} copies a seed, at least 3 needed")
    if not all(numpy.all(numpy.isfinite(row)) for row in rows):
        raise ValueError("a value is not finite")
    fd, released, col = (row - row.mean(axis=1, keepdims=True) for row in rows)
    fd, released, col = fd.ravel(), released.ravel(), col.ravel()
    power = float(numpy.dot(fd, fd))
    if not power > 0:
        raise ValueError("fd has no spread at the release")

    # fit the release map
    fit, _, rank, _ = numpy.linalg.lstsq(numpy.vstack([fd, col]).T, released, rcond=None)
    if rank < 2:
        raise ValueError("fd and the column at the release do not give two equations")
    residual = released - fit[0] * fd - fit[1] * col
    return {"gain": math.sqrt(float(numpy.dot(released, released)) / power),
            "alpha": float(fit[0]), "beta": float(fit[1]),
            "residual": math.sqrt(float(numpy.dot(residual, residual)) / power),
            "column_share": float(numpy.dot(col, fd)) / power}


def deck(run, copies, step, reset_on, seed):
    """Deck of the copies, released together at reset_on."""
    after = reset_on + SETTLE
    with open(os.path.join(run, "header.spice")) as handle:
        header = handle.read()
    if ".option seed=" not in header:
        raise BenchError(f"{run}/header.spice sets no seed")
    lines = ["Pixel reset release on transient noise", header.replace(".option seed=1", f".option seed={seed}"),
             f'.include "{os.path.abspath(os.path.join(run, "cells.spice"))}"',
             "vdd vdd 0 {vdd}", "vbench bench 0 {vdd}", "vreset reset_source 0 {vrst}",
             f"vrstin rst_source 0 pwl(0 {{vdd}} {reset_on:.6g} {{vdd}} {reset_on + 100e-12:.6g} 0)",
             "vselin sel_source 0 {vdd}", "xselbuf sel_source 0 0 bench bench sel sky130_fd_sc_hd__buf_2",
             "vlowin low_source 0 0", "xlowbuf low_source 0 0 bench bench low sky130_fd_sc_hd__buf_2",
             "xbias low vbn vbc vbp vdd 0 bias",
             "* the reset gate at 90% of vdd marks the release", "vopen open_level 0 {0.9*vdd}"]
    for copy in range(copies):
        lines += [f"rreset{copy} reset_source drain{copy} 50",
                  f"vnoise{copy} drain{copy} vrst{copy} dc 0 trnoise({NOISE} {step:.6g} 0 0)",
                  f"xrstbuf{copy} rst_source 0 0 bench bench rst{copy} sky130_fd_sc_hd__buf_2",
                  f"xload{copy} col{copy} vbn vbc low 0 vdd vdd 0 column_load",
                  f"xpixel{copy} vrst{copy} rst{copy} fd{copy} sel col{copy} vdd 0 pixel3t",
                  f"xphoto{copy} 0 fd{copy} sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8",
                  f"ccol{copy} col{copy} 0 2p"]
    lines += [".control", f"tran {step / 2:.6g} {after + 10e-9:.6g} 0 {step / 2:.6g}",
              "meas tran t_open when v(rst0)=v(open_level) fall=1"]
    for copy in range(copies):
        lines += [f"meas tran before{copy} find v(fd{copy}) at=$&t_open",
                  f"meas tran column{copy} find v(col{copy}) at=$&t_open",
                  f"meas tran after{copy} avg v(fd{copy}) from={after - AVERAGE:.6g} to={after:.6g}",
                  f"print before{copy} column{copy} after{copy}"]
    return "\n".join(lines + ["print t_open", ".endc", ".end"]) + "\n"


def run_seed(run, out, copies, step, reset_on, seed):
    """fd and the column at the release, and fd after it, for each copy of one seed."""
    folder = os.path.abspath(os.path.join(out, f"seed{seed}"))
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    names = [f"{kind}{copy}" for copy in range(copies) for kind in ("before", "column", "after")]
    values = run_deck(folder, "release_noise", deck(run, copies, step, reset_on, seed), names + ["t_open"])
    return ([values[f"before{copy}"] for copy in range(copies)],
            [values[f"after{copy}"] for copy in range(copies)],
            [values[f"column{copy}"] for copy in range(copies)])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="model-bench run folder of one corner, with header.spice and cells.spice")
    parser.add_argument("--out", required=True)
    parser.add_argument("--copies", type=int, default=50)
    parser.add_argument("--seeds", default="1,2,3,4")
    parser.add_argument("--jobs", type=int, default=1, help="seeds run at once, one ngspice each")
    args = parser.parse_args()

    try:
        # time step and reset time from the model bench's reset time constant
        with open(os.path.join(args.run, "command.log")) as handle:
            tau = parse_figures(handle.read(), ["reset_tau_ns"])["reset_tau_ns"] * 1e-9
        if not tau > 0:
            raise BenchError(f"reset time constant {tau:g} s is not positive")
        step = min(max(tau / 10, 0.2e-9), 2e-9)
        reset_on = 8 * max(tau, FOLLOWER_TAU) + 0.3e-6

        seeds = [int(seed) for seed in args.seeds.split(",")]
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            runs = list(pool.map(lambda seed: run_seed(args.run, args.out, args.copies, step, reset_on, seed), seeds))
        figures = noise_statistics(*([run[index] for run in runs] for index in range(3)))
    except (BenchError, OSError, ValueError) as error:
        print(f"check failed: {error}", file=sys.stderr)
        return 1
    print(f"copies = {args.copies * len(seeds)}")
    print(f"noise_step_ns = {step * 1e9:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

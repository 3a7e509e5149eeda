"""Comparator core trip point"""

import os

from meas import offset, waves


def measure(folder):
    print(f"reading {folder}/core.txt")
    table = waves.read_table(os.path.join(folder, "core.txt"), ["ramp_source", "q"])
    up, down = offset.trip_levels(table["time"], table["ramp_source"], table["q"])
    print(f"q rises {up * 1e3:.4f} mV and falls {down * 1e3:.4f} mV from the zeroed level")
    return {
        "trip_mv": (up + down) / 2 * 1e3,
        "trip_up_mv": up * 1e3,
        "trip_down_mv": down * 1e3,
    }


if __name__ == "__main__":
    waves.main(measure)

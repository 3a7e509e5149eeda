"""Comparator core trip point"""

import os

from meas import offset, waves


def measure(folder):
    up, down = offset.read_trips(os.path.join(folder, "core.txt"))
    return {
        "trip_mv": (up + down) / 2 * 1e3,
        "trip_up_mv": up * 1e3,
        "trip_down_mv": down * 1e3,
    }


if __name__ == "__main__":
    waves.main(measure)

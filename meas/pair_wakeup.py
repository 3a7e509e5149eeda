"""Wake-up of the pair from power-down release to both columns' first valid decision"""

import os

import numpy

from meas import wakeup
from meas.waves import check_operating_point, main, read_table

COLUMNS = {"a": "_a", "b": "_b"}
# one readout drives both comparators' switches, and the replicas sit on column a's held tail
SHARED = ["az", "azh", "tail_hold", "tail_bias"]
VECTORS = ["pd", "settle", "vdd"] + SHARED + [name + suffix for suffix in COLUMNS.values() for name in ("q", "col")]


def column_table(table):
    """The pair's record with the shared vectors copied under each column's suffix."""
    columns = dict(table)
    for suffix in COLUMNS.values():
        for name in SHARED:
            columns[name + suffix] = table[name]
    return columns


def measure(folder):
    check_operating_point(os.path.join(folder, "run.log"))
    table = read_table(os.path.join(folder, "pair_wakeup.txt"), VECTORS)
    threshold = 0.5 * float(numpy.median(table["vdd"]))
    return wakeup.measure_table(column_table(table), threshold, COLUMNS)


if __name__ == "__main__":
    main(measure)

"""Synthetic ngspice records for the measurement tests"""


def write(path, table):
    """Write a table as wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + [name for name in table if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")

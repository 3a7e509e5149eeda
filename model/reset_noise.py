"""Pixel reset noise and CDS histograms"""

import math

import numpy

BOLTZMANN = 1.380649e-23


def capacitance(frequency, current, voltage):
    """C(f) = |i| / (2 pi f |v|) at a node driven by an AC current."""
    return abs(current) / (2 * math.pi * frequency * abs(voltage))


def capacitive_current(current, voltage):
    """The part of an AC current in quadrature with the node voltage.

    A conducting reset switch puts a conductance across the node, and its
    in-phase current would otherwise be read as capacitance.
    """
    admittance = complex(current) / complex(voltage)
    return 1j * admittance.imag * complex(voltage)


def sampled_charge_variance(c1, c2, dc, rho, temperature):
    """rho k T (C1 + C2 + dC), the charge held on fd when reset opens."""
    return rho * BOLTZMANN * temperature * (c1 + c2 + dc)


def read_capacitance(c1, c2, av):
    """C1 + (1 - Av) C2, the capacitance on fd once the follower tracks it."""
    return c1 + (1 - av) * c2


def reset_noise(c1, c2, av, dc, rho, temperature):
    """Reset noise voltage on fd after the sampled charge lands on C1 + (1 - Av) C2."""
    return math.sqrt(sampled_charge_variance(c1, c2, dc, rho, temperature)) / read_capacitance(c1, c2, av)


def ktc_noise(c1, c2, av, temperature):
    """kT/C noise on the read capacitance alone."""
    return math.sqrt(BOLTZMANN * temperature / read_capacitance(c1, c2, av))


def cds_histogram(reset_sigma, comparator_sigma, offset, delay, signal=0.1, ramp_slope=1e5,
                  clock=100e6, count=200_000, seed=1):
    """Mean and sigma, in ramp steps, of double-sampled codes from a single-slope conversion.

    Each conversion counts clocks until the ramp, plus the comparator offset and noise,
    passes the level, and the latch decides a delay later. The reset level is converted
    after a fresh reset, so its reset noise is independent of the one in the signal level.
    """
    if count < 2 or count > 10_000_000:
        raise ValueError(f"count {count} is outside 2 to 10000000")
    generator = numpy.random.default_rng(seed)

    # draw both levels
    reset_level = generator.normal(0.0, reset_sigma, count)
    signal_level = signal + generator.normal(0.0, reset_sigma, count)

    # convert each level
    def convert(level):
        threshold = level + offset + generator.normal(0.0, comparator_sigma, count)
        return numpy.floor((threshold / ramp_slope + delay) * clock)

    codes = convert(signal_level) - convert(reset_level)
    return float(numpy.mean(codes)), float(numpy.std(codes))

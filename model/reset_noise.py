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


def follower_share(reset_pole, follower_pole):
    """k = f_f / (f_r + f_f), the part of the reset-on noise power on fd that the column follows.

    With reset on, fd's noise falls off at the reset pole f_r, and the column follows fd
    through the follower's pole f_f. For two single poles the column carries Av k of fd's
    noise in phase with it, and Av^2 k of its power.
    """
    if not (reset_pole > 0 and follower_pole > 0):
        raise ValueError(f"poles {reset_pole:g} and {follower_pole:g} Hz must both be positive")
    return follower_pole / (reset_pole + follower_pole)


def released_reset_noise(c_on, c1, c2, av, dc, rho, temperature, share):
    """Reset noise on fd after release, when the column follows the share k of fd's noise.

    With reset on, fd holds rho kT / c_on. When reset opens, fd keeps the charge
    (C1 + C2 + dC) v_fd - C2 v_col, which then lands on C1 + (1 - Av) C2. On the part of
    the noise that the column misses the charge is (C1 + C2 + dC) v_fd, and on the part
    that it follows, (C1 + (1 - Av) C2 + dC) v_fd:

        v^2 = rho kT / c_on * [(1 - k) (C1 + C2 + dC)^2 + k (C1 + (1 - Av) C2 + dC)^2] / (C1 + (1 - Av) C2)^2

    A hard reset (k = 0, c_on = C1 + C2 + dC) gives the sampled-charge formula.
    """
    if not 0 <= share <= 1:
        raise ValueError(f"follower share {share:g} is outside 0 to 1")
    held = c1 + c2 + dc
    tracking = read_capacitance(c1, c2, av) + dc
    charge = rho * BOLTZMANN * temperature / c_on * ((1 - share) * held ** 2 + share * tracking ** 2)
    return math.sqrt(charge) / read_capacitance(c1, c2, av)


def follower_pole(frequencies, gains):
    """Follower's pole, where |col/fd| with reset off falls 3 dB below its value at the sweep's start."""
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise ValueError(f"{len(frequencies)} frequencies for {len(gains)} gains")
    target = abs(gains[0]) / math.sqrt(2)
    if not target > 0:
        raise ValueError("no follower gain at the sweep's start")

    # walk up the sweep to the first crossing
    previous = None
    for frequency, gain in zip(frequencies, gains):
        magnitude = abs(gain)
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(magnitude) and magnitude > 0):
            raise ValueError(f"sweep point {frequency} Hz, gain {magnitude} is not usable")
        if previous is not None:
            low_frequency, low = previous
            if frequency <= low_frequency:
                raise ValueError(f"sweep frequency {frequency:g} Hz does not rise")
            if low >= target > magnitude:
                share = math.log(low / target) / math.log(low / magnitude)
                return math.exp(math.log(low_frequency) + share * math.log(frequency / low_frequency))
        previous = (frequency, magnitude)
    raise ValueError(f"follower gain stays above {target:g} up to {previous[0]:g} Hz")


def reset_pole(frequencies, admittances, conductance):
    """Pole of the reset switch on fd, and the capacitive part of fd there.

    The pole is where 2 pi f C(f) meets the switch conductance. Below the follower's
    pole fd sees C1 + (1 - Av) C2 + dC, above it C1 + C2 + dC, so a soft reset with its
    pole below the follower's samples its charge on the smaller value.
    """
    if not conductance > 0:
        raise ValueError(f"reset switch conductance {conductance:g} S is not positive")
    if len(frequencies) < 2 or len(frequencies) != len(admittances):
        raise ValueError(f"{len(frequencies)} frequencies for {len(admittances)} admittances")

    # walk up the sweep to the first crossing
    previous = None
    for frequency, admittance in zip(frequencies, admittances):
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"sweep frequency {frequency} is not positive")
        if previous is not None and frequency <= previous[0]:
            raise ValueError(f"sweep frequency {frequency:g} Hz does not rise")
        node = complex(admittance).imag / (2 * math.pi * frequency)
        if not (math.isfinite(node) and node > 0):
            raise ValueError(f"capacitive part {node:g} F at {frequency:g} Hz is not positive")
        if previous is not None:
            low_frequency, low_node = previous
            low = 2 * math.pi * low_frequency * low_node
            high = 2 * math.pi * frequency * node
            if low <= conductance <= high:
                share = math.log(conductance / low) / math.log(high / low) if high > low else 0.0
                pole = math.exp(math.log(low_frequency) + share * math.log(frequency / low_frequency))
                return pole, low_node + share * (node - low_node)
        elif 2 * math.pi * frequency * node > conductance:
            raise ValueError(f"reset pole lies below the sweep, which starts at {frequency:g} Hz")
        previous = (frequency, node)
    raise ValueError(f"reset pole lies above the sweep, which ends at {previous[0]:g} Hz")


def ktc_noise(c1, c2, av, temperature):
    """kT/C noise on the read capacitance alone."""
    return math.sqrt(BOLTZMANN * temperature / read_capacitance(c1, c2, av))


def cds_codes(reset_sigma, comparator_sigma, offset, delay, signal=0.1, ramp_slope=1e5,
              clock=100e6, count=200_000, seed=1):
    """Double-sampled codes, in ramp steps, of a single-slope conversion of each level.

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

    return convert(signal_level) - convert(reset_level)


def cds_histogram(reset_sigma, comparator_sigma, offset, delay, signal=0.1, ramp_slope=1e5,
                  clock=100e6, count=200_000, seed=1):
    """Mean and sigma, in ramp steps, of double-sampled codes from a single-slope conversion."""
    codes = cds_codes(reset_sigma, comparator_sigma, offset, delay, signal=signal,
                      ramp_slope=ramp_slope, clock=clock, count=count, seed=seed)
    return float(numpy.mean(codes)), float(numpy.std(codes))

import math

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class NoiseError(ValueError):
    pass


def thermal_density(resistance, celsius):
    """Open-circuit thermal noise of a resistance, in V/rtHz."""
    if not (math.isfinite(resistance) and resistance >= 0):
        raise NoiseError(f"resistance {resistance!r} must be zero or positive")
    if not (math.isfinite(celsius) and celsius > -KELVIN):
        raise NoiseError(f"temperature {celsius!r} C is below absolute zero")
    return math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * resistance)


def resistor_noise_ratio(output_noise, impedance, celsius):
    """Simulated noise of a lone resistor over the 4kT Re(Z) it must make, in power.

    output_noise is the .noise density across the resistor and impedance its complex
    small-signal impedance at the same frequency, so a parasitic capacitance cancels out.
    """
    resistance = complex(impedance).real
    if not (math.isfinite(output_noise) and output_noise >= 0):
        raise NoiseError(f"noise density {output_noise!r} must be zero or positive")
    if not resistance > 0:
        raise NoiseError(f"impedance {impedance!r} has no positive real part")
    return (output_noise / thermal_density(resistance, celsius)) ** 2


def remove_source(total, source):
    """Input noise density with the source resistance noise taken out in power."""
    if not (math.isfinite(total) and math.isfinite(source)) or total < 0 or source < 0:
        raise NoiseError(f"densities {total!r} and {source!r} must be finite and not negative")
    if source > total:
        raise NoiseError(f"source noise {source:.4g} exceeds the total {total:.4g}")
    return math.sqrt(total**2 - source**2)

"""Mismatched loads: a resistor behind a lossless 50 ohm line.

This is the load of a ruggedness test, where a mismatch standard sits behind
a phase shifter. The resistor sets |Gamma| and the line's length its phase at
f0, and at the n-th harmonic the line turns Gamma n times as far.
"""

import cmath
import math
from dataclasses import dataclass

Z0 = 50.0
F0 = 850e6
PHASES = 8
GRID_MAGNITUDES = (1 / 6, 1 / 3, 1 / 2)


class MismatchError(Exception):
    """A load that this form can't present."""


@dataclass(frozen=True)
class Mismatch:
    magnitude: float    # |Gamma| at f0
    phase_deg: float    # angle of Gamma at f0

    def __post_init__(self):
        if not (math.isfinite(self.magnitude) and 0 <= self.magnitude < 1):
            raise MismatchError(f"|Gamma| = {self.magnitude} is not in [0, 1)")
        if not math.isfinite(self.phase_deg):
            raise MismatchError("the phase of Gamma is not finite")

    @property
    def resistance(self):
        return Z0 * (1 + self.magnitude) / (1 - self.magnitude)

    @property
    def line_deg(self):
        """Electrical length at f0, in (0, 180].

        Gamma at the line's input is Gamma_R exp(-2j phi), so phi = -theta / 2
        modulo a half wave. Zero length is taken as a half wave, which is the
        same load at every harmonic and keeps the line's delay away from zero.
        """
        length = (-self.phase_deg / 2) % 180.0
        return 180.0 if math.isclose(length, 0.0, abs_tol=1e-9) or math.isclose(length, 180.0) else length

    def delay_s(self, f0=F0):
        return self.line_deg / 360.0 / f0

    def gamma(self, frequency, f0=F0):
        """Reflection coefficient at the line's input, at any frequency."""
        return self.magnitude * cmath.exp(-2j * 2 * math.pi * frequency * self.delay_s(f0))

    def impedance(self, frequency, f0=F0):
        gamma = self.gamma(frequency, f0)
        return Z0 * (1 + gamma) / (1 - gamma)

    @property
    def label(self):
        return f"{self.magnitude:.3f}@{self.phase_deg:g}"


def phases(count=PHASES):
    return [360.0 * index / count for index in range(count)]


def ring(magnitude, count=PHASES):
    return [Mismatch(magnitude, phase) for phase in phases(count)]


def grid(magnitudes=GRID_MAGNITUDES, count=PHASES):
    """The centre, then each ring in rising |Gamma|."""
    points = [Mismatch(0.0, 0.0)]
    for magnitude in magnitudes:
        points.extend(ring(magnitude, count))
    return points


def vswr(magnitude):
    return (1 + magnitude) / (1 - magnitude)

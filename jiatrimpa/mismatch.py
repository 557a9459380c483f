"""Mismatched loads, as an impedance tuner sets them at f0.

Each load is a resistor in series with an inductor or a capacitor, which
gives the wanted reflection coefficient at f0. The harmonics see whatever the
same two elements give there, and impedance() returns that, so the model and
the transistor benches see the same load at every harmonic. A lossless line
behind a resistor would turn the phase with frequency as a phase shifter
does, but ngspice's lossless line stalled the time step of the amplifier's
transient at multiples of its delay (0.59 ns line, ff_cold), so lumped
elements are used.
"""

import cmath
import math
from dataclasses import dataclass

Z0 = 50.0
F0 = 850e6
PHASES = 8
GRID_MAGNITUDES = (1 / 6, 1 / 3, 1 / 2)

# Below this reactance at f0 the load is taken as a plain resistor.
REACTANCE_FLOOR_OHM = 1e-6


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
    def gamma_f0(self):
        return cmath.rect(self.magnitude, math.radians(self.phase_deg))

    @property
    def impedance_f0(self):
        gamma = self.gamma_f0
        return Z0 * (1 + gamma) / (1 - gamma)

    @property
    def resistance(self):
        return self.impedance_f0.real

    @property
    def reactance(self):
        """Reactance at f0, zero below the floor."""
        reactance = self.impedance_f0.imag
        return 0.0 if abs(reactance) < REACTANCE_FLOOR_OHM else reactance

    def inductance(self, f0=F0):
        return self.reactance / (2 * math.pi * f0) if self.reactance > 0 else 0.0

    def capacitance(self, f0=F0):
        return -1 / (2 * math.pi * f0 * self.reactance) if self.reactance < 0 else 0.0

    def impedance(self, frequency, f0=F0):
        """The series elements' impedance at any frequency; at DC a capacitive load is open."""
        if frequency < 0:
            raise MismatchError(f"frequency {frequency} is negative")
        omega = 2 * math.pi * frequency
        if self.reactance > 0:
            return complex(self.resistance, omega * self.inductance(f0))
        if self.reactance < 0:
            if frequency == 0:
                return complex(math.inf, 0.0)
            return complex(self.resistance, -1 / (omega * self.capacitance(f0)))
        return complex(self.resistance, 0.0)

    def admittance(self, frequency, f0=F0):
        impedance = self.impedance(frequency, f0)
        return 0j if math.isinf(impedance.real) else 1 / impedance

    def gamma(self, frequency, f0=F0):
        impedance = self.impedance(frequency, f0)
        if math.isinf(impedance.real):
            return 1 + 0j
        return (impedance - Z0) / (impedance + Z0)

    def spice(self, name, node, ground="0", f0=F0):
        """Element lines from node to ground: the resistor, then the inductor or capacitor."""
        middle = f"{name}_mid"
        lines = [f"r{name} {node} {middle if self.reactance else ground} {self.resistance:.9g}"]
        if self.reactance > 0:
            lines.append(f"l{name} {middle} {ground} {self.inductance(f0):.9g}")
        elif self.reactance < 0:
            lines.append(f"c{name} {middle} {ground} {self.capacitance(f0):.9g}")
        return lines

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

"""Edwards-Sinsky stability factor and gain from two-port S-parameters."""

from collections import namedtuple

import numpy as np

from jiatrimpa.spicedata import SpiceDataError, read_touchstone

StabilitySummary = namedtuple(
    "StabilitySummary", "mu_min mu_frequency gain_db gain_frequency s11_db"
)


def edwards_sinsky_mu(s):
    """mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) for S of shape (..., 2, 2).

    mu > 1 is the necessary and sufficient condition for unconditional stability.
    """
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise ValueError(f"expected S matrices of shape (..., 2, 2), found {s.shape}")
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def worst_mu(frequency, s, f_low, f_high):
    """Least mu over f_low <= f <= f_high, and the frequency where it occurs."""
    frequency = np.asarray(frequency, dtype=float)
    mu = edwards_sinsky_mu(s)
    if mu.shape != frequency.shape:
        raise ValueError("one S matrix is needed per frequency point")
    if f_low > f_high:
        raise ValueError(f"empty band {f_low} Hz to {f_high} Hz")

    band = np.nonzero((frequency >= f_low) & (frequency <= f_high))[0]
    if len(band) == 0:
        raise ValueError(f"no frequency point between {f_low} Hz and {f_high} Hz")
    if not np.all(np.isfinite(mu[band])):
        raise ValueError("mu is not finite inside the band")

    worst = band[np.argmin(mu[band])]
    return float(mu[worst]), float(frequency[worst])


def magnitude_db(frequency, s, f, row, column):
    """|S[row, column]| in dB at f, interpolated linearly in dB between the two neighbouring points.

    A frequency outside the data is an error rather than an extrapolation, and
    so is a magnitude of exactly zero, which no simulated port gives.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != frequency.shape + (2, 2):
        raise ValueError("one S matrix is needed per frequency point")
    if not frequency.min() <= f <= frequency.max():
        raise ValueError(
            f"{f} Hz is outside the data ({frequency.min()} Hz to {frequency.max()} Hz)"
        )

    order = np.argsort(frequency)
    with np.errstate(divide="ignore"):
        value_db = 20 * np.log10(np.abs(s[order, row, column]))
    result = float(np.interp(f, frequency[order], value_db))
    if not np.isfinite(result):
        raise ValueError(f"S{row + 1}{column + 1} is zero or not finite near {f} Hz")
    return result


def gain_db(frequency, s, f):
    """|S21| in dB at f."""
    return magnitude_db(frequency, s, f, 1, 0)


def s11_db(frequency, s, f):
    """|S11| in dB at f."""
    return magnitude_db(frequency, s, f, 0, 0)


def check_band(frequency, f_low, f_high, tolerance=1e-6):
    """Raise ValueError unless the data reaches both band edges."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() > f_low * (1 + tolerance) or frequency.max() < f_high * (1 - tolerance):
        raise ValueError(
            f"the data ({frequency.min():.6g} Hz to {frequency.max():.6g} Hz) does not cover "
            f"the band {f_low:.6g} Hz to {f_high:.6g} Hz"
        )


def stability_summary(path, f_low, f_high, f_gain):
    """Worst mu over a band, and |S21| and |S11| (dB) at f_gain, from a Touchstone file.

    The file must reach both band edges, because a worst case outside the
    data would otherwise go unseen.
    """
    network = read_touchstone(path)
    try:
        check_band(network.f, f_low, f_high)
        mu_min, mu_frequency = worst_mu(network.f, network.s, f_low, f_high)
        gain = gain_db(network.f, network.s, f_gain)
        reflection = s11_db(network.f, network.s, f_gain)
    except ValueError as error:
        raise SpiceDataError(f"{path}: {error}") from None
    return StabilitySummary(mu_min, mu_frequency, gain, float(f_gain), reflection)

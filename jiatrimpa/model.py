"""Quasi-static model of the amplifier: compression, efficiency, trim error and noise floor."""

import cmath
import math
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

from jiatrimpa import mismatch as mismatches
from jiatrimpa import powersweep, trim
from jiatrimpa.spicedata import SpiceDataError, read_wrdata, run_deck

F0 = 850e6
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
POINTS = 256
SWEEP_START_DBM = -40.0
SWEEP_FINE_DBM = -20.0
SWEEP_STOP_DBM = 6.0
SWEEP_COARSE_STEP_DB = 1.0
SWEEP_STEP_DB = 0.25
HARMONICS = 5
DAMPING = 0.5
MIN_DAMPING = 0.01
DAMPING_RISE = 1.05
STOP_COMPRESSION_DB = 4.0
CONVERGED_V = 1e-7
ITERATIONS = 2000


class ModelError(Exception):
    """The model's block data are missing or garbled, or its equations have no solution."""


# block data

@dataclass(frozen=True)
class DeviceTable:
    """Drain current of a device on a grid of gate and drain voltage."""

    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        if self.vgs.ndim != 1 or self.vds.ndim != 1 or len(self.vgs) < 4 or len(self.vds) < 4:
            raise ModelError("a device table needs at least 4 gate and 4 drain voltages")
        if np.any(np.diff(self.vgs) <= 0) or np.any(np.diff(self.vds) <= 0):
            raise ModelError("a device table's voltages must rise strictly")
        if self.current.shape != (len(self.vgs), len(self.vds)):
            raise ModelError(
                f"the device table has {self.current.shape} currents for "
                f"{len(self.vgs)} gate and {len(self.vds)} drain voltages"
            )
        if not np.all(np.isfinite(self.current)):
            raise ModelError("the device table holds a non-finite current")
        object.__setattr__(self, "spline", RectBivariateSpline(self.vgs, self.vds, self.current))

    def __call__(self, vgs, vds):
        """Bicubic spline through the grid, with voltages held inside it.

        Bilinear interpolation has a slope that jumps at every grid line, which
        the harmonic solution reads as gain expansion of up to 0.2 dB at
        20 mV steps.
        """
        vgs = np.clip(vgs, self.vgs[0], self.vgs[-1])
        vds = np.clip(vds, self.vds[0], self.vds[-1])
        return self.spline.ev(vgs, vds)

    def transconductance(self, vgs, vds, step=1e-3):
        return float((self(vgs + step, vds) - self(vgs - step, vds)) / (2 * step))

    def output_conductance(self, vgs, vds, step=1e-2):
        return float((self(vgs, vds + step) - self(vgs, vds - step)) / (2 * step))


def read_table(path, drain, gate, current, sign):
    """A DC sweep with the drain voltage inner and the gate voltage outer, as a DeviceTable."""
    try:
        data = read_wrdata(path, [drain, gate, current])
    except SpiceDataError as error:
        raise ModelError(str(error)) from None
    return _grid(path, data[drain], data[gate], sign * data[current])


def _grid(path, vds_all, vgs_all, values):
    vgs = np.unique(np.round(vgs_all, 9))
    vds = np.unique(np.round(vds_all, 9))
    if len(vgs) * len(vds) != len(values):
        raise ModelError(
            f"{path}: {len(values)} points do not fill a grid of {len(vgs)} gate and "
            f"{len(vds)} drain voltages"
        )
    if not np.allclose(vds_all.reshape(len(vgs), len(vds)), vds[None, :], atol=1e-6):
        raise ModelError(f"{path}: the drain voltage is not the inner sweep")
    return DeviceTable(vgs, vds, values.reshape(len(vgs), len(vds)))


def read_array_table(path):
    # The source of vds draws the drain current through itself, so it reads negative.
    return read_table(path, "v(drain)", "v(gate)", "i(vds)", -1.0)


def read_driver_table(path):
    return read_table(path, "v(supply)", "v(ibias)", "ichannel", 1.0)


CHARGE_NAMES = ["qgate", "qdrain", "cjunction"]


def read_charge_tables(path, drain, gate):
    """Gate and drain charge of a channel over the same grid as its current.

    The drain's charge holds its junction's, integrated from 0 V over the
    junction capacitance that the sweep gives at each drain voltage.
    """
    try:
        data = read_wrdata(path, [drain, gate, *CHARGE_NAMES])
    except SpiceDataError as error:
        raise ModelError(str(error)) from None
    gate_table = _grid(path, data[drain], data[gate], data["qgate"])
    drain_table = _grid(path, data[drain], data[gate], data["qdrain"])
    junction = _grid(path, data[drain], data[gate], data["cjunction"])
    if np.any(junction.current < 0):
        raise ModelError(f"{path}: a junction capacitance is negative")
    steps = np.diff(junction.vds)
    charge = np.concatenate([np.zeros((len(junction.vgs), 1)), np.cumsum(
        (junction.current[:, 1:] + junction.current[:, :-1]) / 2 * steps, axis=1)], axis=1)
    return gate_table, DeviceTable(drain_table.vgs, drain_table.vds, drain_table.current + charge)


def read_array_charges(path):
    return read_charge_tables(path, "v(drain)", "v(gate)")


def read_driver_charges(path):
    return read_charge_tables(path, "v(supply)", "v(ibias)")


def array_fingers(netlist, cell="jtp_out", gate="gate", nodes=("drain", "src")):
    """Output fingers of the array in a netlist: instance names, each with True where the
    finger is drawn drain first."""
    fingers = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5:
            drain, finger_gate, source = words[1:4]
            if finger_gate == gate and {drain, source} == set(nodes):
                fingers.append((keyword, drain == nodes[0]))
    if not fingers:
        raise ModelError(f"{netlist}: no fingers of {cell} between {nodes[0]} and {nodes[1]}")
    return fingers


ARRAY_DEVICE = "msky130_fd_pr__nfet_g5v0d10v5"


def finger_lines(fingers, instance="xout"):
    """save and let lines of the array deck that sum the fingers' charges."""
    saves, sums = [], ["let qgate = 0 * v(drain)", "let qdrain = 0 * v(drain)",
                       "let cjunction = 0 * v(drain)"]
    for name, drain_first in fingers:
        device = f"@m.{instance}.{name}.{ARRAY_DEVICE}"
        junction = "capbd" if drain_first else "capbs"
        saves.append(f"save {device}[qg] {device}[qd] {device}[{junction}]")
        sums += [f"let qgate = qgate + {device}[qg]", f"let qdrain = qdrain + {device}[qd]",
                 f"let cjunction = cjunction + {device}[{junction}]"]
    return "\n".join(saves), "\n".join(sums)


def read_diode_table(path, voltage_name, current_name, name):
    """A diode-connected device: current against its one voltage, the same at any drain."""
    try:
        data = read_wrdata(path, [voltage_name, current_name])
    except SpiceDataError as error:
        raise ModelError(str(error)) from None
    voltage = data[voltage_name]
    if np.any(np.diff(voltage) <= 0):
        raise ModelError(f"{path}: the {name} voltage must rise strictly")
    current = -data[current_name]
    drains = np.linspace(0.0, 10.0, 4)
    return DeviceTable(voltage, drains, np.repeat(current[:, None], len(drains), axis=1))


def read_replica_table(path):
    return read_diode_table(path, "v(rep)", "i(vrep)", "replica")


def read_bias_table(path):
    """The driver's bias diode, whose source of vgs feeds it alone while the driver's drain is at 0 V."""
    return read_diode_table(path, "v(ibias)", "i(vgs)", "bias diode")


BODY_STEP_V = 0.02


def read_body(up_path, down_path, voltage, current, sign):
    """g_mb against gate voltage, from DC sweeps with the body above and below the source."""
    try:
        up = read_wrdata(up_path, [voltage, current])
        down = read_wrdata(down_path, [voltage, current])
    except SpiceDataError as error:
        raise ModelError(str(error)) from None
    gate = up[voltage]
    if len(gate) < 4 or np.any(np.diff(gate) <= 0):
        raise ModelError(f"{up_path}: the gate voltage must rise strictly over at least 4 points")
    if len(down[voltage]) != len(gate) or not np.allclose(down[voltage], gate, atol=1e-6):
        raise ModelError(f"{down_path}: the gate voltages differ from {Path(up_path).name}")
    return gate, sign * (up[current] - down[current]) / (2 * BODY_STEP_V)


def body_coefficient(body, device_table, gate, drain):
    """g_mb / g_m at a bias, g_mb read from its sweep and g_m from the table."""
    voltages, conductance = body
    if not voltages[0] <= gate <= voltages[-1]:
        raise ModelError(f"gate bias {gate:.4g} V lies outside the body sweep")
    gm = device_table.transconductance(gate, drain)
    if not gm > 0:
        raise ModelError(f"g_m {gm:g} S at {gate:.4g} V, so no body coefficient")
    ratio = float(np.interp(gate, voltages, conductance)) / gm
    if not 0 <= ratio < 1:
        raise ModelError(f"body coefficient {ratio:.3g} at {gate:.4g} V lies outside 0 to 1")
    return ratio


def read_values(path, wanted):
    """A file of 'name value' lines, as the decks echo them. Every wanted name must be there."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise ModelError(f"{path} line {number}: expected 'name value', found '{line}'")
        try:
            value = float(parts[1])
        except ValueError:
            raise ModelError(f"{path} line {number}: not a number: '{parts[1]}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path} line {number}: non-finite value")
        if parts[0] in values:
            raise ModelError(f"{path} line {number}: {parts[0]} given twice")
        values[parts[0]] = value
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return values


# embedding

PORTS = ("gs", "ds")


@dataclass(frozen=True)
class Device:
    """A channel of the amplifier: its DC table and its operating point.

    A device with a body coefficient reads its table at v_gs + body v_bs, and
    its gate bias holds that sum at the operating point.
    """

    name: str
    table: DeviceTable
    gate_bias: float
    drain_bias: float
    body: float = 0.0      # g_mb / g_m, for a source that is not the body
    charges: tuple = None  # gate and drain charge tables

    # read once, because the harmonic solution asks for them at every iteration
    @cached_property
    def bias_current(self):
        return float(self.table(self.gate_bias, self.drain_bias))

    @cached_property
    def gm(self):
        return self.table.transconductance(self.gate_bias, self.drain_bias)

    @cached_property
    def gds(self):
        return self.table.output_conductance(self.gate_bias, self.drain_bias)

    @cached_property
    def charge_bias(self):
        """Charges and their slopes at the bias: (Q, dQ/dv_gs, dQ/dv_ds) for gate and drain."""
        return tuple((float(table(self.gate_bias, self.drain_bias)),
                      table.transconductance(self.gate_bias, self.drain_bias),
                      table.output_conductance(self.gate_bias, self.drain_bias))
                     for table in self.charges)


@dataclass(frozen=True)
class Embedding:
    """Small-signal responses of the amplifier at its bias, at DC and each harmonic of f0.

    Rows are the observed voltages: v_gs and v_ds of each device, the load,
    then the probes (node voltages to ground that no device reads).
    drive[n] is the response to 1 V open circuit at the source,
    current[n][:, k] the response to 1 A drawn from drain to source beside
    device k, load[n] the response to 1 A into the load node and
    gate[n][:, k] the response to 1 A drawn from gate to source beside
    device k, each with every device linearised as the simulator sees it.
    """

    devices: tuple
    drive: np.ndarray      # (harmonics + 1, rows)
    current: np.ndarray    # (harmonics + 1, rows, devices)
    load: np.ndarray = None    # (harmonics + 1, rows)
    probes: tuple = ()
    gate: np.ndarray = None    # (harmonics + 1, rows, devices)

    def __post_init__(self):
        rows = 2 * len(self.devices) + 1 + len(self.probes)
        if self.drive.ndim != 2 or self.drive.shape[1] != rows:
            raise ModelError(f"the drive response needs {rows} rows")
        if self.current.shape != (self.drive.shape[0], rows, len(self.devices)):
            raise ModelError(
                f"the current response has shape {self.current.shape}, expected "
                f"{(self.drive.shape[0], rows, len(self.devices))}"
            )
        if self.load is not None and self.load.shape != self.drive.shape:
            raise ModelError(
                f"the load response has shape {self.load.shape}, expected {self.drive.shape}"
            )
        if self.gate is not None and self.gate.shape != self.current.shape:
            raise ModelError(
                f"the gate response has shape {self.gate.shape}, expected {self.current.shape}"
            )
        responses = [self.drive, self.current] + [
            values for values in (self.load, self.gate) if values is not None]
        if not all(np.all(np.isfinite(values)) for values in responses):
            raise ModelError("the small-signal responses hold a non-finite value")

    @property
    def harmonics(self):
        return self.drive.shape[0] - 1

    def row(self, device, port):
        return 2 * device + PORTS.index(port)

    @property
    def load_row(self):
        return 2 * len(self.devices)

    def probe_row(self, name):
        if name not in self.probes:
            raise ModelError(f"the block runs hold no {name} voltage")
        return self.load_row + 1 + self.probes.index(name)


@dataclass(frozen=True)
class Blocks:
    """Everything the model takes from the block runs at one corner and setting.

    load_admittance holds Y_L at DC and each harmonic, and None stands for the
    50 ohm load that the block runs see.
    """

    vdd: float
    vdd18: float
    embedding: Embedding
    output: int            # index of the output array among the devices
    noise_v2_hz: float = math.nan
    load_admittance: tuple = None
    supply_a: float = math.nan      # from the 3.3 V rail at the bias point
    supply18_a: float = math.nan    # from the 1.8 V rail at the bias point
    drain_v: float = math.nan       # drain pin to ground at the bias point
    driver: int = None              # index of the driver among the devices

    def admittances(self):
        if self.load_admittance is None:
            return np.full(self.embedding.harmonics + 1, 1 / LOAD_OHM, dtype=complex)
        return np.asarray(self.load_admittance, dtype=complex)

    def load_power(self, voltages, harmonic):
        """Power into the load at one harmonic, |V_L|^2 Re(Y_L) / 2."""
        conductance = self.admittances()[harmonic].real
        return abs(voltages[harmonic, self.embedding.load_row]) ** 2 * conductance / 2


# equations

def open_circuit_amplitude(available_dbm, source_ohm=SOURCE_OHM):
    """Peak open-circuit voltage of a source with this available power, P_av = V^2 / 8 R."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (available_dbm / 10))


def dbm(watts):
    if not watts > 0:
        raise ModelError(f"power {watts:g} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


@dataclass(frozen=True)
class Solution:
    voltages: np.ndarray   # (harmonics + 1, rows), deviations from the bias
    currents: np.ndarray   # (devices,) mean drain current of each device


def harmonic_solution(embedding, drive, start=None, points=POINTS):
    """Node voltages at DC and each harmonic for an open-circuit drive amplitude.

    Each channel's current i(v_gs, v_ds) is read from its table over one cycle,
    with v_gs + (g_mb / g_m) v_bs in place of v_gs where the source is not
    the body. What it draws beyond its linear part g_m v_gs + g_mb v_bs +
    g_ds v_ds is fed back
    through the embedding, whose responses already hold that linear part:

        V[n] = drive H[n] + sum_k Z_k[n] R_k[n] + sum_k G_k[n] S_k[n]

    with R_k[n] the n-th harmonic of the excess current of device k. A device
    with charge tables adds j n w0 times the excess of its drain charge to
    R_k[n], and draws j n w0 times the excess of its gate charge from its
    gate (S_k[n], through the gate responses G_k). Damped iteration from the
    previous drive's solution.
    """
    harmonics = embedding.harmonics
    theta = 2 * math.pi * np.arange(points) / points
    rotors = np.exp(1j * np.outer(np.arange(harmonics + 1), theta))
    linear = np.zeros_like(embedding.drive)
    linear[1] = drive * embedding.drive[1]
    voltages = linear.copy() if start is None else start.copy()

    def wave(row):
        values = voltages[:, row]
        return values[0].real + np.real(values[1:, None] * rotors[1:]).sum(axis=0)

    body_row = None
    if any(device.body for device in embedding.devices):
        body_row = embedding.probe_row("body")
    charged = any(device.charges for device in embedding.devices)
    if charged and embedding.gate is None:
        raise ModelError("a device has charge tables but the block runs hold no gate responses")
    derivative = 2j * math.pi * F0 * np.arange(1, harmonics + 1)

    def excess_charge(table, bias, vgs, vds, gate_bias, drain_bias):
        charge, slope_gs, slope_ds = bias
        extra = table(gate_bias + vgs, drain_bias + vds) - charge - slope_gs * vgs - slope_ds * vds
        return derivative * 2 * np.mean(extra[None, :] * np.conj(rotors[1:]), axis=1)

    damping, last_change = DAMPING, math.inf
    for _ in range(ITERATIONS):
        excess = np.zeros((harmonics + 1, len(embedding.devices)), dtype=complex)
        gate_excess = np.zeros_like(excess)
        means = []
        for index, device in enumerate(embedding.devices):
            vgs = wave(embedding.row(index, "gs"))
            if device.body:
                vgs = vgs + device.body * wave(body_row)
            vds = wave(embedding.row(index, "ds"))
            current = device.table(device.gate_bias + vgs, device.drain_bias + vds)
            means.append(float(np.mean(current)))
            extra = current - device.bias_current - device.gm * vgs - device.gds * vds
            excess[0, index] = np.mean(extra)
            excess[1:, index] = 2 * np.mean(extra[None, :] * np.conj(rotors[1:]), axis=1)
            if device.charges:
                gate_charge, drain_charge = device.charges
                gate_bias, drain_bias = device.charge_bias
                gate_excess[1:, index] = excess_charge(gate_charge, gate_bias, vgs, vds,
                                                       device.gate_bias, device.drain_bias)
                excess[1:, index] += excess_charge(drain_charge, drain_bias, vgs, vds,
                                                   device.gate_bias, device.drain_bias)
        target = linear + np.einsum("nrk,nk->nr", embedding.current, excess)
        if charged:
            target = target + np.einsum("nrk,nk->nr", embedding.gate, gate_excess)
        change = float(np.max(np.abs(target - voltages)))
        if change < CONVERGED_V:
            return Solution(voltages, np.array(means))
        # A step that grew the miss was too long, so later steps are shortened.
        # Steps that shrink it lengthen again slowly, because one early miss
        # otherwise leaves the rest of the solution crawling.
        if change > last_change:
            damping = max(damping / 2, MIN_DAMPING)
        else:
            damping = min(damping * DAMPING_RISE, DAMPING)
        last_change = change
        voltages = voltages + damping * (target - voltages)
    raise ModelError(f"the harmonic solution did not settle at a drive of {drive:.4g} V")


@dataclass(frozen=True)
class DrivePoint:
    available_dbm: float
    pout_dbm: float
    gain_db: float
    phase_deg: float
    drain_efficiency_pct: float
    mean_current_ma: float
    swing_v: float


def drive_points(blocks, levels_dbm):
    """AM-AM and AM-PM at each available power, in rising order, until 4 dB of compression."""
    embedding = blocks.embedding
    points = []
    start = None
    for level in levels_dbm:
        if points and points[0].gain_db - points[-1].gain_db > STOP_COMPRESSION_DB:
            break
        drive = open_circuit_amplitude(level)
        solution = harmonic_solution(embedding, drive, start)
        start = solution.voltages
        load = solution.voltages[1, embedding.load_row]
        p_load = blocks.load_power(solution.voltages, 1)
        mean = solution.currents[blocks.output]
        pout = dbm(p_load)
        points.append(DrivePoint(
            available_dbm=float(level),
            pout_dbm=pout,
            gain_db=pout - float(level),
            phase_deg=math.degrees(cmath.phase(load)),
            drain_efficiency_pct=100 * p_load / (blocks.vdd * mean),
            mean_current_ma=mean * 1e3,
            swing_v=abs(solution.voltages[1, embedding.row(blocks.output, "gs")]),
        ))
    return points


@dataclass(frozen=True)
class Compression:
    p1db_dbm: float
    psat_dbm: float
    eff_sat_pct: float
    gain_db: float
    p1db_input_dbm: float
    points: list


def crossing(levels, values, target):
    """First input level where values reach target, linearly interpolated, or None."""
    for index in range(1, len(values)):
        if values[index] >= target:
            low, high = values[index - 1], values[index]
            return levels[index - 1] + (target - low) / (high - low) * (levels[index] - levels[index - 1])
    return None


def sweep_levels():
    """Input levels of the model's sweep: 1 dB steps up to -20 dBm, then 0.25 dB steps.

    Below -20 dBm the amplifier is linear at every corner (its 1 dB point
    lies near -13 dBm at the lowest), and the levels there only carry the
    solution up, so they can be sparse.
    """
    coarse = np.arange(SWEEP_START_DBM, SWEEP_FINE_DBM, SWEEP_COARSE_STEP_DB)
    fine = np.arange(SWEEP_FINE_DBM, SWEEP_STOP_DBM + SWEEP_STEP_DB / 2, SWEEP_STEP_DB)
    return np.concatenate([coarse, fine])


def compression(blocks, levels_dbm=None):
    """The 1 dB and 3 dB points against the gain at the lowest level."""
    if levels_dbm is None:
        levels_dbm = sweep_levels()
    points = drive_points(blocks, levels_dbm)
    levels = np.array([point.available_dbm for point in points])
    gain = np.array([point.gain_db for point in points])
    lost = gain[0] - gain
    p1db_in = crossing(levels, lost, 1.0)
    sat_in = crossing(levels, lost, 3.0)
    if p1db_in is None or sat_in is None:
        raise ModelError(
            f"the model compresses only {lost.max():.2f} dB up to {levels[-1]:.1f} dBm available"
        )

    def at(level, name):
        return float(np.interp(level, levels, [getattr(point, name) for point in points]))

    return Compression(
        p1db_dbm=at(p1db_in, "pout_dbm"),
        psat_dbm=at(sat_in, "pout_dbm"),
        eff_sat_pct=at(sat_in, "drain_efficiency_pct"),
        gain_db=float(gain[0]),
        p1db_input_dbm=float(p1db_in),
        points=points,
    )


# trim

@dataclass(frozen=True)
class TrimModel:
    unit_a: float        # I_u, Iq per code step
    offset_a: float      # Iq at code -24, ideally zero
    code: int
    quantisation_pct: float
    rail_pct: float
    error_pct: float


def trim_model(iq, target, vdd18_share_pct, vdd_share_pct):
    """Iq = I_u (24 + code) + I_0 fitted to the code sweep, then the error budget.

    The trimmed error is the distance from the target of the nearest code on
    the fitted line, plus half of each rail's span, because the trim point sits
    in the middle of both supply ranges.
    """
    iq = np.asarray(iq, dtype=float)
    if iq.ndim != 1 or len(iq) != 32 or not np.all(np.isfinite(iq)):
        raise ModelError("the trim model needs one finite Iq for each of the 32 codes")
    if not target > 0:
        raise ModelError("the trim target must be positive")
    if not (vdd18_share_pct >= 0 and vdd_share_pct >= 0):
        raise ModelError("rail shares must be zero or positive")
    steps = 24 + np.arange(32)
    unit, offset = np.polyfit(steps, iq, 1)
    if not unit > 0:
        raise ModelError(f"Iq falls with the code (I_u = {unit:g} A)")
    line = unit * steps + offset
    code = int(np.argmin(np.abs(line - target)))
    quantisation = abs(line[code] - target) / target * 100
    rails = (vdd18_share_pct + vdd_share_pct) / 2
    return TrimModel(float(unit), float(offset), code, float(quantisation), float(rails),
                     float(quantisation + rails))


# noise

def noise_floor_dbm_hz(noise_v2_hz, load_ohm=LOAD_OHM):
    """Noise power into the load in dBm/Hz, from the output voltage density across it."""
    if not noise_v2_hz > 0:
        raise ModelError(f"noise density {noise_v2_hz:g} V^2/Hz is not positive")
    return 10 * math.log10(noise_v2_hz / load_ohm / 1e-3)


# transistor check

CHECK_BELOW_DB = 2
CHECK_ABOVE_DB = 2
REFERENCE_BELOW_DB = 20
LEVEL_CYCLES = 80
STEP_CYCLES = 120
LEAD_CYCLES = 20
TAU_CYCLES = 30


@dataclass(frozen=True)
class CheckSchedule:
    """Drive levels of the transistor check, read by powersweep.measure_level.

    The first check level follows the 20 dB step from the reference and is
    held longer, because the gate bias recovers from that step with about
    14 cycles of time constant in the low setting (tt).
    """

    f0: float
    levels_dbm: tuple
    vdd: float
    vdd18: float
    level_cycles: int = LEVEL_CYCLES
    lead_cycles: int = LEAD_CYCLES
    tau_cycles: int = TAU_CYCLES
    step_cycles: int = STEP_CYCLES

    @property
    def levels(self):
        return len(self.levels_dbm)

    def available_dbm(self, level):
        return self.levels_dbm[level]

    def level_start(self, level):
        cycles = self.lead_cycles + level * self.level_cycles
        if level > 1:
            cycles += self.step_cycles - self.level_cycles
        return cycles / self.f0

    def level_end(self, level):
        return self.level_start(level + 1)

    def stop(self):
        return self.level_end(self.levels - 1)


def check_levels(model_input_p1db):
    """A small-signal reference 20 dB down, then 1 dB steps around the model's 1 dB input."""
    centre = round(model_input_p1db)
    steps = range(-CHECK_BELOW_DB, CHECK_ABOVE_DB + 1)
    return (float(centre - REFERENCE_BELOW_DB),) + tuple(float(centre + step) for step in steps)


def drive_expression(schedule):
    """Open-circuit drive amplitude against time, one step at the start of each level."""
    amplitudes = [open_circuit_amplitude(level) for level in schedule.levels_dbm]
    terms = [f"{amplitudes[0]:.6g}"]
    for level in range(1, schedule.levels):
        change = amplitudes[level] - amplitudes[level - 1]
        terms.append(f"{change:+.6g}*(time >= {schedule.level_start(level):.9g})")
    return " ".join(terms)


def transistor_p1db(schedule, sweep):
    """Output power at 1 dB compression from the check levels, against the reference level."""
    levels = [powersweep.measure_level(schedule, sweep, level) for level in range(schedule.levels)]
    try:
        powersweep.check_levels(levels)
    except powersweep.PowerSweepError as error:
        raise ModelError(f"transistor check: {error}") from None
    reference = levels[0].gain_db
    checked = levels[1:]
    inputs = [level.available_dbm for level in checked]
    lost = [reference - level.gain_db for level in checked]
    if lost[0] >= 1.0:
        raise ModelError(
            f"transistor check: already {lost[0]:.2f} dB compressed at {inputs[0]:g} dBm, "
            "below the model's 1 dB point by more than the check levels reach"
        )
    point = crossing(inputs, lost, 1.0)
    if point is None:
        raise ModelError(
            f"transistor check: only {max(lost):.2f} dB compressed at {inputs[-1]:g} dBm, "
            "above the model's 1 dB point by more than the check levels reach"
        )
    pout = float(np.interp(point, inputs, [level.pout_dbm for level in checked]))
    return pout, levels


# block runs

NODES = ["v(xboard.xcore.xdrv.g1)", "v(xboard.xcore.xdrv.d1)", "v(chip_vss)",
         "v(xboard.xcore.gate)", "v(xboard.chip_src)", "v(xboard.core_drain)",
         "v(xboard.xcore.rep)", "v(load)", "v(rfin)", "v(drain)", "v(xboard.xcore.ibias)"]
CHANNELS = ("driver", "array", "replica", "bias")
GATES = {"driver": "driver_gate", "array": "array_gate"}
EXCITATIONS = ["source", *CHANNELS, *GATES.values(), "load"]
PROBES = ("rfin", "drain", "body")
OP_NAMES = ["vdd", "vdd18", "driver_gate", "driver_drain", "vss", "gate", "src", "drain", "rep",
            "ibias", "supply_current", "supply18_current"]


def _observed(data, path):
    """Rows of the embedding: v_gs and v_ds of the driver, the array, the replica and the
    driver's bias diode, the load, then the input and the drain pin to ground and v_bs of the
    array and replica."""
    g1, d1, vss, gate, src, drain, rep, load, rfin, pin, ibias = (data[name] for name in NODES)
    rows = np.array([g1 - vss, d1 - vss, gate - src, drain - src, rep - src, rep - src,
                     ibias - vss, ibias - vss, load, rfin, pin, vss - src]).T
    if rows.ndim != 2 or rows.shape[1] != 12:
        raise ModelError(f"{path}: unexpected table shape")
    return rows


NEAR_DC_HZ = 100.0


def read_responses(folder, harmonics=None):
    """drive, current, load and gate responses from the AC runs, harmonic 0 taken near DC.

    Channels without a gate excitation get zero gate responses.
    """
    harmonics = HARMONICS if harmonics is None else harmonics
    folder = Path(folder)
    expected = NEAR_DC_HZ + F0 * np.arange(harmonics + 1)
    tables = {}
    for excitation in EXCITATIONS:
        path = folder / f"model_ac_{excitation}.txt"
        try:
            data = read_wrdata(path, NODES)
        except SpiceDataError as error:
            raise ModelError(str(error)) from None
        frequencies = np.real(data["frequency"])
        if len(frequencies) != harmonics + 1:
            raise ModelError(f"{path}: expected {harmonics + 1} frequencies, found {len(frequencies)}")
        if not (np.allclose(frequencies, expected, rtol=1e-9, atol=1e-3)):
            raise ModelError(f"{path}: the frequencies are not {NEAR_DC_HZ:g} Hz, then f0 to "
                             f"{harmonics} f0 ({NEAR_DC_HZ:g} Hz above)")
        tables[excitation] = _observed(data, path)
    drive = tables["source"]
    current = np.stack([tables[name] for name in CHANNELS], axis=2)
    gate = np.stack([tables[GATES[name]] if name in GATES else np.zeros_like(drive)
                     for name in CHANNELS], axis=2)
    return drive, current, tables["load"], gate


def read_blocks(folder, driver_table, array_table, replica_table, bias_table, array_body=None,
                replica_body=None, driver_charges=None, array_charges=None):
    """The four channels at their bias, the small-signal responses and the output noise.

    The replica fingers are diode-connected and share the array's source pin,
    so the carrier on that pin is rectified in them and moves the gate bias.
    The driver's bias diode sits on ibias, where the input termination returns
    the carrier, so it rectifies too and moves the driver's gate bias.
    The array and the replica have their sources on that pin and their body
    on the chip's ground, so each may take its g_mb sweep (read_body). The
    driver and the array may take their gate and drain charge tables.
    """
    folder = Path(folder)
    bias = read_values(folder / "model_op.txt", OP_NAMES)
    body_bias = bias["vss"] - bias["src"]

    def on_source(name, table, gate, drain, body, charges=None):
        if body is None:
            return Device(name, table, gate, drain, charges=charges)
        coefficient = body_coefficient(body, table, gate, drain)
        return Device(name, table, gate + coefficient * body_bias, drain, coefficient, charges)

    devices = (
        Device("driver", driver_table, bias["driver_gate"] - bias["vss"],
               bias["driver_drain"] - bias["vss"], charges=driver_charges),
        on_source("array", array_table, bias["gate"] - bias["src"], bias["drain"] - bias["src"],
                  array_body, array_charges),
        on_source("replica", replica_table, bias["rep"] - bias["src"], bias["rep"] - bias["src"],
                  replica_body),
        Device("bias", bias_table, bias["ibias"] - bias["vss"], bias["ibias"] - bias["vss"]),
    )
    for device in devices:
        if not device.bias_current > 0:
            raise ModelError(f"the {device.name} draws {device.bias_current:g} A at its bias")
    for name in ("supply_current", "supply18_current"):
        if not bias[name] > 0:
            raise ModelError(f"model_op.txt: {name} {bias[name]:g} A, so a rail absorbs power")
    drive, current, load, gate = read_responses(folder)
    try:
        noise = read_wrdata(folder / "model_noise.txt", ["onoise_spectrum"])
    except SpiceDataError as error:
        raise ModelError(str(error)) from None
    density = float(np.real(noise["onoise_spectrum"][0]))
    if not density > 0:
        raise ModelError(f"model_noise.txt: output noise density {density:g} is not positive")
    return Blocks(bias["vdd"], bias["vdd18"], Embedding(devices, drive, current, load, PROBES, gate), 1,
                  density ** 2, supply_a=bias["supply_current"],
                  supply18_a=bias["supply18_current"], drain_v=bias["drain"], driver=0)


def read_folder(folder):
    """The blocks of one corner and setting, read back from the folder of their runs."""
    folder = Path(folder)
    return read_blocks(
        folder, read_driver_table(folder / "model_driver.txt"),
        read_array_table(folder / "model_array.txt"),
        read_replica_table(folder / "model_replica.txt"),
        read_bias_table(folder / "model_bias.txt"),
        read_body(folder / "model_body_array_up.txt", folder / "model_body_array_down.txt",
                  "v(gate)", "i(vds)", -1.0),
        read_body(folder / "model_body_replica_up.txt", folder / "model_body_replica_down.txt",
                  "v(rep)", "i(vrep)", -1.0),
        read_driver_charges(folder / "model_driver_charge.txt"),
        read_array_charges(folder / "model_array_charge.txt"),
    )


# other loads

def with_load(blocks, mismatch):
    """The blocks with the load of a mismatch at DC and each harmonic.

    A load admittance Y_L in place of the present one is a current of
    -dY V_L into the load node, so with z the response to 1 A there every
    response c becomes c - z dY c_L / (1 + dY z_L).
    """
    embedding = blocks.embedding
    if embedding.load is None:
        raise ModelError("the block runs hold no response to a current into the load")
    frequencies = F0 * np.arange(embedding.harmonics + 1)
    try:
        impedances = [complex(mismatch.impedance(frequency)) for frequency in frequencies]
    except mismatches.MismatchError as error:
        raise ModelError(f"load {mismatch.label}: {error}") from None
    # an open load, such as a series capacitor at DC, has no admittance
    target = np.array([0j if cmath.isinf(impedance) else 1 / impedance for impedance in impedances])
    if not np.all(np.isfinite(target)):
        raise ModelError(f"load {mismatch.label} has no finite admittance at every harmonic")
    change = target - blocks.admittances()
    row = embedding.load_row
    response = embedding.load
    denominator = 1 + change * response[:, row]
    if np.any(np.abs(denominator) < 1e-9):
        raise ModelError(f"load {mismatch.label} resonates with the output at a harmonic")

    def update(columns):
        return columns - response * (change * columns[:, row] / denominator)[:, None]

    def update_all(responses):
        if responses is None:
            return None
        return np.stack([update(responses[:, :, index])
                         for index in range(len(embedding.devices))], axis=2)

    loaded = Embedding(embedding.devices, update(embedding.drive), update_all(embedding.current),
                       response / denominator[:, None], embedding.probes,
                       update_all(embedding.gate))
    noise = blocks.noise_v2_hz if not np.any(change) else math.nan
    return replace(blocks, embedding=loaded, noise_v2_hz=noise, load_admittance=tuple(target))


RAMP_STEP_DB = 3.0
RAMP_STEPS = 6


@dataclass(frozen=True)
class LoadPoint:
    available_dbm: float
    pout_dbm: float
    gain_db: float
    pin_dbm: float
    pdc_mw: float
    drain_efficiency_pct: float
    pae_pct: float
    vd_peak_v: float
    h2_dbc: float


def load_point(blocks, mismatch, available_dbm):
    """Output, efficiency, drain peak and second harmonic at one load and drive.

    PAE is (P_out - P_in) over the DC power that the model accounts for: both
    rails' currents at the bias point, plus the rise of the array's mean
    current on the 3.3 V rail and of the driver's on the 1.8 V rail. The
    reference, the DAC, the replica's feed and the trim pins are held at their
    bias. Blocks that name no driver hold the 1.8 V rail at its bias.
    """
    loaded = with_load(blocks, mismatch)
    embedding = loaded.embedding
    for name, value in (("supply current", loaded.supply_a), ("1.8 V supply current", loaded.supply18_a),
                        ("drain voltage", loaded.drain_v)):
        if not math.isfinite(value):
            raise ModelError(f"the blocks hold no bias {name}")

    # The solution is carried up from well below the drive, which converges
    # faster than a start from the linear answer at full drive.
    solution = None
    for step in range(RAMP_STEPS, -1, -1):
        drive = open_circuit_amplitude(available_dbm - step * RAMP_STEP_DB)
        solution = harmonic_solution(embedding, drive, None if solution is None else solution.voltages)
    voltages = solution.voltages

    p_load = loaded.load_power(voltages, 1)
    p_second = loaded.load_power(voltages, 2)
    source = drive
    v_in = voltages[1, embedding.probe_row("rfin")]
    p_in = (v_in * np.conj((source - v_in) / SOURCE_OHM)).real / 2
    array = embedding.devices[loaded.output]
    array_mean = solution.currents[loaded.output]
    p_dc = loaded.vdd * (loaded.supply_a + array_mean - array.bias_current) + loaded.vdd18 * loaded.supply18_a
    if loaded.driver is not None:
        driver = embedding.devices[loaded.driver]
        p_dc += loaded.vdd18 * (solution.currents[loaded.driver] - driver.bias_current)
    theta = 2 * math.pi * np.arange(POINTS) / POINTS
    drain = voltages[:, embedding.probe_row("drain")]
    wave = loaded.drain_v + drain[0].real + sum(
        np.real(drain[n] * np.exp(1j * n * theta)) for n in range(1, embedding.harmonics + 1))
    pout = dbm(p_load)
    return LoadPoint(
        available_dbm=float(available_dbm),
        pout_dbm=pout,
        gain_db=pout - float(available_dbm),
        pin_dbm=dbm(p_in),
        pdc_mw=p_dc * 1e3,
        drain_efficiency_pct=100 * p_load / (loaded.vdd * array_mean),
        pae_pct=100 * (p_load - p_in) / p_dc,
        vd_peak_v=float(np.max(wave)),
        h2_dbc=10 * math.log10(p_load / p_second) if p_second > 0 else math.inf,
    )


# runs

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_TEMPLATE = ROOT / "benches" / "model_blocks.spice"
ARRAY_TEMPLATE = ROOT / "benches" / "model_array.spice"
SWEEP_TEMPLATE = ROOT / "benches" / "model_sweep.spice"
DRIVER_TEMPLATE = ROOT / "benches" / "model_driver.spice"
ARRAY_GRID = {"vds_stop": "7.6", "vds_step": "0.2", "vgs_stop": "2.2", "vgs_step": "0.04"}
DRIVER_GRID = {"vds_stop": "2.6", "vds_step": "0.05", "vgs_stop": "1.6", "vgs_step": "0.01"}


def _simulate(template, values, name, workdir):
    try:
        run_deck(trim.render(template, values), name, workdir)
    except (trim.TrimError, SpiceDataError) as error:
        raise ModelError(str(error)) from None
    return workdir


def measure_blocks(header, netlist, code, workdir, low=0):
    """The bias and small-signal runs of the amplifier, and the channels' DC tables, in one setting."""
    if low not in (0, 1):
        raise ModelError(f"setting {low!r}: 0 for the high setting, 1 for the low one")
    common = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    _simulate(BLOCKS_TEMPLATE, {**common, "root": ROOT, "code": int(code), "f0": f"{F0:g}",
                                "points": HARMONICS + 1, "near_dc": f"{NEAR_DC_HZ:g}",
                                "top": f"{NEAR_DC_HZ + HARMONICS * F0:.12g}", "low": low},
              "model_blocks", workdir)
    saves, sums = finger_lines(array_fingers(netlist))
    _simulate(ARRAY_TEMPLATE, {**common, **ARRAY_GRID, "replica_low_ohm": "1m" if low else "1g",
                               "body_step": f"{BODY_STEP_V:g}", "finger_saves": saves,
                               "finger_sums": sums},
              "model_array", workdir)
    _simulate(DRIVER_TEMPLATE, {**common, **DRIVER_GRID, "low_v": "1.8" if low else "0"},
              "model_driver", workdir)
    return read_folder(workdir)


def check_on_transistors(header, netlist, code, blocks, model_input_p1db, workdir, low=0):
    schedule = CheckSchedule(F0, check_levels(model_input_p1db), blocks.vdd, blocks.vdd18)
    values = {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "root": ROOT,
        "code": int(code),
        "low": low,
        "f0": f"{F0:g}",
        "amplitude": drive_expression(schedule),
        "tmax": f"{1 / (40 * F0):.6g}",
        "stop": f"{schedule.stop() + 10e-12:.9g}",
    }
    _simulate(SWEEP_TEMPLATE, values, "model_sweep", workdir)
    try:
        sweep = powersweep.read_sweep(Path(workdir) / "model_sweep.txt")
    except powersweep.PowerSweepError as error:
        raise ModelError(str(error)) from None
    return transistor_p1db(schedule, sweep)

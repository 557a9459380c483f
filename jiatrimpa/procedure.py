"""Class A/B design of the output stage from the tables (Kushner, Microwave Power
Amplifier Analysis and Design, sections 2 to 4)."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiatrimpa.tables import TableError, bias_point, gate_point, read_gmid_table, read_iv_table

# The knee is the drain voltage at which the full-drive curve first reaches 90 % of its
# saturated current. The saturated current is the straight line through the full-drive
# curve at VDD/2 and VDD, so channel-length modulation does not move the knee, and
# I_max is that line's value at the knee.
KNEE_FRACTION = 0.9

# A full-drive curve that rises by more than this fraction of its current at VDD
# between 0 V and VDD on its saturation line is not saturated at all.
MAX_SATURATION_SLOPE = 0.5

# Poly sheet resistance for the default gate resistance (ohm per square)
POLY_SHEET_OHM = 48.0

# Conduction angle counts the phases above this fraction of the peak current
CONDUCTION_THRESHOLD = 0.01

# Peak gate-source swing that the driver delivers at 3 dB compression, 0.371 V from
# `python -m jiatrimpa.gate_swing` on the run folder of `signoff sim
# signoff/jiatrimpa.toml power --corner tt`. The first cut assumed 0.5 V, 35 % more.
GATE_SWING = 0.37

# Channel load that the board network presents at 850 MHz (256 ohm, real, in the
# power bench at tt)
BUILT_LOAD = 250.0


class ProcedureError(Exception):
    """The tables or design values cannot give a load-line."""


@dataclass
class Case:
    name: str
    description: str
    load_factor: float
    power_factor: float
    efficiency_factor: float


# Kushner, table 2-2, tuned loads: R_Lopt = load_factor (VDD - V_sat) / I_max,
# P_out = power_factor (VDD - V_sat) I_max, eta_D = efficiency_factor (VDD - V_sat) / VDD
CASES = [
    Case("1b", "constant gm, class A", 2.0, 1 / 4, 1 / 2),
    Case("2b", "linear gm, class A", 2.0, 1 / 4, 2 / 3),
    Case("3b", "constant gm, class B", 2.0, 1 / 4, math.pi / 4),
    Case("4b", "linear gm, class B", 3 * math.pi / 4, 2 / (3 * math.pi), 8 / (3 * math.pi)),
]


@dataclass
class Bound:
    load: float
    power: float
    efficiency: float


def tuned_load_case(case, vdd, v_knee, i_max):
    swing = vdd - v_knee
    return Bound(
        load=case.load_factor * swing / i_max,
        power=case.power_factor * swing * i_max,
        efficiency=case.efficiency_factor * swing / vdd,
    )


@dataclass
class Knee:
    v_knee: float
    i_max: float
    gate: float
    saturation_slope: float


@dataclass
class Shape:
    """Fourier analysis of the drain current along the tuned-load trajectory."""
    dc: float
    harmonics: np.ndarray
    load: float
    power: float
    efficiency: float
    conduction_deg: float
    peak_current: float

    @property
    def fundamental(self):
        return self.harmonics[1]


def array_current(iv, fingers, vgs, vds):
    return fingers * iv.at(vgs, vds)


def quiescent_gate(iv, fingers, vdd, iq):
    """Gate voltage that gives iq at vds = vdd, the first crossing up the gate sweep."""
    current = array_current(iv, fingers, iv.vgs, np.full_like(iv.vgs, vdd))
    above = np.nonzero(current >= iq)[0]
    if len(above) == 0:
        raise ProcedureError(
            f"{iv.path}: the array never reaches Iq {iq * 1e3:.3g} mA at {vdd:g} V "
            f"(at most {current.max() * 1e3:.3g} mA at {iv.vgs[-1]:g} V)"
        )
    index = above[0]
    if index == 0:
        raise ProcedureError(f"{iv.path}: the array already carries Iq at the lowest gate voltage")
    low, high = current[index - 1], current[index]
    return float(iv.vgs[index - 1] + (iq - low) / (high - low) * (iv.vgs[index] - iv.vgs[index - 1]))


def find_knee(iv, fingers, vdd, gate, step=1e-3):
    if gate > iv.vgs[-1] + 1e-9:
        raise ProcedureError(
            f"{iv.path}: the table stops at vgs {iv.vgs[-1]:g} V, below the full drive "
            f"{gate:.3f} V, so I_max is not in the table"
        )
    if vdd > iv.vds[-1]:
        raise ProcedureError(f"{iv.path}: the table stops at vds {iv.vds[-1]:g} V, below VDD")

    drain = np.arange(iv.vds[0], vdd + step / 2, step)
    current = array_current(iv, fingers, gate, drain)
    at_half, at_vdd = array_current(iv, fingers, gate, np.array([vdd / 2, vdd]))
    if at_vdd <= 0:
        raise ProcedureError(f"{iv.path}: no drain current at full drive {gate:.3f} V")
    slope = (at_vdd - at_half) / (vdd / 2)
    if slope * vdd > MAX_SATURATION_SLOPE * at_vdd:
        raise ProcedureError(
            f"{iv.path}: the full-drive curve at {gate:.3f} V never saturates below VDD "
            f"(it rises {slope * 1e3:.3g} mA/V at {at_vdd * 1e3:.3g} mA), so it never reaches I_max"
        )

    saturated = at_vdd + slope * (drain - vdd)
    ratio = current / saturated
    reached = np.nonzero((ratio >= KNEE_FRACTION) & (drain <= vdd / 2))[0]
    if len(reached) == 0 or reached[0] == 0:
        raise ProcedureError(
            f"{iv.path}: the full-drive curve at {gate:.3f} V does not reach "
            f"{KNEE_FRACTION:.0%} of its saturated current below VDD/2, so it never reaches I_max"
        )
    index = reached[0]
    fraction = (KNEE_FRACTION - ratio[index - 1]) / (ratio[index] - ratio[index - 1])
    v_knee = float(drain[index - 1] + fraction * step)
    return Knee(v_knee, float(at_vdd + slope * (v_knee - vdd)), gate, float(slope))


def line_current(iv, fingers, vdd, vq, swing, drain_swing, points=720):
    """Drain current along a tuned-load line, gate and drain sinusoidal and in antiphase."""
    phase = 2 * math.pi * np.arange(points) / points
    gate = vq + swing * np.cos(phase)
    drain = vdd - drain_swing * np.cos(phase)
    return phase, array_current(iv, fingers, gate, drain)


def fundamental_current(phase, current):
    return 2 * float(np.mean(current * np.cos(phase)))


def table_shape(iv, fingers, vdd, vq, swing, v_knee, points=720, harmonics=5):
    """Drain current on the tuned-load line from V_knee to 2 VDD - V_knee.

    With the harmonics shorted the drain voltage is a pure sinusoid, and the current
    at each phase is read from the table.
    """
    phase, current = line_current(iv, fingers, vdd, vq, swing, vdd - v_knee, points)

    dc = float(np.mean(current))
    amplitudes = np.array(
        [dc] + [2 * float(np.mean(current * np.cos(n * phase))) for n in range(1, harmonics + 1)]
    )
    fundamental = amplitudes[1]
    if fundamental <= 0:
        raise ProcedureError("the drain current has no fundamental in phase with the gate")
    peak = float(current.max())
    conducting = np.count_nonzero(current > CONDUCTION_THRESHOLD * peak)
    power = 0.5 * (vdd - v_knee) * fundamental
    return Shape(
        dc=dc,
        harmonics=amplitudes,
        load=(vdd - v_knee) / fundamental,
        power=power,
        efficiency=power / (vdd * dc),
        conduction_deg=360.0 * conducting / points,
        peak_current=peak,
    )


@dataclass
class Loaded:
    """Drain fundamental that the gate swing drives into a tuned load of a given size."""
    load: float
    vdd: float
    drain_swing: float
    fundamental: float
    peak_current: float

    @property
    def power(self):
        return 0.5 * self.drain_swing * self.fundamental

    @property
    def peak_drain(self):
        return self.vdd + self.drain_swing


def drive_into_load(iv, fingers, vdd, vq, swing, load, points=720, iterations=60):
    """Drain swing V that meets V = R I_1(V), with the harmonics shorted.

    Above the optimum load the drain runs into the knee, which holds I_1 down until
    the two sides meet. I_1 never rises with V, so the root is bracketed between 0
    and the largest swing that stays inside the table, and found by bisection.
    """
    if load <= 0:
        raise ProcedureError(f"the drain load must be positive, found {load:g} ohm")

    def excess(drain_swing):
        phase, current = line_current(iv, fingers, vdd, vq, swing, drain_swing, points)
        return load * fundamental_current(phase, current) - drain_swing

    low, high = 0.0, min(vdd - iv.vds[0], iv.vds[-1] - vdd)
    if high <= 0:
        raise ProcedureError(f"{iv.path}: the table's drain voltages do not reach {vdd:g} V")
    if excess(low) <= 0:
        raise ProcedureError("the drain current has no fundamental in phase with the gate")
    if excess(high) > 0:
        raise ProcedureError(
            f"{iv.path}: {load:g} ohm at {vdd:g} V swings the drain outside the table "
            f"({iv.vds[0]:g} to {iv.vds[-1]:g} V)"
        )
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle

    drain_swing = 0.5 * (low + high)
    phase, current = line_current(iv, fingers, vdd, vq, swing, drain_swing, points)
    return Loaded(load, vdd, drain_swing, fundamental_current(phase, current),
                  float(current.max()))


# Input power, Kushner section 3.1.1

def input_power_common_lead(omega, c_gs, control, r_i, r_s, g_m, l_s):
    """Equation 3.3: P_in = 0.5 w^2 Cgs^2 |V|^2 (r_i + r_s + g_m L_s / Cgs)."""
    return 0.5 * omega**2 * c_gs**2 * control**2 * (r_i + r_s + g_m * l_s / c_gs)


def input_power_miller(omega, c_gs, c_gd, control, r_i, g_m, r_load):
    """Equation 3.7, with C_f = C_gd (1 + g_m R_L) and r_f = R_L / (1 + g_m R_L)."""
    c_f = c_gd * (1 + g_m * r_load)
    r_f = r_load / (1 + g_m * r_load)
    if c_f == 0:
        return 0.5 * omega**2 * c_gs**2 * control**2 * r_i
    return (
        0.5 * omega**2 * c_gs**2 * control**2 * (1 + c_f / c_gs) ** 2
        * (r_i + r_f / (1 + c_gs / c_f) ** 2)
    )


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def driver_gain_db(g_m, r_load, g_ds, c_load, omega):
    """Voltage gain from the input pad to the output gate."""
    admittance = 1 / r_load + g_ds + 1j * omega * c_load
    return 20 * math.log10(g_m / abs(admittance))


def output_gain_db(g_m, r_ds, r_load, r_out, loss_db):
    """Voltage gain from the output gate to the load, through a network that turns
    r_load into r_out with loss_db of loss."""
    drain = g_m * parallel(r_load, r_ds)
    return 20 * math.log10(drain * math.sqrt(r_out / r_load)) - loss_db


def gate_resistance(fingers, width_um, length_um, g_m):
    """Poly gate contacted at one end (Rsh W / 3L per finger) plus the channel's 1/(5 g_m)."""
    return POLY_SHEET_OHM * width_um / (3 * length_um) / fingers + 1 / (5 * g_m)


def dbm(power):
    return 10 * math.log10(power / 1e-3)


class Report:
    def __init__(self, stream=sys.stdout):
        self.stream = stream

    def line(self, label, value, unit="", digits=3):
        if isinstance(value, str):
            text = value
        else:
            magnitude = math.floor(math.log10(abs(value))) if value else 0
            text = f"{value:.{max(0, digits - 1 - magnitude)}f}"
        print(f"{label}: {text} {unit}".rstrip(), file=self.stream)


def run(args, stream=sys.stdout):
    out = Report(stream)
    omega = 2 * math.pi * args.f0
    width = args.fingers * args.finger_width

    # tables
    iv = read_iv_table(args.iv)
    tables = Path(args.tables)
    output_table = read_gmid_table(tables / "gmid_nfet_g5v0d10v5.csv")
    driver_table = read_gmid_table(tables / "gmid_nfet_01v8.csv")

    # bias and drive
    vq = args.vq if args.vq is not None else quiescent_gate(iv, args.fingers, args.vdd, args.iq)
    iq = float(array_current(iv, args.fingers, vq, args.vdd))
    knee = find_knee(iv, args.fingers, args.vdd, vq + args.swing)
    peak_drain = 2 * args.vdd - knee.v_knee
    if peak_drain > iv.vds[-1] + 1e-9:
        raise ProcedureError(
            f"{iv.path}: the table stops at vds {iv.vds[-1]:g} V, below the drain peak {peak_drain:.2f} V"
        )
    shape = table_shape(iv, args.fingers, args.vdd, vq, args.swing, knee.v_knee)

    out.line("output array", f"{args.fingers} fingers of {args.finger_width:g} um by "
             f"{args.length:g} um, nfet_g5v0d10v5")
    out.line("quiescent gate voltage", vq, "V", 4)
    out.line("quiescent drain current", iq * 1e3, "mA")
    out.line("peak gate swing |V|", args.swing, "V")
    out.line("full-drive gate voltage", knee.gate, "V", 4)
    out.line("knee voltage", knee.v_knee, "V")
    out.line("I_max", knee.i_max * 1e3, "mA")
    out.line("Iq over I_max", iq / knee.i_max, "")
    out.line("conduction angle above 1 % of the peak current", shape.conduction_deg, "deg")

    # bounds and the table's own shape
    for case in CASES:
        bound = tuned_load_case(case, args.vdd, knee.v_knee, knee.i_max)
        label = f"case {case.name} ({case.description})"
        out.line(f"{label} drain load", bound.load, "ohm")
        out.line(f"{label} output power", bound.power * 1e3, "mW")
        out.line(f"{label} drain efficiency", bound.efficiency * 100, "%")
    out.line("table shape drain load", shape.load, "ohm")
    out.line("table shape DC drain current", shape.dc * 1e3, "mA")
    out.line("table shape fundamental drain current", shape.fundamental * 1e3, "mA")
    out.line("table shape second harmonic over fundamental",
             20 * math.log10(abs(shape.harmonics[2]) / shape.fundamental), "dB")
    out.line("table shape peak drain current", shape.peak_current * 1e3, "mA")
    out.line("table shape output power", shape.power * 1e3, "mW")
    out.line("table shape output power", dbm(shape.power), "dBm")
    out.line("table shape drain efficiency", shape.efficiency * 100, "%")
    out.line(f"peak drain voltage at {args.vdd_max:g} V with the full swing to the knee",
             2 * args.vdd_max - knee.v_knee, "V")

    # table shape load against the one built
    out.line("built drain load", args.load, "ohm")
    optimum = drive_into_load(iv, args.fingers, args.vdd, vq, args.swing, shape.load)
    built = drive_into_load(iv, args.fingers, args.vdd, vq, args.swing, args.load)
    for loaded in (optimum, built):
        at_vdd_max = drive_into_load(iv, args.fingers, args.vdd_max, vq, args.swing, loaded.load)
        at = f"at {loaded.load:.0f} ohm"
        out.line(f"{at}, fundamental drain current for the full swing",
                 (args.vdd - knee.v_knee) / loaded.load * 1e3, "mA")
        out.line(f"{at}, fundamental drain current", loaded.fundamental * 1e3, "mA")
        out.line(f"{at}, peak drain current", loaded.peak_current * 1e3, "mA")
        out.line(f"{at}, drain swing", loaded.drain_swing, "V")
        out.line(f"{at}, output power", dbm(loaded.power), "dBm")
        out.line(f"{at}, output power after the network", dbm(loaded.power) - args.network_loss,
                 "dBm")
        out.line(f"{at}, peak drain voltage at {args.vdd_max:g} V", at_vdd_max.peak_drain, "V")

    # output array small-signal, at Iq and at the top of the swing
    quiescent = bias_point(output_table, args.length, args.vdd, iq / width,
                           tables / "gmid_nfet_g5v0d10v5.csv")
    g_m = quiescent["gm_id_per_v"] * iq
    r_ds = 1 / (quiescent["gds_id_per_v"] * iq)
    c_gs = quiescent["cgs_f_per_um"] * width
    c_gd = quiescent["cgd_f_per_um"] * width
    drain_load = parallel(args.load, r_ds)
    c_gate = c_gs + c_gd * (1 + g_m * drain_load)

    top = gate_point(output_table, args.length, args.vdd, knee.gate,
                     tables / "gmid_nfet_g5v0d10v5.csv")
    top_current = top["id_a_per_um"] * width
    g_m_top = top["gm_id_per_v"] * top_current
    c_gs_top = top["cgs_f_per_um"] * width
    c_gd_top = top["cgd_f_per_um"] * width
    r_i = args.ri if args.ri is not None else gate_resistance(
        args.fingers, args.finger_width, args.length, g_m_top)

    # Kushner advises the largest g_m and C_gs for a conservative input power, which
    # here are those at the top of the gate swing in saturation
    p_in = input_power_common_lead(omega, c_gs_top, args.swing, r_i, args.rs, g_m_top, args.ls)
    p_in_miller = input_power_miller(omega, c_gs_top, c_gd_top, args.swing, r_i, g_m_top,
                                     drain_load)
    out.line("output array g_m at Iq", g_m * 1e3, "mS")
    out.line("output array r_ds at Iq", r_ds, "ohm")
    out.line("output array C_gs at Iq", c_gs * 1e12, "pF")
    out.line("output array C_gd at Iq", c_gd * 1e12, "pF")
    out.line("output gate capacitance with Miller at Iq", c_gate * 1e12, "pF")
    out.line("output array g_m at the top of the swing", g_m_top * 1e3, "mS")
    out.line("output array C_gs at the top of the swing", c_gs_top * 1e12, "pF")
    out.line("gate input resistance r_i", r_i, "ohm")
    out.line("common-lead resistance r_s", args.rs, "ohm")
    out.line("common-lead inductance L_s", args.ls * 1e9, "nH")
    out.line("input power with common lead (eq. 3.3)", p_in * 1e3, "mW")
    out.line("large-signal gain with common lead", 10 * math.log10(built.power / p_in), "dB")
    out.line("input power with Miller (eq. 3.7)", p_in_miller * 1e3, "mW")
    out.line("large-signal gain with Miller", 10 * math.log10(built.power / p_in_miller), "dB")

    # driver
    driver_drain = args.vdd18 - args.driver_current * args.driver_load
    if driver_drain <= 0:
        raise ProcedureError(
            f"the driver load drops {args.driver_current * args.driver_load:.2f} V, more than "
            f"the {args.vdd18:g} V supply"
        )
    driver = bias_point(driver_table, args.driver_length, driver_drain,
                        args.driver_current / args.driver_width, tables / "gmid_nfet_01v8.csv")
    g_m_driver = driver["gm_id_per_v"] * args.driver_current
    g_ds_driver = driver["gds_id_per_v"] * args.driver_current
    c_driver = (driver["cdb_f_per_um"] + driver["cgd_f_per_um"]) * args.driver_width
    gain_driver = driver_gain_db(g_m_driver, args.driver_load, g_ds_driver, c_gate + c_driver,
                                 omega)
    gain_output = output_gain_db(g_m, r_ds, args.load, args.rload, args.network_loss)

    out.line("driver gate voltage", driver["vgs_v"], "V", 4)
    out.line("driver drain voltage", driver_drain, "V")
    out.line("driver gm/ID", driver["gm_id_per_v"], "1/V")
    out.line("driver g_m", g_m_driver * 1e3, "mS")
    out.line("driver r_ds", 1 / g_ds_driver, "ohm")
    out.line("driver gain into the output gate", gain_driver, "dB")
    out.line("output stage gain into the load", gain_output, "dB")
    out.line("small-signal gain estimate", gain_driver + gain_output, "dB")


def parse(argv=None):
    parser = argparse.ArgumentParser(
        description="Class A/B load-line, power, input power and gain of the output stage.")
    parser.add_argument("--iv", required=True, help="DC I-V table of one finger (vgs,vds,id)")
    parser.add_argument("--tables", required=True, help="folder with the gm/ID tables")
    parser.add_argument("--fingers", type=int, default=160)
    parser.add_argument("--finger-width", type=float, default=5.0, help="um")
    parser.add_argument("--length", type=float, default=0.6, help="output gate length in um")
    parser.add_argument("--vdd", type=float, default=3.3, help="V")
    parser.add_argument("--vdd-max", type=float, default=3.6, help="V")
    parser.add_argument("--f0", type=float, default=850e6, help="Hz")
    parser.add_argument("--iq", type=float, default=7e-3, help="quiescent current in A")
    parser.add_argument("--vq", type=float, default=None,
                        help="quiescent gate voltage in V (default: solved for Iq at VDD)")
    parser.add_argument("--swing", type=float, default=GATE_SWING, help="peak gate swing in V")
    parser.add_argument("--ls", type=float, default=0.5e-9, help="source downbond in H")
    parser.add_argument("--ri", type=float, default=None,
                        help="gate input resistance in ohm (default: poly gate and channel)")
    parser.add_argument("--rs", type=float, default=0.0,
                        help="common-lead resistance in ohm (the board's downbond has none)")
    parser.add_argument("--load", type=float, default=BUILT_LOAD,
                        help="drain load that the network presents, in ohm")
    parser.add_argument("--rload", type=float, default=50.0, help="load in ohm")
    parser.add_argument("--network-loss", type=float, default=1.2, help="dB")
    parser.add_argument("--vdd18", type=float, default=1.8, help="driver supply in V")
    parser.add_argument("--driver-current", type=float, default=10e-3, help="A")
    parser.add_argument("--driver-load", type=float, default=95.0, help="ohm")
    parser.add_argument("--driver-width", type=float, default=400.0, help="um")
    parser.add_argument("--driver-length", type=float, default=0.15, help="um")
    args = parser.parse_args(argv)
    if args.fingers < 1 or args.swing <= 0 or args.vdd <= 0 or args.f0 <= 0 or args.load <= 0:
        parser.error("fingers, swing, vdd, f0 and load must be positive")
    return args


def main(argv=None):
    args = parse(argv)
    try:
        run(args)
    except (TableError, ProcedureError) as error:
        print(f"procedure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

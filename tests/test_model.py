import cmath
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa import model
from jiatrimpa.mismatch import Mismatch
from jiatrimpa.model import CheckSchedule, DeviceTable, ModelError

CASES = Path(__file__).parent / "cases"

THRESHOLD = 1.0
K_SQUARE = 0.02       # A/V^2
G_LINEAR = 0.05       # S


def table_of(function, vgs_stop=3.0, vds_stop=8.0):
    vgs = np.linspace(0.0, vgs_stop, 601)
    vds = np.linspace(0.0, vds_stop, 81)
    current = function(vgs[:, None], vds[None, :]) * np.ones((1, len(vds)))
    return DeviceTable(vgs, vds, current)


def square_law(vgs, vds):
    return K_SQUARE * np.clip(vgs - THRESHOLD, 0, None) ** 2


def linear(vgs, vds):
    return G_LINEAR * np.clip(vgs - THRESHOLD, 0, None)


# source and powers

def test_zero_dbm_source_is_0p632_volt_open_circuit():
    assert model.open_circuit_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert model.open_circuit_amplitude(6.0206) == pytest.approx(2 * math.sqrt(0.4), rel=1e-4)


def test_thermal_noise_of_fifty_ohm_is_minus_174_dbm_per_hz():
    boltzmann = 1.380649e-23
    density = boltzmann * 290 * 50
    assert model.noise_floor_dbm_hz(density) == pytest.approx(-173.98, abs=0.01)


@pytest.mark.parametrize("density", [0.0, -1e-18, math.nan])
def test_noise_floor_refuses_a_bad_density(density):
    with pytest.raises(ModelError, match="not positive"):
        model.noise_floor_dbm_hz(density)


# array table

def test_table_is_exact_on_a_plane():
    table = table_of(lambda vgs, vds: 0.01 * vgs + 0.002 * vds)
    assert float(table(1.2345, 3.21)) == pytest.approx(0.012345 + 0.00642, rel=1e-9)
    assert table.transconductance(1.5, 2.0) == pytest.approx(0.01, rel=1e-6)
    assert table.output_conductance(1.5, 2.0) == pytest.approx(0.002, rel=1e-6)


def test_table_holds_voltages_inside_its_grid():
    table = table_of(lambda vgs, vds: 0.01 * vgs + 0.002 * vds)
    assert float(table(5.0, -1.0)) == pytest.approx(float(table(3.0, 0.0)), rel=1e-12)


def test_table_with_wrong_shape_raises():
    with pytest.raises(ModelError, match="currents for"):
        DeviceTable(np.linspace(0, 1, 5), np.linspace(0, 1, 6), np.zeros((6, 5)))


def test_table_with_nan_raises():
    current = np.zeros((5, 5))
    current[2, 3] = math.nan
    with pytest.raises(ModelError, match="non-finite"):
        DeviceTable(np.linspace(0, 1, 5), np.linspace(0, 1, 5), current)


def test_array_table_file_reads_its_grid():
    table = model.read_array_table(CASES / "model_array.txt")
    assert len(table.vgs) == 5 and len(table.vds) == 4
    # the case holds I = 0.01 vgs vds in the simulator's sign
    assert float(table(1.0, 2.0)) == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("model_array_short.txt", "do not fill a grid"),
    ("model_array_garbled.txt", "not a number"),
    ("model_array_missing.txt", "no such wrdata file"),
])
def test_bad_array_table_file_raises(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_array_table(CASES / name)


# harmonic solution

def one_device(table, gate_bias, drain_bias=3.3, load=50.0, choke=0.0, gate_feedback=None,
               harmonics=3):
    """One channel driven straight on its gate, its drain into `load` at f0 and `choke` at DC.

    The load row reads the drain, so with 50 ohm the load power is the drain's.
    gate_feedback maps a harmonic to the gate voltage per ampere of channel current, open loop.
    """
    device = model.Device("array", table, gate_bias, drain_bias)
    gds = device.gds
    drive = np.zeros((harmonics + 1, 3), dtype=complex)
    current = np.zeros((harmonics + 1, 3, 1), dtype=complex)
    resistances = {0: choke, 1: load}
    for harmonic in range(harmonics + 1):
        resistance = resistances.get(harmonic, 0.0)
        drain = -resistance / (1 + gds * resistance)
        current[harmonic, 1, 0] = drain
        current[harmonic, 2, 0] = drain if harmonic == 1 else 0
        if gate_feedback and harmonic in gate_feedback:
            # closed loop: the channel's own g_m answers the gate's move
            feedback = gate_feedback[harmonic]
            current[harmonic, 0, 0] = feedback / (1 - feedback * device.gm)
    drive[1, 0] = 1.0
    drive[1, 1] = drive[1, 2] = -load * device.gm / (1 + gds * load)
    return model.Blocks(3.3, 1.8, model.Embedding((device,), drive, current), 0)


def test_square_law_class_a_has_the_closed_form_fundamental():
    # I = K (Vov + A cos)^2 gives I_1 = 2 K Vov A and I_DC = K (Vov^2 + A^2 / 2)
    overdrive, swing = 0.5, 0.3
    blocks = one_device(table_of(square_law), THRESHOLD + overdrive)
    solution = model.harmonic_solution(blocks.embedding, swing)
    assert abs(solution.voltages[1, 1]) == pytest.approx(50 * 2 * K_SQUARE * overdrive * swing, rel=1e-4)
    assert solution.currents[0] == pytest.approx(K_SQUARE * (overdrive ** 2 + swing ** 2 / 2), rel=1e-4)


def test_class_b_fundamental_is_half_and_mean_is_one_over_pi():
    swing = 0.4
    blocks = one_device(table_of(linear), THRESHOLD)
    solution = model.harmonic_solution(blocks.embedding, swing)
    assert abs(solution.voltages[1, 1]) == pytest.approx(50 * G_LINEAR * swing / 2, rel=2e-3)
    assert solution.currents[0] == pytest.approx(G_LINEAR * swing / math.pi, rel=2e-3)


def test_choke_drops_the_drain_by_the_rectified_current():
    overdrive, swing, choke = 0.5, 0.3, 10.0
    blocks = one_device(table_of(square_law), THRESHOLD + overdrive, choke=choke)
    solution = model.harmonic_solution(blocks.embedding, swing)
    rise = K_SQUARE * swing ** 2 / 2
    assert solution.voltages[0, 1].real == pytest.approx(-choke * rise, rel=1e-3)


def test_second_harmonic_at_the_gate_mixes_into_the_fundamental():
    # v_gs = A cos + b cos 2 with b = -r I_2 and I_2 = 2 K Vov b + K A^2 / 2, so
    # b = -r K A^2 / 2 / (1 + 2 r K Vov) and I_1 = 2 K Vov A + K A b
    overdrive, swing, feedback = 0.5, 0.3, 20.0
    blocks = one_device(table_of(square_law), THRESHOLD + overdrive,
                        gate_feedback={2: -feedback})
    solution = model.harmonic_solution(blocks.embedding, swing)
    second = -feedback * K_SQUARE * swing ** 2 / 2 / (1 + 2 * feedback * K_SQUARE * overdrive)
    assert solution.voltages[2, 0].real == pytest.approx(second, rel=1e-3)
    fundamental = 2 * K_SQUARE * overdrive * swing + K_SQUARE * swing * second
    assert abs(solution.voltages[1, 1]) == pytest.approx(50 * fundamental, rel=1e-3)


def test_embedding_of_the_wrong_shape_raises():
    with pytest.raises(ModelError, match="current response has shape"):
        model.Embedding((None, None), np.zeros((4, 5)), np.zeros((4, 5, 1)))


def test_embedding_with_nan_raises():
    drive = np.zeros((4, 3))
    drive[1, 2] = math.nan
    with pytest.raises(ModelError, match="non-finite"):
        model.Embedding((None,), drive, np.zeros((4, 3, 1)))


# drive points and compression

def test_drive_point_power_gain_and_efficiency():
    # class A square law: P_load = 50 (2 K Vov A)^2 / 2, P_DC = V_DD K (Vov^2 + A^2 / 2)
    overdrive = 0.5
    blocks = one_device(table_of(square_law), THRESHOLD + overdrive)
    point, = model.drive_points(blocks, [-10.0])
    swing = model.open_circuit_amplitude(-10.0)
    p_load = 50 * (2 * K_SQUARE * overdrive * swing) ** 2 / 2
    p_dc = 3.3 * K_SQUARE * (overdrive ** 2 + swing ** 2 / 2)
    assert point.pout_dbm == pytest.approx(10 * math.log10(p_load / 1e-3), abs=0.001)
    assert point.gain_db == pytest.approx(point.pout_dbm + 10.0, abs=1e-9)
    assert point.drain_efficiency_pct == pytest.approx(100 * p_load / p_dc, rel=1e-3)
    assert point.swing_v == pytest.approx(swing, rel=1e-9)


def limiter_swing(limit, compression_db):
    """Gate swing of a class-A hard limiter at a compression, from its describing function.

    N(A) = (2/pi) (asin(r) + r sqrt(1 - r^2)) with r = limit / A, solved by bisection.
    """
    def describing(swing):
        ratio = limit / swing
        return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))

    low, high = limit, 10 * limit
    for _ in range(100):
        middle = 0.5 * (low + high)
        if describing(middle) > 10 ** (-compression_db / 20):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def test_hard_limiter_compresses_at_its_describing_function():
    # I = g (vgs - V_T) held to 0 .. 2 I_Q, biased at I_Q, clips at a swing of I_Q / g
    bias_current = 0.01

    def limiter(vgs, vds):
        return np.clip(G_LINEAR * (vgs - THRESHOLD), 0, 2 * bias_current)

    blocks = one_device(table_of(limiter), THRESHOLD + bias_current / G_LINEAR)
    result = model.compression(blocks, np.arange(-30.0, 2.0, 0.05))
    for compression_db, found in ((1, result.p1db_dbm), (3, result.psat_dbm)):
        swing = limiter_swing(bias_current / G_LINEAR, compression_db)
        current = G_LINEAR * swing * 10 ** (-compression_db / 20)
        expected = 10 * math.log10(0.5 * 50 * current ** 2 / 1e-3)
        assert found == pytest.approx(expected, abs=0.02)


def test_coarse_table_shows_no_false_expansion():
    # a square law well above threshold on 20 mV steps: below 30 mV of swing
    # the gain must stay within 0.01 dB of its small-signal value
    vgs = np.arange(0.0, 2.2001, 0.02)
    vds = np.arange(0.0, 8.0001, 0.1)
    table = DeviceTable(vgs, vds, square_law(vgs[:, None], vds[None, :]) * np.ones((1, len(vds))))
    blocks = one_device(table, THRESHOLD + 0.503)
    points = model.drive_points(blocks, np.arange(-50.0, -28.0, 1.0))
    gains = np.array([point.gain_db for point in points])
    assert np.max(np.abs(gains - gains[0])) < 0.01


def test_compression_that_never_reaches_one_db_raises():
    blocks = one_device(table_of(square_law), THRESHOLD + 1.5)
    with pytest.raises(ModelError, match="compresses only"):
        model.compression(blocks, np.arange(-40.0, -30.0, 1.0))


def test_sweep_levels_are_fine_above_minus_20_dbm():
    levels = model.sweep_levels()
    steps = np.diff(levels)
    assert levels[0] == -40.0 and levels[-1] == pytest.approx(6.0)
    assert np.all(steps[levels[:-1] < -20.0] == 1.0)
    assert np.allclose(steps[levels[:-1] >= -20.0], 0.25)
    assert -20.0 in levels and len(levels) == 20 + 105


def test_crossing_interpolates_between_levels():
    assert model.crossing([0, 1, 2], [0.0, 0.5, 1.5], 1.0) == pytest.approx(1.5)
    assert model.crossing([0, 1, 2], [0.0, 0.2, 0.4], 1.0) is None


# trim

def test_trim_model_recovers_the_dac_line_and_the_budget():
    unit, offset = 180e-6, 50e-6
    iq = unit * (24 + np.arange(32)) + offset
    result = model.trim_model(iq, 7e-3, 0.8, 0.4)
    assert result.unit_a == pytest.approx(unit, rel=1e-9)
    assert result.offset_a == pytest.approx(offset, abs=1e-12)
    nearest = int(np.argmin(np.abs(iq - 7e-3)))
    assert result.code == nearest
    assert result.quantisation_pct == pytest.approx(abs(iq[nearest] - 7e-3) / 7e-3 * 100, rel=1e-6)
    assert result.rail_pct == pytest.approx(0.6)
    assert result.error_pct == pytest.approx(result.quantisation_pct + 0.6)


def test_trim_model_shares_add_in_either_order():
    iq = 200e-6 * (24 + np.arange(32))
    assert (model.trim_model(iq, 7e-3, 0.9, 0.1).error_pct
            == pytest.approx(model.trim_model(iq, 7e-3, 0.1, 0.9).error_pct))


@pytest.mark.parametrize("iq", [np.ones(31) * 1e-3, np.r_[np.ones(31), math.nan] * 1e-3,
                                -200e-6 * (24 + np.arange(32))])
def test_trim_model_refuses_bad_sweeps(iq):
    with pytest.raises(ModelError):
        model.trim_model(iq, 7e-3, 0.5, 0.5)


# block files

OP_TEXT = ("vdd 3.3\nvdd18 1.8\ndriver_gate 0.85\ndriver_drain 0.9\nvss 0.01\n"
           "gate 1.5\nsrc 0.002\ndrain 3.25\nrep 1.45\nibias 1.21\nsupply_current 0.007\n"
           "supply18_current 0.011\n")
NODES = model.NODES
FREQUENCIES = [100.0 + 850e6 * harmonic for harmonic in range(model.HARMONICS + 1)]


def write_ac(path, frequencies, columns):
    """An ngspice wrdata table with wr_singlescale: the frequency, then real and imaginary parts."""
    header = ["frequency"] + [name for name in NODES for _ in (0, 1)]
    lines = [" " + " ".join(header)]
    for index, frequency in enumerate(frequencies):
        values = [frequency]
        for name in NODES:
            values += [columns[name][index].real, columns[name][index].imag]
        lines.append(" " + " ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_blocks(folder, seed=1):
    """Block files whose node voltages follow a known pattern, and the rows they must give."""
    generator = np.random.default_rng(seed)
    (folder / "model_op.txt").write_text(OP_TEXT)
    (folder / "model_noise.txt").write_text(" frequency onoise_spectrum\n 8.5e8 2e-9\n")
    expected = {}
    frequencies = FREQUENCIES
    for excitation in model.EXCITATIONS:
        columns = {name: generator.normal(size=len(frequencies))
                   + 1j * generator.normal(size=len(frequencies)) for name in NODES}
        write_ac(folder / f"model_ac_{excitation}.txt", frequencies, columns)
        g1, d1, vss, gate, src, drain, rep, load, rfin, pin, ibias = (
            columns[name] for name in NODES)
        expected[excitation] = np.array([g1 - vss, d1 - vss, gate - src, drain - src, rep - src,
                                         rep - src, ibias - vss, ibias - vss, load, rfin, pin,
                                         vss - src]).T
    return expected


def tables():
    return (table_of(lambda vgs, vds: 0.05 * vgs + 0.001 * vds), table_of(square_law),
            table_of(square_law), table_of(square_law))


def test_block_files_give_the_embedding_rows(tmp_path):
    expected = write_blocks(tmp_path)
    blocks = model.read_blocks(tmp_path, *tables())
    embedding = blocks.embedding
    assert embedding.drive == pytest.approx(expected["source"], rel=1e-9)
    assert embedding.current[:, :, 0] == pytest.approx(expected["driver"], rel=1e-9)
    assert embedding.current[:, :, 1] == pytest.approx(expected["array"], rel=1e-9)
    assert embedding.current[:, :, 2] == pytest.approx(expected["replica"], rel=1e-9)
    assert embedding.current[:, :, 3] == pytest.approx(expected["bias"], rel=1e-9)
    assert embedding.load == pytest.approx(expected["load"], rel=1e-9)
    assert embedding.drive[:, embedding.probe_row("body")] == pytest.approx(
        expected["source"][:, 11], rel=1e-9)
    assert embedding.drive[:, embedding.load_row] == pytest.approx(expected["source"][:, 8], rel=1e-9)
    assert blocks.supply_a == pytest.approx(0.007) and blocks.supply18_a == pytest.approx(0.011)
    assert blocks.drain_v == pytest.approx(3.25)
    driver, array, replica, diode = embedding.devices
    # ibias 1.21 V over the chip's ground at 0.01 V
    assert diode.gate_bias == pytest.approx(1.2) and diode.drain_bias == pytest.approx(1.2)
    assert replica.gate_bias == pytest.approx(1.448) and replica.drain_bias == pytest.approx(1.448)
    assert driver.gate_bias == pytest.approx(0.84) and driver.drain_bias == pytest.approx(0.89)
    assert array.gate_bias == pytest.approx(1.498) and array.drain_bias == pytest.approx(3.248)
    assert blocks.noise_v2_hz == pytest.approx(4e-18, rel=1e-9)


@pytest.mark.parametrize("name", ["model_ac_array.txt", "model_ac_load.txt",
                                  "model_ac_bias.txt", "model_ac_array_gate.txt"])
def test_missing_response_file_raises(tmp_path, name):
    write_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match="no such wrdata file"):
        model.read_blocks(tmp_path, *tables())


def test_garbled_load_response_raises(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "model_ac_load.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        model.read_blocks(tmp_path, *tables())


def test_load_response_without_the_load_node_raises(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "model_ac_load.txt"
    path.write_text(path.read_text().replace("v(load)", "v(lode)"))
    with pytest.raises(ModelError, match="'v\\(load\\)' not found"):
        model.read_blocks(tmp_path, *tables())


def test_response_at_the_wrong_frequencies_raises(tmp_path):
    write_blocks(tmp_path)
    count = len(FREQUENCIES)
    columns = {name: np.ones(count, dtype=complex) for name in NODES}
    # 1 kHz in place of 100 Hz, then the harmonics without the offset
    for frequencies in ([1e3] + FREQUENCIES[1:], [100.0] + [850e6 * n for n in range(1, count)]):
        write_ac(tmp_path / "model_ac_driver.txt", frequencies, columns)
        with pytest.raises(ModelError, match=f"not 100 Hz, then f0 to {count - 1} f0"):
            model.read_blocks(tmp_path, *tables())
    write_ac(tmp_path / "model_ac_driver.txt", FREQUENCIES[:-1],
             {name: np.ones(count - 1, dtype=complex) for name in NODES})
    with pytest.raises(ModelError, match=f"expected {count} frequencies"):
        model.read_blocks(tmp_path, *tables())


@pytest.mark.parametrize("name, text, message", [
    ("model_op.txt", OP_TEXT.replace("drain 3.25\n", ""), "missing drain"),
    ("model_op.txt", OP_TEXT.replace("ibias 1.21\n", ""), "missing ibias"),
    ("model_op.txt", OP_TEXT.replace("ibias 1.21", "ibias 0.508"), "bias draws .* A at its bias"),
    ("model_op.txt", OP_TEXT.replace("gate 1.5", "gate x"), "not a number"),
    ("model_op.txt", OP_TEXT.replace("gate 1.5", "gate 0.5"), "array draws .* A at its bias"),
    ("model_op.txt", OP_TEXT + "src 0.1\n", "given twice"),
    ("model_op.txt", OP_TEXT.replace("supply18_current 0.011\n", ""), "missing supply18_current"),
    ("model_op.txt", OP_TEXT.replace("supply_current 0.007", "supply_current -0.007"),
     "absorbs power"),
    ("model_noise.txt", " frequency onoise_spectrum\n 8.5e8 -1e-9\n", "not positive"),
    ("model_ac_source.txt", "", "empty file"),
])
def test_garbled_block_files_raise(tmp_path, name, text, message):
    write_blocks(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_blocks(tmp_path, *tables())


def test_driver_table_file_reads_the_probe_current():
    table = model.read_driver_table(CASES / "model_driver.txt")
    assert float(table(1.0, 2.0)) == pytest.approx(0.02, rel=1e-9)


def test_replica_table_is_the_same_at_every_drain():
    table = model.read_replica_table(CASES / "model_replica.txt")
    assert float(table(1.0, 0.3)) == pytest.approx(float(table(1.0, 7.0)))
    assert float(table(1.0, 1.0)) == pytest.approx(1e-4, rel=1e-9)


def test_bias_table_is_the_diode_current_against_ibias():
    table = model.read_bias_table(CASES / "model_bias.txt")
    # the case holds 1 mA/V^2 (V - 0.5 V)^2 as the current of the source of vgs
    assert float(table(1.0, 0.0)) == pytest.approx(0.25e-3, rel=1e-9)
    assert float(table(1.0, 5.0)) == pytest.approx(0.25e-3, rel=1e-9)
    assert float(table(1.5, 0.0)) == pytest.approx(1e-3, rel=1e-9)


@pytest.mark.parametrize("name, message", [("model_bias_garbled.txt", "rise strictly"),
                                           ("model_bias_missing.txt", "no such wrdata file")])
def test_bad_bias_table_raises(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_bias_table(CASES / name)


def test_replica_table_that_falls_back_raises():
    with pytest.raises(ModelError, match="rise strictly"):
        model.read_replica_table(CASES / "model_replica_garbled.txt")


# transistor check

def check_sweep(schedule, limit_w, gain=100.0, samples_per_cycle=32):
    """A check run with Pout = G P / (1 + G P / P_limit) at each level."""
    f0 = schedule.f0
    count = int(round(schedule.stop() * f0 * samples_per_cycle)) + 1
    time = np.arange(count) / (f0 * samples_per_cycle)
    starts = [schedule.level_start(index) for index in range(1, schedule.levels)]
    level = np.searchsorted(starts, time, side="right")
    available = 1e-3 * 10 ** (np.array(schedule.levels_dbm)[level] / 10)
    pout = gain * available / (1 + gain * available / limit_w)
    omega = 2 * math.pi * f0 * time
    source = np.sqrt(8 * 50 * available)
    return {
        "time": time,
        "v(load)": np.sqrt(2 * 50 * pout) * np.cos(omega),
        "v(drain)": 3.3 - np.cos(omega),
        "i(vvdd)": -0.02 * np.ones_like(time),
        "i(vvdd18)": -0.01 * np.ones_like(time),
        "v(rfin)": source / 2 * np.cos(omega),
        "i(vrf)": -source / 100 * np.cos(omega),
    }


def limiter_p1db_dbm(limit_w, gain, reference_dbm):
    # gain falls 1 dB below its value at the reference level
    reference = 1e-3 * 10 ** (reference_dbm / 10)
    offset = 10 * math.log10(1 + gain * reference / limit_w)
    ratio = 10 ** ((1 + offset) / 10) - 1
    return 10 * math.log10(limit_w * ratio / (1 + ratio) / 1e-3)


def test_check_levels_straddle_the_model_point():
    assert model.check_levels(-11.3) == (-31.0, -13.0, -12.0, -11.0, -10.0, -9.0)


def test_transistor_p1db_of_a_soft_limiter():
    limit = 20e-3
    schedule = CheckSchedule(850e6, model.check_levels(-13.0), 3.3, 1.8)
    pout, levels = model.transistor_p1db(schedule, check_sweep(schedule, limit))
    expected = limiter_p1db_dbm(limit, 100.0, schedule.levels_dbm[0])
    # 1 dB steps, linear interpolation: within 0.05 dB of the closed form
    assert pout == pytest.approx(expected, abs=0.05)
    assert len(levels) == 6


@pytest.mark.parametrize("centre, message", [(-25.0, "only .* compressed"), (0.0, "already")])
def test_transistor_p1db_outside_the_levels_raises(centre, message):
    schedule = CheckSchedule(850e6, model.check_levels(centre), 3.3, 1.8)
    with pytest.raises(ModelError, match=message):
        model.transistor_p1db(schedule, check_sweep(schedule, 20e-3))


def test_first_check_level_is_held_longer():
    schedule = CheckSchedule(850e6, (-30.0, -12.0, -11.0, -10.0), 3.3, 1.8)
    cycles = [round((schedule.level_end(level) - schedule.level_start(level)) * 850e6)
              for level in range(schedule.levels)]
    assert cycles == [80, 120, 80, 80]
    assert round(schedule.level_start(0) * 850e6) == 20
    assert round(schedule.stop() * 850e6) == 20 + 80 + 120 + 80 + 80


def test_drive_expression_steps_at_each_level():
    schedule = CheckSchedule(850e6, (-30.0, -10.0, -9.0), 3.3, 1.8)
    text = model.drive_expression(schedule)
    first = model.open_circuit_amplitude(-30.0)
    assert text.startswith(f"{first:.6g} ")
    assert f"(time >= {schedule.level_start(1):.9g})" in text
    assert text.count("time >=") == 2


# body effect

def test_body_sweeps_give_the_body_transconductance():
    gate, conductance = model.read_body(CASES / "model_body_array_up.txt",
                                        CASES / "model_body_array_down.txt", "v(gate)", "i(vds)", -1.0)
    assert conductance == pytest.approx(np.full(len(gate), 0.003), rel=1e-6)
    # and with the runs swapped the sign turns
    _, swapped = model.read_body(CASES / "model_body_array_down.txt",
                                 CASES / "model_body_array_up.txt", "v(gate)", "i(vds)", -1.0)
    assert swapped == pytest.approx(-conductance, rel=1e-9)


@pytest.mark.parametrize("down, message", [("model_body_array_shifted.txt", "gate voltages differ"),
                                           ("model_body_array_missing.txt", "no such wrdata file")])
def test_bad_body_sweep_raises(down, message):
    with pytest.raises(ModelError, match=message):
        model.read_body(CASES / "model_body_array_up.txt", CASES / down, "v(gate)", "i(vds)", -1.0)


def test_body_coefficient_is_gmb_over_gm():
    body = (np.linspace(0.0, 2.0, 11), np.full(11, 0.003))
    table = table_of(lambda vgs, vds: 0.01 * vgs + 0 * vds)
    assert model.body_coefficient(body, table, 1.0, 3.0) == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(ModelError, match="outside the body sweep"):
        model.body_coefficient(body, table, 2.5, 3.0)
    with pytest.raises(ModelError, match="outside 0 to 1"):
        model.body_coefficient((body[0], -body[1]), table, 1.0, 3.0)


def test_body_swing_adds_to_the_gate_swing():
    # square law with v_gs + eta v_bs: a body swing of beta in phase with a gate
    # swing A acts as a gate swing A (1 + eta beta) on the rectified current
    overdrive, swing, eta, beta = 0.5, 0.3, 0.3, 0.5
    device = model.Device("array", table_of(square_law), THRESHOLD + overdrive, 3.3, eta)
    drive = np.zeros((4, 4), dtype=complex)
    current = np.zeros((4, 4, 1), dtype=complex)
    drive[1, 0], drive[1, 3] = 1.0, beta
    drive[1, 1] = drive[1, 2] = -50 * device.gm * (1 + eta * beta)
    current[1, 1, 0] = current[1, 2, 0] = -50.0
    embedding = model.Embedding((device,), drive, current, probes=("body",))
    solution = model.harmonic_solution(embedding, swing)
    effective = swing * (1 + eta * beta)
    assert solution.currents[0] == pytest.approx(K_SQUARE * (overdrive ** 2 + effective ** 2 / 2),
                                                 rel=1e-4)
    assert abs(solution.voltages[1, 1]) == pytest.approx(50 * 2 * K_SQUARE * overdrive * effective,
                                                         rel=1e-4)


def test_block_files_with_body_sweeps_shift_the_gate_bias(tmp_path):
    write_blocks(tmp_path)
    body = (np.linspace(0.0, 3.0, 31), np.full(31, 0.003))
    blocks = model.read_blocks(tmp_path, *tables(), body, body)
    _, array, replica, diode = blocks.embedding.devices
    assert diode.body == 0
    # square law at 1.498 V: g_m = 2 K 0.498, and v_bs = 0.01 - 0.002 at the bias
    eta = 0.003 / (2 * K_SQUARE * 0.498)
    assert array.body == pytest.approx(eta, rel=1e-4)
    assert array.gate_bias == pytest.approx(1.498 + eta * 0.008, rel=1e-6)
    assert replica.body > 0 and replica.drain_bias == pytest.approx(1.448)


# other loads

def divider(harmonics=3):
    """A 50 ohm source into the load node, with a device drawing current from that node.

    Rows: the device's gate (the source itself), its drain (the load node) and the load.
    """
    device = model.Device("array", table_of(lambda vgs, vds: 0 * vgs + 0 * vds + 1e-3), 1.0, 3.0)
    count = harmonics + 1
    drive = np.zeros((count, 3), dtype=complex)
    current = np.zeros((count, 3, 1), dtype=complex)
    load = np.zeros((count, 3), dtype=complex)
    drive[:, 0], drive[:, 1], drive[:, 2] = 1.0, 0.5, 0.5
    current[:, 1, 0] = current[:, 2, 0] = -25.0
    load[:, 1] = load[:, 2] = 25.0
    return model.Blocks(3.3, 1.8, model.Embedding((device,), drive, current, load), 0)


@pytest.mark.parametrize("magnitude, phase", [(0.5, 90.0), (1 / 3, 225.0), (0.2, 0.0)])
def test_load_update_gives_the_voltage_divider(magnitude, phase):
    mismatch = Mismatch(magnitude, phase)
    loaded = model.with_load(divider(), mismatch).embedding
    for harmonic in range(4):
        impedance = mismatch.impedance(harmonic * model.F0)
        admittance = 0 if cmath.isinf(impedance) else 1 / impedance
        parallel = 1 / (1 / 50 + admittance)
        assert loaded.drive[harmonic, 2] == pytest.approx(1 / (1 + 50 * admittance), rel=1e-9)
        assert loaded.drive[harmonic, 0] == pytest.approx(1.0, rel=1e-12)
        assert loaded.current[harmonic, 2, 0] == pytest.approx(-parallel, rel=1e-9)
        assert loaded.load[harmonic, 1] == pytest.approx(parallel, rel=1e-9)


def test_load_update_can_be_chained():
    first, second = Mismatch(0.5, 90.0), Mismatch(0.2, 300.0)
    chained = model.with_load(model.with_load(divider(), first), second).embedding
    direct = model.with_load(divider(), second).embedding
    assert chained.drive == pytest.approx(direct.drive, rel=1e-9)
    assert chained.current == pytest.approx(direct.current, rel=1e-9)


def test_blocks_without_a_load_response_refuse_a_load():
    blocks = one_device(table_of(square_law), THRESHOLD + 0.5)
    with pytest.raises(ModelError, match="no response to a current into the load"):
        model.with_load(blocks, Mismatch(0.2, 0.0))


def amplifier(overdrive=0.5, load=50.0):
    """A square-law channel on the gate, its drain into 50 ohm at every harmonic and a choke at DC.

    The input is matched, so rfin is half the source. The load row reads the drain.
    """
    device = model.Device("array", table_of(square_law), THRESHOLD + overdrive, 3.3)
    count = 4
    drive = np.zeros((count, 6), dtype=complex)
    current = np.zeros((count, 6, 1), dtype=complex)
    response = np.zeros((count, 6), dtype=complex)
    drive[1, 0], drive[1, 3] = 1.0, 0.5
    for harmonic in range(1, count):
        drive_drain = -load * device.gm if harmonic == 1 else 0.0
        drive[harmonic, 1] = drive[harmonic, 2] = drive[harmonic, 4] = drive_drain
        current[harmonic, 1, 0] = current[harmonic, 2, 0] = current[harmonic, 4, 0] = -load
        response[harmonic, 1] = response[harmonic, 2] = response[harmonic, 4] = load
    embedding = model.Embedding((device,), drive, current, response, ("rfin", "drain", "body"))
    return model.Blocks(3.3, 1.8, embedding, 0, 1e-18, supply_a=device.bias_current,
                        supply18_a=0.005, drain_v=3.3)


def test_centre_load_gives_the_fifty_ohm_result():
    blocks = amplifier()
    centre = model.with_load(blocks, Mismatch(0.0, 0.0))
    assert centre.embedding.drive == pytest.approx(blocks.embedding.drive, rel=1e-12, abs=1e-15)
    assert centre.noise_v2_hz == blocks.noise_v2_hz
    levels = np.arange(-40.0, -20.0, 1.0)
    for plain, loaded in zip(model.drive_points(blocks, levels), model.drive_points(centre, levels)):
        assert loaded.pout_dbm == pytest.approx(plain.pout_dbm, abs=1e-9)
        assert loaded.phase_deg == pytest.approx(plain.phase_deg, abs=1e-9)
    # within the harmonic solution's own tolerance, since it starts lower
    point = model.load_point(blocks, Mismatch(0.0, 0.0), -25.0)
    plain, = model.drive_points(blocks, [-25.0])
    assert point.pout_dbm == pytest.approx(plain.pout_dbm, abs=1e-4)


def test_load_point_of_a_square_law_stage():
    overdrive = 0.5
    blocks = amplifier(overdrive)
    point = model.load_point(blocks, Mismatch(0.0, 0.0), -20.0)
    swing = model.open_circuit_amplitude(-20.0)
    first = 2 * K_SQUARE * overdrive * swing
    second = K_SQUARE * swing ** 2 / 2
    p_load = 50 * first ** 2 / 2
    p_in = 1e-3 * 10 ** (-20.0 / 10)
    mean = K_SQUARE * (overdrive ** 2 + swing ** 2 / 2)
    p_dc = 3.3 * mean + 1.8 * 0.005
    assert point.pout_dbm == pytest.approx(10 * math.log10(p_load / 1e-3), abs=1e-3)
    assert point.pin_dbm == pytest.approx(-20.0, abs=1e-9)
    assert point.drain_efficiency_pct == pytest.approx(100 * p_load / (3.3 * mean), rel=1e-3)
    assert point.pae_pct == pytest.approx(100 * (p_load - p_in) / p_dc, rel=1e-3)
    assert point.h2_dbc == pytest.approx(20 * math.log10(first / second), abs=0.01)
    # the drain dips at the current's peak and rises half a cycle later
    assert point.vd_peak_v == pytest.approx(3.3 + 50 * first - 50 * second, rel=1e-4)


def test_load_point_follows_the_load_resistance():
    # |Gamma| = 1/3 at 0 degrees is 100 ohm at f0 in either form of the mismatch
    blocks = amplifier()
    mismatch = Mismatch(1 / 3, 0.0)
    impedance = mismatch.impedance(model.F0)
    point = model.load_point(blocks, mismatch, -30.0)
    swing = model.open_circuit_amplitude(-30.0)
    first = 2 * K_SQUARE * 0.5 * swing
    expected = abs(first * impedance) ** 2 * (1 / impedance).real / 2
    assert point.pout_dbm == pytest.approx(10 * math.log10(expected / 1e-3), abs=0.01)
    centre = model.load_point(blocks, Mismatch(0.0, 0.0), -30.0)
    assert point.pout_dbm > centre.pout_dbm + 2


# charges

def test_charge_tables_hold_the_junction_charge():
    gate, drain = model.read_array_charges(CASES / "model_array_charge.txt")
    # the case holds Q_g = 1 pF v_gs, Q_d = -0.2 pF v_gs + 0.1 pF v_ds and
    # C_j = 0.05 pF (1 + v_ds), whose charge to 2 V is 0.2 pC
    assert float(gate(1.0, 2.0)) == pytest.approx(1e-12, rel=1e-6)
    assert float(drain(1.0, 2.0)) == pytest.approx(-0.2e-12 + 0.2e-12 + 0.2e-12, rel=1e-6)
    assert float(drain(0.0, 0.0)) == pytest.approx(0.0, abs=1e-18)
    device = model.Device("array", table_of(square_law), 1.5, 2.0, charges=(gate, drain))
    (charge, slope_gs, slope_ds), (_, drain_gs, drain_ds) = device.charge_bias
    assert charge == pytest.approx(1.5e-12, rel=1e-6)
    assert slope_gs == pytest.approx(1e-12, rel=1e-4) and slope_ds == pytest.approx(0, abs=1e-16)
    assert drain_gs == pytest.approx(-0.2e-12, rel=1e-4)
    assert drain_ds == pytest.approx(0.1e-12 + 0.05e-12 * 3, rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("model_array_charge_negative.txt", "junction capacitance is negative"),
    ("model_array_charge_short.txt", "do not fill a grid"),
    ("model_array_charge_missing.txt", "no such wrdata file"),
])
def test_bad_charge_tables_raise(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_array_charges(CASES / name)


def test_array_fingers_are_read_from_the_output_cell():
    fingers = model.array_fingers(CASES / "model_fingers.spice")
    assert fingers == [("x0", False), ("x1", True), ("x26", True)]
    with pytest.raises(ModelError, match="no fingers of jtp_out"):
        model.array_fingers(CASES / "model_fingers_none.spice")


def test_finger_lines_take_the_drain_junction_of_each_finger():
    saves, sums = model.finger_lines([("x0", False), ("x1", True)])
    device = "@m.xout.x0.msky130_fd_pr__nfet_g5v0d10v5"
    assert f"save {device}[qg] {device}[qd] {device}[capbs]" in saves.splitlines()
    assert "@m.xout.x1.msky130_fd_pr__nfet_g5v0d10v5[capbd]" in saves
    assert f"let qdrain = qdrain + {device}[qd]" in sums.splitlines()
    assert sums.count("let qgate = qgate + ") == 2
    assert sums.splitlines()[0] == "let qgate = 0 * v(drain)"


def charged_device(gate_curvature, drain_curvature, resistance=50.0):
    """A channel of constant current whose charges are a (v_gs - 1 V)^2, biased at 1 V.

    The gate is driven straight. The gate's charge current flows into `resistance` at
    row 2 and the drain's at row 1.
    """
    vgs = np.linspace(0.0, 2.0, 401)
    vds = np.linspace(0.0, 8.0, 9)

    def charge(curvature):
        return DeviceTable(vgs, vds, curvature * (vgs[:, None] - 1.0) ** 2 * np.ones((1, len(vds))))

    constant = DeviceTable(vgs, vds, np.full((len(vgs), len(vds)), 1e-3))
    device = model.Device("array", constant, 1.0, 3.0,
                          charges=(charge(gate_curvature), charge(drain_curvature)))
    drive = np.zeros((4, 3), dtype=complex)
    current = np.zeros((4, 3, 1), dtype=complex)
    gate = np.zeros((4, 3, 1), dtype=complex)
    drive[1, 0] = 1.0
    current[1:, 1, 0] = -resistance
    gate[1:, 2, 0] = -resistance
    return model.Embedding((device,), drive, current, gate=gate)


def test_charge_excess_draws_the_second_harmonic():
    # Q = a v^2 with v = A cos gives a A^2 / 2 at 2 f0, and the current j 2 w0 Q
    # into R reads -j 2 w0 R a A^2 / 2 there
    swing, resistance = 0.3, 50.0
    gate_curvature, drain_curvature = 1e-12, 0.4e-12
    embedding = charged_device(gate_curvature, drain_curvature, resistance)
    solution = model.harmonic_solution(embedding, swing)
    omega = 2 * math.pi * model.F0
    for row, curvature in ((2, gate_curvature), (1, drain_curvature)):
        expected = -2j * omega * resistance * curvature * swing ** 2 / 2
        assert solution.voltages[2, row] == pytest.approx(expected, rel=1e-3)
        assert abs(solution.voltages[1, row]) < 1e-6 and abs(solution.voltages[0, row]) < 1e-9


def test_charges_without_gate_responses_raise():
    embedding = charged_device(1e-12, 1e-12)
    bare = model.Embedding(embedding.devices, embedding.drive, embedding.current)
    with pytest.raises(ModelError, match="no gate responses"):
        model.harmonic_solution(bare, 0.1)


def test_gate_response_of_the_wrong_shape_raises():
    with pytest.raises(ModelError, match="gate response has shape"):
        model.Embedding((None,), np.zeros((4, 3)), np.zeros((4, 3, 1)), gate=np.zeros((4, 3, 2)))


def test_load_update_reaches_the_gate_responses():
    blocks = divider()
    embedding = blocks.embedding
    gated = replace(blocks, embedding=replace(embedding, gate=embedding.current.copy()))
    loaded = model.with_load(gated, Mismatch(0.5, 90.0)).embedding
    assert loaded.gate == pytest.approx(loaded.current, rel=1e-12)
    assert not np.allclose(loaded.gate, embedding.current)


def test_block_files_give_the_gate_responses(tmp_path):
    expected = write_blocks(tmp_path)
    gate, drain = model.read_array_charges(CASES / "model_array_charge.txt")
    blocks = model.read_blocks(tmp_path, *tables(), driver_charges=(gate, drain),
                               array_charges=(gate, drain))
    embedding = blocks.embedding
    assert embedding.gate[:, :, 0] == pytest.approx(expected["driver_gate"], rel=1e-9)
    assert embedding.gate[:, :, 1] == pytest.approx(expected["array_gate"], rel=1e-9)
    assert not np.any(embedding.gate[:, :, 2:])
    driver, array, replica, diode = embedding.devices
    assert driver.charges and array.charges and not replica.charges and not diode.charges

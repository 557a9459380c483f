import io
import math
import shutil
from pathlib import Path

import pytest

from jiatrimpa.procedure import (
    CASES as KUSHNER_CASES,
    ProcedureError,
    drive_into_load,
    driver_gain_db,
    find_knee,
    input_power_common_lead,
    input_power_miller,
    main,
    output_gain_db,
    parse,
    quiescent_gate,
    run,
    table_shape,
    tuned_load_case,
)
from jiatrimpa.tables import TableError, read_iv_table
from synthetic import write_iv_table

CASES = Path(__file__).parent / "cases"

# Both ideal devices carry 20 mA at vgs 2.0 V above a 1.0 V threshold, and reach their
# flat current at vds 0.1 V, so the knee (90 %) is 0.09 V. The tables run to 5 V of
# drain, room for a full swing at 2.2 V.
VDD = 2.0
V_KNEE = 0.09
I_MAX = 0.02


@pytest.fixture(scope="module")
def iv_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("procedure")
    for shape in ("constant_gm", "square_law", "ohmic"):
        write_iv_table(folder / f"procedure_{shape}.csv", shape, vds_points=51)
    return folder


def case(name):
    return next(item for item in KUSHNER_CASES if item.name == name)


def design(folder, table, vq, swing):
    iv = read_iv_table(folder / table)
    knee = find_knee(iv, 1, VDD, vq + swing)
    return knee, table_shape(iv, 1, VDD, vq, swing, knee.v_knee)


# load-line against Kushner, table 2-2

@pytest.mark.parametrize(
    "table, vq, swing, name, load, power, efficiency",
    [
        ("procedure_constant_gm.csv", 1.5, 0.5, "1b", 191.0, 9.55e-3, 0.5 * 1.91 / 2),
        ("procedure_square_law.csv", 1.5, 0.5, "2b", 191.0, 9.55e-3, 2 / 3 * 1.91 / 2),
        ("procedure_constant_gm.csv", 1.0, 1.0, "3b", 191.0, 9.55e-3, math.pi / 4 * 1.91 / 2),
        ("procedure_square_law.csv", 1.0, 1.0, "4b", 3 * math.pi / 4 * 1.91 / I_MAX,
         2 * 1.91 * I_MAX / (3 * math.pi), 8 / (3 * math.pi) * 1.91 / 2),
    ],
)
def test_table_shape_meets_closed_form(iv_tables, table, vq, swing, name, load, power, efficiency):
    knee, shape = design(iv_tables, table, vq, swing)
    assert knee.v_knee == pytest.approx(V_KNEE, rel=1e-3)
    assert knee.i_max == pytest.approx(I_MAX, rel=1e-6)

    bound = tuned_load_case(case(name), VDD, knee.v_knee, knee.i_max)
    assert bound.load == pytest.approx(load, rel=1e-6)
    assert bound.power == pytest.approx(power, rel=1e-6)
    assert bound.efficiency == pytest.approx(efficiency, rel=1e-6)

    # the ideal table's knee is soft over its last 0.01 V, which costs about 1 %
    assert shape.load == pytest.approx(load, rel=0.02)
    assert shape.power == pytest.approx(power, rel=0.02)
    assert shape.efficiency == pytest.approx(efficiency, rel=0.02)


def test_shapes_tell_the_cases_apart(iv_tables):
    _, constant = design(iv_tables, "procedure_constant_gm.csv", 1.5, 0.5)
    _, square = design(iv_tables, "procedure_square_law.csv", 1.5, 0.5)
    _, class_b = design(iv_tables, "procedure_constant_gm.csv", 1.0, 1.0)

    # Kushner, table 2-1, class A linear gm has |I[2]| = I_max/16 two-sided, and the
    # cosine drive used here makes it positive
    assert abs(constant.harmonics[2]) < 0.02 * constant.fundamental
    assert square.harmonics[2] == pytest.approx(I_MAX / 8, rel=0.05)
    assert square.dc == pytest.approx(3 * I_MAX / 8, rel=0.01)
    assert constant.dc == pytest.approx(I_MAX / 2, rel=0.01)
    assert class_b.dc == pytest.approx(I_MAX / math.pi, rel=0.01)
    assert class_b.conduction_deg == pytest.approx(180, abs=3)
    assert constant.conduction_deg > 330


def test_drain_swings_against_the_gate(iv_tables):
    # a knee set at 0 V drives the peak of the gate swing into the triode region
    iv = read_iv_table(iv_tables / "procedure_constant_gm.csv")
    shape = table_shape(iv, 1, VDD, 1.5, 0.5, 0.0)
    assert shape.fundamental < 0.8 * I_MAX / 2


def test_case_4b_formula():
    bound = tuned_load_case(case("4b"), 3.3, 0.5, 0.025)
    assert bound.load == pytest.approx(263.89, rel=1e-4)
    assert bound.power == pytest.approx(14.854e-3, rel=1e-4)
    assert bound.efficiency == pytest.approx(0.72026, rel=1e-4)
    assert tuned_load_case(case("1b"), 3.3, 0.5, 0.025).load == pytest.approx(224.0)


def test_quiescent_gate(iv_tables):
    iv = read_iv_table(iv_tables / "procedure_square_law.csv")
    assert quiescent_gate(iv, 1, VDD, 5e-3) == pytest.approx(1.5, abs=2e-3)
    assert quiescent_gate(iv, 4, VDD, 5e-3) == pytest.approx(1.25, abs=2e-3)
    with pytest.raises(ProcedureError, match="never reaches Iq"):
        quiescent_gate(iv, 1, VDD, 1.0)


# drive into a given load

def test_drive_below_the_optimum(iv_tables):
    # 10 mA of fundamental from 1.5 +- 0.5 V, and the drain never falls to the 0.1 V
    # flat point, so V = R I_1 exactly
    iv = read_iv_table(iv_tables / "procedure_constant_gm.csv")
    loaded = drive_into_load(iv, 1, VDD, 1.5, 0.5, 100.0)
    assert loaded.drain_swing == pytest.approx(1.0, rel=1e-4)
    assert loaded.fundamental == pytest.approx(0.01, rel=1e-4)
    assert loaded.peak_current == pytest.approx(0.02, rel=1e-4)
    assert loaded.power == pytest.approx(5e-3, rel=1e-4)
    assert loaded.peak_drain == pytest.approx(3.0, rel=1e-4)

    two = drive_into_load(iv, 2, VDD, 1.5, 0.5, 50.0)
    assert two.drain_swing == pytest.approx(1.0, rel=1e-4)
    assert two.fundamental == pytest.approx(0.02, rel=1e-4)


def test_drive_above_the_optimum_stops_at_the_knee(iv_tables):
    # 250 ohm asks for 2.5 V, more than the rail allows. The drain's trough meets the
    # gate's crest, runs below the flat point and holds the swing just under VDD. A
    # drain in phase with the gate would never reach the knee and leave the table.
    iv = read_iv_table(iv_tables / "procedure_constant_gm.csv")
    loaded = drive_into_load(iv, 1, VDD, 1.5, 0.5, 250.0)
    assert VDD - V_KNEE < loaded.drain_swing < VDD
    assert loaded.fundamental == pytest.approx(loaded.drain_swing / 250.0, rel=1e-4)
    assert loaded.fundamental < 0.0085


def test_drive_at_the_table_shape_load(iv_tables):
    knee, shape = design(iv_tables, "procedure_square_law.csv", 1.5, 0.5)
    iv = read_iv_table(iv_tables / "procedure_square_law.csv")
    loaded = drive_into_load(iv, 1, VDD, 1.5, 0.5, shape.load)
    assert loaded.drain_swing == pytest.approx(VDD - knee.v_knee, rel=1e-4)
    assert loaded.power == pytest.approx(shape.power, rel=1e-4)


def test_drive_peak_rises_with_the_load(iv_tables):
    iv = read_iv_table(iv_tables / "procedure_square_law.csv")
    small, large = (drive_into_load(iv, 1, 2.2, 1.5, 0.5, load) for load in (150.0, 250.0))
    assert small.peak_drain == pytest.approx(2.2 + 1.5, rel=1e-3)
    assert large.peak_drain > small.peak_drain + 0.3
    assert small.fundamental > large.fundamental


def test_drive_that_cannot_be_met(iv_tables):
    iv = read_iv_table(iv_tables / "procedure_constant_gm.csv")
    with pytest.raises(ProcedureError, match="1e.06 ohm at 2 V swings the drain outside the table"):
        drive_into_load(iv, 1, VDD, 1.5, 0.5, 1e6)
    with pytest.raises(ProcedureError, match="must be positive, found -250 ohm"):
        drive_into_load(iv, 1, VDD, 1.5, 0.5, -250.0)
    with pytest.raises(ProcedureError, match="no fundamental"):
        drive_into_load(iv, 1, VDD, 0.5, 0.2, 250.0)


@pytest.mark.parametrize("load", ["0", "-250", "250x"])
def test_bad_load_argument(load, tmp_path):
    with pytest.raises(SystemExit):
        parse(["--iv", "iv.csv", "--tables", str(tmp_path), "--load", load])


# tables that cannot give a load-line

def test_table_that_never_reaches_i_max(iv_tables):
    iv = read_iv_table(iv_tables / "procedure_ohmic.csv")
    with pytest.raises(ProcedureError, match="never saturates.*never reaches I_max"):
        find_knee(iv, 1, VDD, 1.5)

    iv = read_iv_table(iv_tables / "procedure_constant_gm.csv")
    with pytest.raises(ProcedureError, match="below the full drive 2.500 V, so I_max is not in"):
        find_knee(iv, 1, VDD, 2.5)


def test_missing_and_garbled_tables_fail(iv_tables, tmp_path, capsys):
    tables = gmid_folder(tmp_path)
    assert main(["--iv", str(tmp_path / "iv_nfet_g5v0d10v5.csv"), "--tables", str(tables)]) == 1
    assert "no such I-V table" in capsys.readouterr().err

    assert main(["--iv", str(CASES / "procedure_garbled.csv"), "--tables", str(tables)]) == 1
    assert "line 7: expected 3 fields" in capsys.readouterr().err

    empty = tmp_path / "empty"
    empty.mkdir()
    iv = str(iv_tables / "procedure_square_law.csv")
    assert main(["--iv", iv, "--tables", str(empty)]) == 1
    assert "gmid_nfet_g5v0d10v5.csv: no such gm/ID table" in capsys.readouterr().err


def test_drain_peak_beyond_the_table_fails(iv_tables, tmp_path):
    args = parse(["--iv", str(iv_tables / "procedure_square_law.csv"), "--tables",
                  str(gmid_folder(tmp_path)), "--fingers", "1", "--vdd", "3.3", "--iq", "5e-3"])
    with pytest.raises(ProcedureError, match="below the drain peak"):
        run(args, io.StringIO())


# input power and gain, Kushner section 3.1.1

def test_input_power():
    omega = 2 * math.pi * 1e9
    assert input_power_common_lead(omega, 1e-12, 0.5, 2.0, 1.0, 0.05, 1e-9) == pytest.approx(
        2.6154e-4, rel=1e-4
    )
    simple = input_power_common_lead(omega, 1e-12, 0.5, 2.0, 0.0, 0.05, 0.0)
    assert simple == pytest.approx(0.5 * omega**2 * 1e-24 * 0.25 * 2.0)

    # C_f = 1 pF and r_f = 18 ohm, so the bracket is 4 x (2 + 18 / 4)
    assert input_power_miller(omega, 1e-12, 0.1e-12, 0.5, 2.0, 0.05, 180.0) == pytest.approx(
        1.28305e-4, rel=1e-4
    )
    assert input_power_miller(omega, 1e-12, 0.0, 0.5, 2.0, 0.05, 180.0) == pytest.approx(simple)


def test_stage_gains():
    omega = 2 * math.pi * 850e6
    assert driver_gain_db(0.1, 100.0, 0.0, 0.0, omega) == pytest.approx(20.0)
    assert driver_gain_db(0.1, 100.0, 0.01, 0.0, omega) == pytest.approx(20 * math.log10(5))
    corner = 1 / (omega * 100.0)
    assert driver_gain_db(0.1, 100.0, 0.0, corner, omega) == pytest.approx(20 - 10 * math.log10(2))

    assert output_gain_db(0.04, 1e12, 200.0, 50.0, 0.0) == pytest.approx(20 * math.log10(4))
    assert output_gain_db(0.04, 1e12, 200.0, 50.0, 1.2) == pytest.approx(20 * math.log10(4) - 1.2)
    assert output_gain_db(0.04, 200.0, 200.0, 50.0, 0.0) == pytest.approx(20 * math.log10(2))


# whole procedure

def gmid_folder(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir(exist_ok=True)
    for name in ("gmid_nfet_g5v0d10v5.csv", "gmid_nfet_01v8.csv"):
        shutil.copy(CASES / "tables_gmid.csv", folder / name)
    return folder


def test_report_lines(iv_tables, tmp_path):
    args = parse([
        "--iv", str(iv_tables / "procedure_square_law.csv"),
        "--tables", str(gmid_folder(tmp_path)), "--fingers", "1", "--vdd", "2.0",
        "--vdd-max", "2.2", "--iq", "5e-3", "--swing", "0.5",
    ])
    stream = io.StringIO()
    run(args, stream)
    lines = stream.getvalue().splitlines()

    values = {}
    for line in lines:
        assert "=" not in line, line
        label, _, value = line.partition(": ")
        assert value, line
        values[label] = value
    assert values["knee voltage"] == "0.0900 V"
    assert values["I_max"] == "20.0 mA"
    assert values["quiescent gate voltage"] == "1.500 V"
    assert values["case 2b (linear gm, class A) drain load"] == "191 ohm"
    assert values["peak drain voltage at 2.2 V with the full swing to the knee"] == "4.31 V"
    assert values["driver drain voltage"] == "0.850 V"


def test_report_lines_at_the_built_load(iv_tables, tmp_path):
    args = parse([
        "--iv", str(iv_tables / "procedure_constant_gm.csv"),
        "--tables", str(gmid_folder(tmp_path)), "--fingers", "1", "--vdd", "2.0",
        "--vdd-max", "2.2", "--vq", "1.5", "--swing", "0.5", "--load", "100",
        "--network-loss", "1.0",
    ])
    stream = io.StringIO()
    run(args, stream)
    figures = {}
    for line in stream.getvalue().splitlines():
        label, _, value = line.partition(": ")
        number, _, unit = value.partition(" ")
        figures[label] = (float(number), unit) if label.startswith(("at ", "built", "table")) else value

    # constant gm, 10 mA of fundamental into 100 ohm, and the knee at 0.09 V
    expected = {
        "built drain load": (100.0, "ohm"),
        "at 100 ohm, fundamental drain current for the full swing": (19.1, "mA"),
        "at 100 ohm, fundamental drain current": (10.0, "mA"),
        "at 100 ohm, drain swing": (1.0, "V"),
        "at 100 ohm, output power": (6.99, "dBm"),
        "at 100 ohm, output power after the network": (5.99, "dBm"),
        "at 100 ohm, peak drain voltage at 2.2 V": (3.2, "V"),
    }
    optimum = f"at {figures['table shape drain load'][0]:.0f} ohm"
    expected[f"{optimum}, drain swing"] = (VDD - V_KNEE, "V")
    for label, (value, unit) in expected.items():
        assert figures[label][1] == unit, label
        assert figures[label][0] == pytest.approx(value, rel=2e-3), label

import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import chrsize

from chrsize import admittance, bias, circuit, ngspice, size, sizes, stage

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna_5g.toml"
SIZES = ROOT / "design" / "lna_sizes.toml"
# the sizing's operating point against ngspice's .op of the exported schematic
VOLTAGE_BAND = 0.01
CURRENT_BAND = 0.02
# the spec's branch currents against the operating point of the sized design at tt
TARGET_BAND = 0.005
# the corners of the locked file at which the operating point is held to ngspice's
CORNERS = ("tt", "slow_hot")
SIGNOFF_CORNERS = list(size.load_spec(SPEC)["corners"])
SIGNAL = circuit.lna().signal_transistors()
NODES = ("in", "x", "gb", "z", "out", "vb1", "vb2", "vb3", "vb6", "vb8", "vbp")


@pytest.fixture(scope="module")
def tables(corner_tables):
    return corner_tables


def size_with(spec_path, tables, out):
    return chrsize("size", "lna", "--spec", str(spec_path), "--lut", str(tables), "--out", str(out),
                   "--schematic", "none")


@pytest.fixture(scope="module")
def sized(tables, tmp_path_factory):
    out = tmp_path_factory.mktemp("sized") / "lna_sizes.toml"
    status, printed = size_with(SPEC, tables, out)
    return status, printed, out


def test_sizing_passes_its_own_checks(sized):
    status, printed, out = sized
    assert status == 0, printed
    assert "sizing failure" not in printed
    assert out.is_file()


def test_sizing_reproduces_the_committed_sizes(sized):
    _, _, out = sized
    assert out.read_text() == SIZES.read_text()


def test_sizing_writes_every_device_of_the_schematic(sized):
    _, _, out = sized
    assert list(sizes.read(out)) == list(circuit.lna())


def test_sized_design_carries_the_spec_currents(sized, tables):
    _, _, out = sized
    spec = size.load_spec(SPEC)
    point = bias.operating_point({"devices": sizes.read(out)}, spec, size.Tables(spec, tables), "tt")
    for key, name in (("I6", "M6"), ("I8", "M8"), ("I1", "M1"), ("I2", "M2"), ("I7", "M7")):
        assert point["currents"][key] == pytest.approx(spec["sizing"][name]["current"], rel=TARGET_BAND), key
    assert point["nodes"]["z"] == pytest.approx(spec["sizing"]["M2"]["vds"], abs=2e-3)
    gb = stage.booster_voltage(spec["corners"]["tt"]["vdd"], point["resistors"]["R6"], point["currents"]["I6"],
                              point["currents"]["I8"])
    assert point["nodes"]["gb"] == pytest.approx(gb, abs=1e-6)
    assert stage.conductance(point) == pytest.approx(spec["sizing"]["conductance"], rel=0.01)
    assert stage.boost(point) == pytest.approx(spec["sizing"]["M6"]["gain"], rel=0.01)
    assert stage.cancellation(point, spec) == pytest.approx(spec["sizing"]["R1"]["cancellation"], rel=0.02)


def test_headroom_printed_for_every_device_and_corner(sized):
    _, printed, _ = sized
    table = printed.split("headroom: VDS against VDsat")[1]
    lna = circuit.lna()
    judged = [name for name in lna if lna[name].transistor and lna[name].role != "startup"]
    assert len(judged) == 22
    for name in judged:
        assert f"\n{name} " in table
    for corner in SIGNOFF_CORNERS:
        assert f"least headroom at {corner}:" in printed


def test_a_headroom_miss_fails_the_sizing(tables, tmp_path):
    # V(z) of 0.3 V leaves M2 below VDsat + 0.1 V at tt too
    spec = tmp_path / "spec.toml"
    spec.write_text(re.sub(r"(\[sizing\.M2\]\n(?:[^\[]*\n)*?vds = )\S+", r"\g<1>0.30", SPEC.read_text(), count=1))
    out = tmp_path / "lna_sizes.toml"
    status, printed = size_with(spec, tables, out)
    assert status != 0, printed
    assert "headroom miss: M2 at tt: VDS 0.3" in printed
    assert not out.exists()


def op_deck(corner):
    settings = size.load_spec(SPEC)["corners"][corner]
    probes = " ".join("v(in)" if node == "in" else "v(out)" if node == "out" else f"v(xdut.{node})"
                      for node in NODES)
    return "\n".join([
        "sizing operating point against ngspice",
        f".lib cornerMOSlv.lib {settings['mos']}",
        f".lib cornerRES.lib res_{settings['res']}",
        f".lib cornerCAP.lib cap_{settings['cap']}",
        f".temp {settings['temp']}",
        ".include lna.spice",
        "xdut in out vdd 0 lna",
        f"vdd vdd 0 {settings['vdd']}",
        "rsrc in 0 1e9",
        ".control",
        "set num_threads=1",
        "op",
        f"print {probes}",
        "let idd = -i(vdd)",
        "print idd",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("corner", CORNERS)
def test_operating_point_against_ngspice(tables, committed_netlist, tmp_path, corner):
    folder = tmp_path / "op"
    folder.mkdir()
    shutil.copy(committed_netlist, folder / "lna.spice")
    found = ngspice.figures(ngspice.run(folder, op_deck(corner)))
    spec = size.load_spec(SPEC)
    design = {"devices": sizes.read(SIZES)}
    point = bias.operating_point(design, spec, size.Tables(spec, tables), corner)
    for node in NODES:
        printed = "v(in)" if node == "in" else "v(out)" if node == "out" else f"v(xdut.{node})"
        assert found[printed] == pytest.approx(point["nodes"][node], abs=VOLTAGE_BAND), node
    assert found["idd"] == pytest.approx(point["idd"], rel=CURRENT_BAND)


@pytest.fixture(scope="module")
def measured_tt(tables):
    # one ac and noise run of every signal device at its tt bias, which both tests below read
    spec = size.load_spec(SPEC)
    design = {"devices": sizes.read(SIZES)}
    point = bias.operating_point(design, spec, size.Tables(spec, tables), "tt")
    return point, admittance.measured_admittances(point, design, spec)


def test_ac_run_matches_the_rf_tables_and_adds_the_transcapacitance(measured_tt):
    # the RF tables' capacitances come from an ac run too, but as a reciprocal set without Cdg
    point, measured = measured_tt
    for name in SIGNAL:
        charge = measured[name]["capacitance"]
        table = point["devices"][name]["capacitance"]
        # rows and columns d, g, s, b; a terminal's own charge is positive and the charge is conserved
        assert np.all(np.diag(charge) > 0), name
        assert np.abs(charge.sum(axis=0)).max() < 0.02 * charge[1, 1], name
        assert measured[name]["loss"][1, 1] > 0, name
        # as ratios, because pytest.approx would let femtofarads pass on its absolute tolerance
        assert charge[1, 1] / table[1, 1] == pytest.approx(1, rel=0.01), name
        assert charge[1, 0] / table[1, 0] == pytest.approx(1, rel=0.01), name
        assert charge[0, 1] < 1.5 * charge[1, 0] < 0, name


def test_noise_run_holds_the_tables_channel_noise_and_a_small_gate_noise(measured_tt):
    # the held drain carries channel, induced gate, gate and bulk resistance noise, measured here at 1.02
    # to 1.05 times the tables' 4kT (gamma gm + Rg gm^2) at tt, and the held gate about 0.5 percent of that
    point, measured = measured_tt
    for name in SIGNAL:
        table = point["devices"][name]["drain_noise"]
        assert 1.0 < measured[name]["drain_noise"] / table < 1.1, name
        assert 0 < measured[name]["gate_noise"] < 0.02 * measured[name]["drain_noise"], name


def test_table_of_another_finger_width_names_the_command(tables, tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text(re.sub(r"nmos = [\d.]+", "nmos = 3.0", SPEC.read_text(), count=1))
    status, printed = size_with(spec, tables, tmp_path / "sizes.toml")
    assert status != 0
    assert "--finger-width 3" in printed
    assert not (tmp_path / "sizes.toml").exists()


def test_table_without_a_spec_length_names_the_command(tables, tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace("[sizing.M8]\nl = 0.13", "[sizing.M8]\nl = 0.15"))
    status, printed = size_with(spec, tables, tmp_path / "sizes.toml")
    assert status != 0
    assert "sg13_lv_pmos" in printed
    assert "holds no L 0.15 um" in printed
    assert "--l 0.13,0.15,0.4,1 " in printed
    assert not (tmp_path / "sizes.toml").exists()


def test_missing_tables_name_the_command(tmp_path):
    status, printed = size_with(SPEC, tmp_path, tmp_path / "sizes.toml")
    assert status != 0
    assert "which does not exist: run make lut" in printed
    assert "--finger-width 3.24" in printed and "--finger-width 5 " not in printed
    assert not (tmp_path / "sizes.toml").exists()


def test_unknown_block(tmp_path):
    status, printed = chrsize("size", "nokit_block", "--spec", str(SPEC), "--out", str(tmp_path / "sizes.toml"))
    assert status != 0
    assert "unknown block" in printed


def test_garbled_spec_fails_through_the_verb(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("[block]\nname = \n")
    status, printed = chrsize("size", "lna", "--spec", str(spec), "--out", str(tmp_path / "sizes.toml"))
    assert status != 0
    assert "not valid TOML" in printed


def test_m8_current_up_to_m6_current_fails(tables, tmp_path):
    # R6 then carries nothing, and V(gb) has no resistor to set it
    spec = tmp_path / "spec.toml"
    text = SPEC.read_text()
    m6 = re.search(r"\[sizing\.M6\]\n(?:[^\[]*\n)*?current = (\S+)", text).group(1)
    spec.write_text(re.sub(r"(\[sizing\.M8\]\n(?:[^\[]*\n)*?current = )\S+", rf"\g<1>{m6}", text, count=1))
    status, printed = size_with(spec, tables, tmp_path / "sizes.toml")
    assert status != 0
    assert "must stay below M6's" in printed
    assert not (tmp_path / "sizes.toml").exists()


@pytest.mark.parametrize("offset, miss", [(-0.05e-3, False), (0.05e-3, True)])
def test_window_is_judged_at_the_top_of_the_band(sized, tables, tmp_path, offset, miss):
    # the lowest corner of the operating point's row, with the window's low end just below and just above it
    _, printed, _ = sized
    row = [line for line in printed.splitlines() if line.startswith("input conductance at 5.8 GHz (mS)")][-1]
    values = dict(zip(SIGNOFF_CORNERS, (float(cell) * 1e-3 for cell in row.split()[-3:])))
    corner = min(values, key=values.get)
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace("input_window = [0.021, 0.028]",
                                             f"input_window = [{values[corner] + offset:.6f}, 0.028]"))
    _, printed = size_with(spec, tables, tmp_path / "sizes.toml")
    assert (f"at {corner} and 5.8 GHz is outside" in printed) == miss, printed

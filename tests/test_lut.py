import contextlib
import dataclasses
import io
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chrsize import cli, lut, ngspice, sweep
from chrsize.constants import BOLTZMANN
from conftest import ROOT

LIMITS = ROOT / "signoff" / "lna.limits.toml"
LENGTHS = "0.13,0.2,0.4"
FINGER = 5.0
# relative error of the lookup against a direct ngspice operating point of the unit at
# VGS 0.6125, VDS 0.625, VSB 0.075 (between grid lines), mos_tt, 27 C.
# On a listed L the measured errors were, nmos then pmos: id_w 0.86 and 0.86 percent,
# gm_id 0.07 and 0.26, ft 0.22 and 0.16, cgg_w 0.02 and 0.02, gamma 0.09 and 0.01.
GRID_BAND = {"id_w": 0.015, "gm_id": 0.005, "ft": 0.005, "cgg_w": 0.001, "cdb_w": 0.005, "csb_w": 0.005, "gamma": 0.005}
# the interpolation band between swept lengths at most twice apart, which the LNA datasheet states; the
# errors measured at L 0.165 and 0.3 um are printed with -s
BETWEEN_BAND = {"id_w": 0.08, "gm_id": 0.03, "ft": 0.07, "cgg_w": 0.01}
BETWEEN = (0.165, 0.3)
POINT = {"vgs": 0.6125, "vds": 0.625, "vsb": 0.075}
# the RF table's capacitances and fT against an ac run of the unit, at points off the ac run's coarser grid
AC_BAND = 0.03
AC_POINTS = ((0.575, 0.45, 0.1), (0.7125, 0.625, 0.0), (0.4375, 0.85, 0.3))


@pytest.fixture(scope="module")
def rf_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut_rf")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = cli.main(["lut", "--dev", "sg13_lv_nmos", "--l", "0.13", "--rf", "--jobs", "1", "--out", str(folder)])
    assert status == 0
    return lut.load("sg13_lv_nmos", rf=True, folder=folder)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = cli.main(["lut", "--dev", "sg13_lv_nmos,sg13_lv_pmos", "--l", LENGTHS, "--jobs", "2", "--out", str(folder)])
    assert status == 0
    return folder, printed.getvalue()


def direct(dev, folder, l, vgs, vds, vsb):
    # the same two-finger unit, alone in its deck, at one operating point
    sign = 1 if dev.endswith("nmos") else -1
    names = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "sid", "cjd", "cbd", "cjs", "cbs")
    deck = "\n".join(
        [
            "direct operating point",
            ".lib cornerMOSlv.lib mos_tt",
            ".temp 27",
            f"vg g 0 {sign * vgs}",
            f"vd d 0 {sign * vds}",
            f"vb b 0 {-sign * vsb}",
            f"x0 d g 0 b {dev} w=10u l={l}u ng=2",
            ".control",
            "set num_threads=1",
            "op",
            *[f"print @n.x0.n{dev}[{name}]" for name in names],
            ".endc",
            ".end",
        ]
    )
    found = ngspice.figures(ngspice.run(folder, deck + "\n"))
    value = {name: found[f"@n.x0.n{dev}[{name}]"] for name in names}
    width = 10e-6
    cgg = value["cgg"] + value["cgsol"] + value["cgdol"]
    return {
        "id_w": value["ids"] / width,
        "gm_id": value["gm"] / value["ids"],
        "gm_gds": value["gm"] / value["gds"],
        "ft": value["gm"] / (2 * math.pi * cgg),
        "cgg_w": cgg / width,
        "cdb_w": (value["cjd"] + value["cbd"]) / width,
        "csb_w": (value["cjs"] + value["cbs"]) / width,
        "gamma": value["sid"] / (4 * BOLTZMANN * 300.15 * value["gm"]),
    }


def synthetic(gm_id_curve=None, id_curve=None):
    vgs = np.round(np.arange(5) * 0.3, 6)
    vds = np.array([0.0, 0.6, 1.2])
    shape = (2, 1, vgs.size, vds.size)
    arrays = {key: np.ones(shape) for key in lut.QUANTITIES}
    if gm_id_curve is not None:
        arrays["gm_id"] = np.broadcast_to(np.asarray(gm_id_curve, float)[None, None, :, None], shape).copy()
    if id_curve is not None:
        arrays["id_w"] = np.broadcast_to(np.asarray(id_curve, float)[None, None, :, None], shape).copy()
    arrays.update(l=np.array([0.13, 0.2]), vsb=np.array([0.0]), vgs=vgs, vds=vds)
    metadata = dict(dev="sg13_lv_nmos", corner="mos_tt", temp=27.0, rf=False, pre_layout=1, finger_width=5.0, ng=2,
                    capacitances="operating point")
    arrays.update({key: np.array(value) for key, value in metadata.items()})
    arrays.update(ngspice_version=np.array("ngspice-45"), kit=np.array("/opt/pdk/ihp-sg13g2"))
    return arrays


def test_progress_and_files(tables):
    folder, printed = tables
    lines = printed.splitlines()
    assert [line.split()[1] for line in lines] == ["1/2", "2/2"]
    assert all(" s, " in line for line in lines)
    for dev in lut.DEVICES:
        stem = Path(lut.table_name(dev, "mos_tt", 27, FINGER)).stem
        assert (folder / f"{stem}.npz").is_file()
        run = folder / "run" / stem
        assert (run / ".spiceinit").is_file() and (run / "run.log").is_file()
        assert "set num_threads=1" in (run / "deck.sp").read_text()


def test_metadata_and_axes(tables):
    folder, _ = tables
    table = lut.load("sg13_lv_pmos", folder=folder)
    assert table.metadata["dev"] == "sg13_lv_pmos"
    assert table.metadata["ng"] == 2 and table.metadata["finger_width"] == 5.0
    assert table.metadata["rf"] is False and table.metadata["pre_layout"] == 1
    assert table.metadata["ngspice_version"].startswith("ngspice-")
    assert table.metadata["kit"].endswith("ihp-sg13g2")
    assert table.metadata["capacitances"] == "operating point"
    assert list(table.axes["l"]) == [0.13, 0.2, 0.4]
    assert list(table.axes["vsb"]) == [0.0, 0.15, 0.3, 0.45]
    assert table.axes["vgs"].size == 53 and table.axes["vds"].size == 27
    assert table.data["id_w"].shape == (3, 4, 53, 27)


@pytest.mark.parametrize("dev", lut.DEVICES)
def test_lookup_on_listed_length(tables, dev, tmp_path):
    folder, _ = tables
    table = lut.load(dev, folder=folder)
    expected = direct(dev, tmp_path, 0.13, **POINT)
    for quantity, band in GRID_BAND.items():
        error = table.lookup(quantity, POINT["vgs"], POINT["vds"], 0.13, POINT["vsb"]) / expected[quantity] - 1
        print(f"{dev} L 0.13 {quantity} error {100 * error:+.2f} percent")
        assert abs(error) < band, quantity


@pytest.mark.parametrize("dev", lut.DEVICES)
@pytest.mark.parametrize("l", BETWEEN)
def test_lookup_between_lengths(tables, dev, l, tmp_path):
    folder, _ = tables
    table = lut.load(dev, folder=folder)
    expected = direct(dev, tmp_path, l, **POINT)
    for quantity, band in BETWEEN_BAND.items():
        error = table.lookup(quantity, POINT["vgs"], POINT["vds"], l, POINT["vsb"]) / expected[quantity] - 1
        print(f"{dev} L {l:g} {quantity} error {100 * error:+.2f} percent")
        assert abs(error) < band, quantity


@pytest.mark.parametrize("dev", lut.DEVICES)
@pytest.mark.parametrize("l", BETWEEN)
def test_lookup_at_gm_id_between_lengths(tables, dev, l, tmp_path):
    # the unit biased at the VGS that the table gives for gm/ID 10 reads that gm/ID, ID/W and fT in ngspice
    folder, _ = tables
    table = lut.load(dev, folder=folder)
    vgs = table.at_gm_id("vgs", 10.0, l, POINT["vds"], POINT["vsb"])
    expected = direct(dev, tmp_path, l, vgs, POINT["vds"], POINT["vsb"])
    for quantity in ("id_w", "ft", "cgg_w"):
        error = table.at_gm_id(quantity, 10.0, l, POINT["vds"], POINT["vsb"]) / expected[quantity] - 1
        print(f"{dev} L {l:g} gm/ID 10 {quantity} error {100 * error:+.2f} percent")
        assert abs(error) < BETWEEN_BAND[quantity], quantity
    error = expected["gm_id"] / 10.0 - 1
    print(f"{dev} L {l:g} gm/ID 10 gm_id error {100 * error:+.2f} percent")
    assert abs(error) < BETWEEN_BAND["gm_id"]


def test_lengths_too_far_apart_fail():
    # 0.13 to 0.4 um is a ratio of 3.1; the gap is named whichever side of it the length lies
    arrays = synthetic()
    arrays["l"] = np.array([0.13, 0.4])
    table = lut.Table(arrays)
    for l in (0.14, 0.39):
        with pytest.raises(lut.LutError, match="between the swept lengths 0.13 and 0.4 um.*3.08 times apart"):
            table.lookup("id_w", 0.6, 0.6, l)
        with pytest.raises(lut.LutError, match="between the swept lengths"):
            table.at_gm_id("id_w", 2.0, l, 0.6)
    table.lookup("id_w", 0.6, 0.6, 0.13)
    table.lookup("id_w", 0.6, 0.6, 0.4)


def test_lengths_just_within_the_ratio():
    arrays = synthetic()
    arrays["l"] = np.array([0.2, 0.4])
    table = lut.Table(arrays)
    assert table.lookup("id_w", 0.6, 0.6, 0.3) == pytest.approx(1.0)
    arrays["l"] = np.array([0.2, 0.4001])
    with pytest.raises(lut.LutError, match="2 that interpolation in L is held to"):
        lut.Table(arrays).lookup("id_w", 0.6, 0.6, 0.3)


def test_interpolation_in_log_length():
    # a quantity that goes as 1/L is found exactly between two lengths, in either order of its values
    arrays = synthetic()
    arrays["l"] = np.array([0.13, 0.2])
    arrays["vth"] = np.zeros_like(arrays["vth"])
    arrays["id_w"] = np.stack([np.full(arrays["id_w"].shape[1:], 1 / 0.13), np.full(arrays["id_w"].shape[1:], 1 / 0.2)])
    arrays["cgg_w"] = np.stack([np.full(arrays["id_w"].shape[1:], 0.13), np.full(arrays["id_w"].shape[1:], 0.2)])
    table = lut.Table(arrays)
    assert table.lookup("id_w", 0.6, 0.6, 0.16) == pytest.approx(1 / 0.16)
    assert table.lookup("cgg_w", 0.6, 0.6, 0.16) == pytest.approx(0.16)


def test_threshold_shift_between_lengths():
    # a curve that moves 0.3 V along VGS between two lengths is read at the same VGS - VTH
    arrays = synthetic(id_curve=[1.0, 2.0, 3.0, 4.0, 5.0])
    arrays["l"] = np.array([0.13, 0.2])
    arrays["vth"] = np.stack([np.full(arrays["vth"].shape[1:], 0.3), np.full(arrays["vth"].shape[1:], 0.6)])
    arrays["id_w"][1] = np.broadcast_to(np.array([0.0, 1.0, 2.0, 3.0, 4.0])[None, :, None], arrays["id_w"].shape[1:])
    table = lut.Table(arrays)
    fraction = math.log(0.16 / 0.13) / math.log(0.2 / 0.13)
    threshold = 0.3 + 0.3 * fraction
    # both ends read the same point of their curves, 3.0
    assert table.lookup("id_w", threshold + 0.3, 0.6, 0.16) == pytest.approx(3.0)


@pytest.mark.parametrize("dev", lut.DEVICES)
def test_capacitances_positive(tables, dev):
    # every stored capacitance is finite and positive at every grid point, VDS = 0 included,
    # though the model's intrinsic cgd and cbd alone do turn negative in places
    folder, _ = tables
    table = lut.load(dev, folder=folder)
    for quantity in ("cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w"):
        assert np.isfinite(table.data[quantity]).all(), quantity
        assert (table.data[quantity] > 0).all(), quantity


def test_gate_resistance_of_the_rf_unit(rf_table):
    # the kit's RF parameters give 30.8 ohm / ng + 40 ohm for one 5 um by 0.13 um unit of two fingers
    unit = rf_table.lookup("rg_w", 0.6, 0.6, 0.13) / 10e-6
    assert abs(unit / (30.8 / 2 + 40) - 1) < 0.01


def ac_capacitances(folder, vgs, vds, vsb):
    # the RF unit driven at its gate, drain and source in turn, at the frequency of the table's ac run
    lines = ["ac capacitances", ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    for driven in "gds":
        lines += [f"vg{driven} g{driven} 0 {vgs}" + (" ac 1" if driven == "g" else ""),
                  f"vd{driven} d{driven} 0 {vds}" + (" ac 1" if driven == "d" else ""),
                  f"vs{driven} s{driven} 0 0" + (" ac 1" if driven == "s" else ""),
                  f"vb{driven} b{driven} 0 {-vsb}",
                  f"x{driven} d{driven} g{driven} s{driven} b{driven} sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1"]
    omega = f"(2 * pi * {sweep.AC_FREQUENCY:g})"
    lines += [".control", "set num_threads=1", "op", "print @n.xg.nsg13_lv_nmos[gm]", f"ac lin 1 {sweep.AC_FREQUENCY:g} {sweep.AC_FREQUENCY:g}",
              f"let cgg = -imag(i(vgg)) / {omega}", f"let cgd = imag(i(vgd)) / {omega}",
              f"let cgs = imag(i(vgs)) / {omega}", f"let cdb = imag(i(vbd)) / {omega}",
              f"let csb = imag(i(vbs)) / {omega}", "print cgg cgd cgs cdb csb", ".endc", ".end"]
    found = ngspice.figures(ngspice.run(folder, "\n".join(lines) + "\n"))
    result = {f"{key}_w": found[key] / 10e-6 for key in ("cgg", "cgd", "cgs", "cdb", "csb")}
    result["ft"] = found["@n.xg.nsg13_lv_nmos[gm]"] / (2 * math.pi * found["cgg"])
    return result


@pytest.mark.parametrize("point", AC_POINTS)
def test_rf_capacitances_match_ac(rf_table, point, tmp_path):
    # under rfmode=1 the operating point alone left out about 40 percent of the gate capacitance
    vgs, vds, vsb = point
    expected = ac_capacitances(tmp_path, vgs, vds, vsb)
    for quantity, value in expected.items():
        error = rf_table.lookup(quantity, vgs, vds, 0.13, vsb) / value - 1
        print(f"rf L 0.13 VGS {vgs:g} VDS {vds:g} VSB {vsb:g} {quantity} error {100 * error:+.2f} percent")
        assert abs(error) < AC_BAND, quantity
    assert rf_table.metadata["capacitances"] == "ac"


def test_gate_capacitance_matches_ac(tables, tmp_path):
    # Cgg = cgg + cgsol + cgdol is the whole gate capacitance: an ac run sees the same
    folder, _ = tables
    table = lut.load("sg13_lv_nmos", folder=folder)
    deck = """gate capacitance
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0.6 ac 1
vd d 0 0.6
x0 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
.control
set num_threads=1
ac lin 1 1e6 1e6
let cin = -imag(i(vg)) / (2 * pi * 1e6)
print cin
.endc
.end
"""
    cin = ngspice.figures(ngspice.run(tmp_path, deck), ["cin"])["cin"]
    assert abs(table.lookup("cgg_w", 0.6, 0.6, 0.13) * 10e-6 / cin - 1) < 1e-3


def test_ratios_left_out_at_zero_drain_voltage(tables):
    folder, _ = tables
    table = lut.load("sg13_lv_nmos", folder=folder)
    for quantity in ("gm_id", "gm_gds", "ft", "gmb_gm", "gamma"):
        assert np.isnan(table.data[quantity][..., 0]).all(), quantity
    with pytest.raises(lut.LutError, match="not positive"):
        table.lookup("gm_id", 0.6, 0.025, 0.13)
    # on the first grid line above zero the empty neighbour carries no weight
    assert table.lookup("gm_id", 0.6, 0.05, 0.13) > 0


@pytest.mark.parametrize("dev", lut.DEVICES)
def test_gm_id_inversion(tables, dev):
    folder, _ = tables
    table = lut.load(dev, folder=folder)
    for gm_id in (6.0, 12.0, 18.0):
        vgs = table.vgs_at("gm_id", gm_id, 0.6, 0.13, 0.1)
        assert table.lookup("gm_id", vgs, 0.6, 0.13, 0.1) == pytest.approx(gm_id, rel=1e-9)
        density = table.density(gm_id, 0.13, 0.6, 0.1)
        assert density == pytest.approx(table.lookup("id_w", vgs, 0.6, 0.13, 0.1), rel=1e-12)
        assert table.at_gm_id("ft", gm_id, 0.13, 0.6, 0.1) == table.lookup("ft", vgs, 0.6, 0.13, 0.1)
    # a lower gm/ID is a higher current density
    assert table.density(6.0, 0.13, 0.6) > table.density(12.0, 0.13, 0.6)


def test_gm_id_above_peak_fails(tables):
    folder, _ = tables
    table = lut.load("sg13_lv_nmos", folder=folder)
    top = np.nanmax(table.curve("gm_id", 0.6, 0.13))
    table.vgs_at("gm_id", top * 0.999, 0.6, 0.13)
    with pytest.raises(lut.LutError, match="above the peak"):
        table.vgs_at("gm_id", top * 1.001, 0.6, 0.13)


def test_id_inversion(tables):
    folder, _ = tables
    table = lut.load("sg13_lv_nmos", folder=folder)
    vgs = table.vgs_at("id_w", 10.0, 0.6, 0.2, 0.3)
    assert table.lookup("id_w", vgs, 0.6, 0.2, 0.3) == pytest.approx(10.0, rel=1e-9)


def test_peak_in_both_orders():
    assert lut.peak([1.0, 5.0, 4.0, 2.0]) == 1
    assert lut.peak([1.0, 4.0, 5.0, 2.0]) == 2
    assert lut.peak([np.nan, 3.0, 5.0, 4.0]) == 2
    with pytest.raises(lut.LutError):
        lut.peak([np.nan, np.nan])


def test_inversion_takes_the_branch_above_the_peak():
    # the two largest values unequal, in both orders; only the falling side is inverted
    early = lut.Table(synthetic(gm_id_curve=[20, 26, 25, 10, 4]))
    assert early.vgs_at("gm_id", 25.5, 0.6, 0.13) == pytest.approx(0.45)
    assert early.vgs_at("gm_id", 22, 0.6, 0.13) == pytest.approx(0.6 + 0.3 * 3 / 15)
    late = lut.Table(synthetic(gm_id_curve=[20, 25, 26, 10, 4]))
    assert late.vgs_at("gm_id", 22, 0.6, 0.13) == pytest.approx(0.6 + 0.3 * 4 / 16)
    with pytest.raises(lut.LutError, match="above the peak"):
        late.vgs_at("gm_id", 26.5, 0.6, 0.13)
    with pytest.raises(lut.LutError, match="outside"):
        late.vgs_at("gm_id", 3, 0.6, 0.13)


def test_inversion_of_rising_and_falling_quantities():
    rising = lut.Table(synthetic(id_curve=[0.0, 1.0, 3.0, 7.0, 15.0]))
    assert rising.vgs_at("id_w", 5.0, 0.6, 0.13) == pytest.approx(0.75)
    falling = lut.Table(synthetic(id_curve=[15.0, 7.0, 3.0, 1.0, 0.0]))
    assert falling.vgs_at("id_w", 5.0, 0.6, 0.13) == pytest.approx(0.45)
    bumpy = lut.Table(synthetic(id_curve=[0.0, 2.0, 1.0, 7.0, 15.0]))
    with pytest.raises(lut.LutError, match="not monotonic"):
        bumpy.vgs_at("id_w", 5.0, 0.6, 0.13)


def test_multilinear_interpolation_is_exact_for_a_linear_function():
    # on a swept length the lookup is multilinear in VGS and VDS
    arrays = synthetic()
    l, vgs, vds = np.meshgrid(arrays["l"], arrays["vgs"], arrays["vds"], indexing="ij")
    arrays["gm_w"] = (1 + 2 * l + 3 * vgs + 5 * vds + 7 * l * vgs * vds)[:, None, :, :]
    table = lut.Table(arrays)
    for length in (0.13, 0.2):
        expected = 1 + 2 * length + 2.1 + 4.5 + 7 * length * 0.7 * 0.9
        assert table.lookup("gm_w", 0.7, 0.9, length) == pytest.approx(expected)


def test_lookup_outside_grid_fails(tables):
    folder, _ = tables
    table = lut.load("sg13_lv_nmos", folder=folder)
    table.lookup("id_w", 1.3, 1.3, 0.2, 0.45)
    table.lookup("id_w", 0.0, 0.05, 0.13, 0.0)
    for vgs, vds, l, vsb, axis in [
        (1.3 + 1e-6, 0.6, 0.13, 0.0, "VGS"),
        (-1e-6, 0.6, 0.13, 0.0, "VGS"),
        (0.6, 1.3 + 1e-6, 0.13, 0.0, "VDS"),
        (0.6, 0.6, 0.4 + 1e-6, 0.0, "L"),
        (0.6, 0.6, 0.13 - 1e-6, 0.0, "L"),
        (0.6, 0.6, 0.13, 0.45 + 1e-6, "VSB"),
        (0.6, 0.6, 0.13, -1e-6, "VSB"),
        (float("nan"), 0.6, 0.13, 0.0, "VGS"),
    ]:
        with pytest.raises(lut.LutError, match=f"{axis} .* is outside"):
            table.lookup("id_w", vgs, vds, l, vsb)
    with pytest.raises(lut.LutError, match="unknown quantity"):
        table.lookup("noise", 0.6, 0.6, 0.13)


def ac_plots(count, value=1e-15, frequency=None, flip=False):
    # one plot an ac point, each current giving the capacitance value in F with the sign it is read with
    omega = 2 * math.pi * sweep.AC_FREQUENCY
    names = ["frequency"] + sweep.ac_saved(count)
    signs = [sign for _, _, sign in sweep.AC_CAPACITANCES.values()] * count
    row = [complex(frequency or sweep.AC_FREQUENCY, 0)] + [complex(1e-3, -sign * value * omega) for sign in signs]
    if flip:
        names[1], names[2] = names[2], names[1]
    points = lut.grid(sweep.AC_VGS_STEP).size * lut.grid(sweep.AC_VDS_STEP).size
    return [ngspice.Plot("ac", "AC Analysis", "complex", names, np.array([row])) for _ in range(points)]


def test_ac_currents_read_as_capacitances():
    values = sweep.parse_ac(ac_plots(2, 3e-15), 2)
    assert values.shape == (2, len(sweep.AC_CAPACITANCES), 27, 14)
    assert np.allclose(values, 3e-15, rtol=1e-12, atol=0)


def test_garbled_ac_run_fails():
    with pytest.raises(lut.LutError, match="ac points"):
        sweep.parse_ac(ac_plots(2)[:-1], 2)
    with pytest.raises(lut.LutError, match="saved currents"):
        sweep.parse_ac(ac_plots(2, flip=True), 2)
    with pytest.raises(lut.LutError, match="saved currents"):
        sweep.parse_ac(ac_plots(2), 3)
    with pytest.raises(lut.LutError, match="not at"):
        sweep.parse_ac(ac_plots(2, frequency=1e9), 2)
    with pytest.raises(lut.LutError, match="not finite"):
        sweep.parse_ac(ac_plots(2, float("nan")), 2)


def test_ac_correction_by_hand():
    # the operating point reads 1 F/m everywhere and the ac run 1 + VGS; the fine grid takes the ramp,
    # halfway between the ac run's points included, and fT follows Cgg
    lengths, finger = [0.13], 5.0
    width = lut.FINGERS * finger * 1e-6
    shape = (1, len(lut.VSB), lut.grid(lut.VGS_STEP).size, lut.grid(lut.VDS_STEP).size)
    arrays = {f"{key}_w": np.ones(shape) for key in sweep.AC_CAPACITANCES}
    arrays.update(gm_w=np.full(shape, 2 * math.pi), gm_id=np.ones(shape))
    coarse = lut.grid(sweep.AC_VGS_STEP)
    ramp = np.broadcast_to((1 + coarse)[None, None, :, None], (len(lut.VSB), len(sweep.AC_CAPACITANCES), coarse.size, 14))
    result = sweep.corrected(arrays, ramp * width, lengths, finger)
    fine = lut.grid(lut.VGS_STEP)
    assert np.allclose(result["cgg_w"][0, 0, :, 3], 1 + fine)
    assert result["cgg_w"][0, 2, 5, 7] == pytest.approx(1 + 0.125, abs=0)
    assert np.allclose(result["ft"], 1 / (1 + fine)[None, None, :, None])


def test_rf_table_and_cold_name(tmp_path, capsys):
    args = ["lut", "--dev", "sg13_lv_nmos", "--l", "0.13", "--temp", "-40", "--rf", "--pre-layout", "0", "--out", str(tmp_path)]
    assert cli.main(args) == 0
    assert "sg13_lv_nmos_mos_tt_m40C_w5_ng2_rf_pre_layout0" in capsys.readouterr().out
    table = lut.load("sg13_lv_nmos", temp=-40, rf=True, pre_layout=0, folder=tmp_path)
    assert table.metadata["rf"] is True and table.metadata["temp"] == -40
    with pytest.raises(lut.LutError, match="not found"):
        lut.load("sg13_lv_nmos", temp=-40, rf=True, folder=tmp_path)
    with pytest.raises(lut.LutError, match="not found"):
        lut.load("sg13_lv_nmos", temp=-40, folder=tmp_path)


def test_table_names():
    assert lut.table_name("sg13_lv_nmos", "mos_ss", 85, 3.24) == "sg13_lv_nmos_mos_ss_85C_w3p24_ng2_plain.npz"
    assert (lut.table_name("sg13_lv_pmos", "mos_tt", 27, 2.3375, rf=True)
            == "sg13_lv_pmos_mos_tt_27C_w2p3375_ng2_rf_pre_layout1.npz")
    assert lut.table_name("sg13_lv_nmos", "mos_ff", -40, 5.0) == "sg13_lv_nmos_mos_ff_m40C_w5_ng2_plain.npz"
    assert lut.table_name("sg13_lv_nmos", "mos_ff", 27.5, 5.0) == "sg13_lv_nmos_mos_ff_27p5C_w5_ng2_plain.npz"


def test_tables_of_other_widths_and_models_live_side_by_side():
    # the user's command once wrote a 5 um table over the sizing's 3.24 um one
    names = {lut.table_name("sg13_lv_nmos", "mos_tt", 27, width, rf, pre_layout)
             for width in (3.24, 5.0) for rf, pre_layout in ((False, 1), (True, 1), (True, 0))}
    assert len(names) == 6


def test_other_finger_width_keeps_the_table(tables, tmp_path, capsys):
    folder, _ = tables
    name = lut.table_name("sg13_lv_nmos", "mos_tt", 27, FINGER)
    before = (folder / name).read_bytes()
    (tmp_path / name).write_bytes(before)
    assert cli.main(["lut", "--dev", "sg13_lv_nmos", "--l", "0.13", "--finger-width", "3.24", "--out", str(tmp_path)]) == 0
    assert (tmp_path / name).read_bytes() == before
    assert lut.load("sg13_lv_nmos", folder=tmp_path, finger_width=3.24).metadata["finger_width"] == 3.24
    with pytest.raises(lut.LutError, match="not found.*--finger-width 2.5"):
        lut.load("sg13_lv_nmos", folder=tmp_path, finger_width=2.5)


def test_make_lut_sweeps_the_named_lengths():
    # make lut swept the nmos at 0.13 and 1.0 um only, so a length between them was interpolated over
    # a ratio of 7.7
    printed = subprocess.run(["make", "-n", "lut"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    commands = [line for line in printed.splitlines() if " lut " in line]
    assert commands
    for dev in lut.DEVICES:
        assert re.search(rf"--dev {dev} --finger-width [0-9.]+ --l 0\.13,0\.2,0\.4,1\.0\b", printed), dev


def test_lengths_sorted_in_both_orders():
    assert lut.lengths("0.2,0.13") == [0.13, 0.2]
    assert lut.lengths("0.13,0.2") == [0.13, 0.2]
    assert lut.lengths("0.13,10") == [0.13, 10.0]


@pytest.mark.parametrize(
    "option, message",
    [
        (["--dev", "nokit_nmos"], "unknown device nokit_nmos"),
        (["--dev", "sg13_lv_nmos", "--l", ""], "empty entry"),
        (["--dev", "sg13_lv_nmos", "--l", "0.13,,x"], "empty entry"),
        (["--dev", "sg13_lv_nmos", "--l", "0.13,x"], "'x' is not a number"),
        (["--dev", "sg13_lv_nmos", "--l", "0.13,nan"], "'nan' is not a number"),
        (["--dev", "sg13_lv_nmos", "--l", "0.1299"], "below the kit minimum"),
        (["--dev", "sg13_lv_nmos", "--l", "10.001"], "above the model's longest"),
        (["--dev", "sg13_lv_nmos", "--l", "0.13,0.130"], "twice"),
        (["--dev", "sg13_lv_nmos,sg13_lv_nmos"], "twice"),
        (["--dev", "sg13_lv_nmos", "--temp", "27,27.0"], "twice"),
        (["--dev", "sg13_lv_nmos", "--corners", "mos_ss"], "unknown corner 'mos_ss'"),
        (["--dev", "sg13_lv_nmos", "--corners", "tt,tt"], "names tt twice"),
        (["--dev", "sg13_lv_nmos", "--temp", "hot"], "'hot' is not a number"),
        (["--dev", "sg13_lv_nmos", "--finger-width", "0.149"], "finger width"),
        (["--dev", "sg13_lv_nmos", "--finger-width", "10.01"], "finger width"),
        (["--dev", "sg13_lv_nmos", "--pre-layout", "0"], "with --rf"),
        (["--dev", "sg13_lv_nmos", "--jobs", "0"], "--jobs 0"),
        (["--dev", "sg13_lv_nmos", "--jobs", str(ngspice.cores() + 1)], "cores"),
    ],
)
def test_bad_options_fail(option, message, tmp_path, capsys):
    assert cli.main(["lut", *option, "--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["lut", "--dev", "sg13_lv_nmos", "--out", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_ngspice_error_fails_and_keeps_the_table(tables, tmp_path, monkeypatch, capsys):
    folder, _ = tables
    name = lut.table_name("sg13_lv_nmos", "mos_tt", 27, FINGER)
    before = (folder / name).read_bytes()
    (tmp_path / name).write_bytes(before)

    def broken(*args):
        # a model library that does not load
        return "broken deck\n.lib nosuch.lib mos_tt\n.control\nset num_threads=1\nop\n.endc\n.end\n"

    monkeypatch.setattr(sweep, "deck", broken)
    assert cli.main(["lut", "--dev", "sg13_lv_nmos", "--l", "0.13", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "nosuch.lib" in error and Path(name).stem in error
    assert (tmp_path / name).read_bytes() == before


def test_failed_write_keeps_the_table(tables, tmp_path, monkeypatch):
    folder, _ = tables
    name = lut.table_name("sg13_lv_nmos", "mos_tt", 27, FINGER)
    before = (folder / name).read_bytes()
    (tmp_path / name).write_bytes(before)

    def partial(stream, **arrays):
        stream.write(b"PK half a table")
        raise OSError("disk full")

    monkeypatch.setattr(lut.np, "savez", partial)
    with pytest.raises(OSError, match="disk full"):
        sweep.sweep("sg13_lv_nmos", lengths=[0.13], folder=tmp_path)
    assert (tmp_path / name).read_bytes() == before
    assert [path.name for path in tmp_path.iterdir() if path.is_file()] == [name]


def test_garbled_sweep_fails(tables):
    folder, _ = tables
    path = folder / "run" / Path(lut.table_name("sg13_lv_nmos", "mos_tt", 27, FINGER)).stem / sweep.SWEEP
    names = sweep.saved("sg13_lv_nmos", 3 * len(lut.VSB))
    plots = ngspice.read_binary(path)
    assert sweep.parse_sweep(plots, names).shape == (12, len(sweep.RAW), 53, 27)
    plot = plots[0]

    def changed(**fields):
        return [dataclasses.replace(plot, **fields)]

    with pytest.raises(lut.LutError, match="saved vectors"):
        sweep.parse_sweep(plots, names[:-1])
    with pytest.raises(lut.LutError, match="saved vectors"):
        sweep.parse_sweep(plots, names[1:] + names[:1])
    with pytest.raises(lut.LutError, match="points"):
        sweep.parse_sweep(changed(values=plot.values[:-1]), names)
    undecided = plot.values.copy()
    undecided[5, 7] = np.nan
    with pytest.raises(lut.LutError, match="not finite"):
        sweep.parse_sweep(changed(values=undecided), names)
    shifted = plot.values.copy()
    shifted[:, 1] += 0.01
    with pytest.raises(lut.LutError, match="grid"):
        sweep.parse_sweep(changed(values=shifted), names)
    with pytest.raises(lut.LutError, match="one real plot"):
        sweep.parse_sweep(plots + plots, names)
    with pytest.raises(lut.LutError, match="one real plot"):
        sweep.parse_sweep([], names)


def test_truncated_sweep_fails(tables, tmp_path):
    folder, _ = tables
    path = folder / "run" / Path(lut.table_name("sg13_lv_nmos", "mos_tt", 27, FINGER)).stem / sweep.SWEEP
    (tmp_path / sweep.SWEEP).write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ngspice.SimulationError, match="Binary"):
        ngspice.read_binary(tmp_path / sweep.SWEEP)


def test_missing_table_names_the_command(tmp_path):
    make = lut.command("sg13_lv_nmos", "slow_hot", 85, 5.0, False, 1, tmp_path)
    expected = ("sg13_lv_nmos_mos_ss_85C_w5_ng2_plain.npz not found.*"
                "chrsize lut --dev sg13_lv_nmos --corners slow_hot --temp=85 --finger-width 5")
    with pytest.raises(lut.LutError, match=expected):
        lut.load("sg13_lv_nmos", corner="mos_ss", temp=85, folder=tmp_path, make=make)


@pytest.mark.parametrize("options, runs", [
    (["--corners", "slow_hot"], [("sg13_lv_nmos", "slow_hot", "mos_ss", 85)]),
    (["--corners", "fast_cold,tt"],
     [("sg13_lv_nmos", "fast_cold", "mos_ff", -40), ("sg13_lv_nmos", "tt", "mos_tt", 27)]),
    (["--corners", "slow_hot", "--temp", "27,-40"],
     [("sg13_lv_nmos", "slow_hot", "mos_ss", 27), ("sg13_lv_nmos", "slow_hot", "mos_ss", -40)]),
])
def test_corners_take_the_locked_process_and_temperature(options, runs):
    args = cli.parser().parse_args(["lut", "--dev", "sg13_lv_nmos", *options])
    assert lut.requested(args)[0] == runs


def test_corners_of_another_limits_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("temp = 85\n", "temp = 125\n"))
    args = cli.parser().parse_args(["lut", "--dev", "sg13_lv_nmos", "--corners", "slow_hot", "--limits", str(limits)])
    assert lut.requested(args)[0] == [("sg13_lv_nmos", "slow_hot", "mos_ss", 125)]
    args = cli.parser().parse_args(["lut", "--dev", "sg13_lv_nmos", "--limits", str(tmp_path / "none.toml")])
    with pytest.raises(lut.LutError, match="limits file not found"):
        lut.requested(args)


def test_garbled_table_fails(tables, tmp_path):
    folder, _ = tables
    name = lut.table_name("sg13_lv_nmos", "mos_tt", 27, FINGER)
    (tmp_path / name).write_bytes((folder / name).read_bytes()[:5000])
    with pytest.raises(lut.LutError, match="not readable"):
        lut.load("sg13_lv_nmos", folder=tmp_path)
    arrays = synthetic()
    del arrays["gamma"]
    np.savez(tmp_path / name, **arrays)
    with pytest.raises(lut.LutError, match="lacks gamma"):
        lut.load("sg13_lv_nmos", folder=tmp_path)
    arrays = synthetic()
    arrays["ft"] = arrays["ft"][:, :, :-1]
    np.savez(tmp_path / name, **arrays)
    with pytest.raises(lut.LutError, match="shape"):
        lut.load("sg13_lv_nmos", folder=tmp_path)


def test_renamed_table_fails(tables, tmp_path):
    folder, _ = tables
    (tmp_path / lut.table_name("sg13_lv_nmos", "mos_ss", 27, FINGER)).write_bytes(
        (folder / lut.table_name("sg13_lv_nmos", "mos_tt", 27, FINGER)).read_bytes())
    with pytest.raises(lut.LutError, match="holds corner mos_tt, not mos_ss"):
        lut.load("sg13_lv_nmos", corner="mos_ss", folder=tmp_path)


def test_load_unknown_names_fail(tmp_path):
    with pytest.raises(lut.LutError, match="unknown device nokit_nmos"):
        lut.load("nokit_nmos", folder=tmp_path)
    with pytest.raises(lut.LutError, match="unknown section mos_xx"):
        lut.load("sg13_lv_nmos", corner="mos_xx", folder=tmp_path)


# the sizing's lookups past the grid

def toy_table():
    vgs = lut.grid(lut.VGS_STEP)
    vds = lut.grid(lut.VDS_STEP)
    vsb = np.array(lut.VSB)
    shape = (1, vsb.size, vgs.size, vds.size)
    # ID/W falls with the square of VSB, so a straight extension is told apart from a fit
    density = 100 * vgs[None, None, :, None] + 0 * vds[None, None, None, :] - 40 * vsb[None, :, None, None] ** 2
    arrays = {key: np.ones(shape) for key in lut.QUANTITIES}
    arrays["id_w"] = np.broadcast_to(density, shape).copy()
    # gm/ID falls from its peak at VGS 0
    arrays["gm_id"] = np.broadcast_to(20 - 10 * vgs[None, None, :, None], shape).copy()
    arrays.update(l=np.array([0.13]), vsb=vsb, vgs=vgs, vds=vds, dev=np.array("sg13_lv_nmos"),
                  corner=np.array("mos_tt"), temp=np.array(27.0), rf=np.array(True), pre_layout=np.array(1),
                  finger_width=np.array(2.6), ng=np.array(2), capacitances=np.array("operating point"),
                  ngspice_version=np.array("toy"), kit=np.array("toy"))
    return lut.Table(arrays, "toy")


def test_body_axis_goes_on_straight_from_its_last_two_points():
    table = toy_table()
    # 100 * 0.6 - 40 * 0.45^2 = 51.9 at 0.45 V, and the slope from 0.3 to 0.45 V is -30 A/m per volt
    assert table.lookup_extended("id_w", 0.6, 0.5, 0.13, 0.3) == pytest.approx(60 - 40 * 0.09)
    assert table.lookup_extended("id_w", 0.6, 0.5, 0.13, 0.55) == pytest.approx(51.9 - 30 * 0.1)
    assert table.vgs_extended(48.9, 0.5, 0.13, 0.55) == pytest.approx(0.6, abs=1e-6)


def test_body_axis_refuses_a_density_off_the_table():
    with pytest.raises(lut.LutError):
        toy_table().vgs_extended(1e6, 0.5, 0.13, 0.55)


def test_diode_settles_where_its_gate_is_its_drain():
    table = toy_table()
    # 100 VGS = 60 at VSB 0, and 100 VGS - 40 * 0.3^2 = 60 at VSB 0.3 V
    assert table.diode_vgs(60.0, 0.13) == pytest.approx(0.6, abs=1e-6)
    assert table.diode_vgs(60.0, 0.13, 0.3) == pytest.approx(0.636, abs=1e-6)
    # 20 - 10 VGS = 14
    assert table.diode_at_gm_id(14.0, 0.13) == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("vsb", [0.3, 0.55])
def test_guarded_gate_voltage_brackets_a_density_off_the_table(vsb):
    table = toy_table()
    low = table.lookup_extended("id_w", 0.0, 0.5, 0.13, vsb)
    high = table.lookup_extended("id_w", lut.TOP, 0.5, 0.13, vsb)
    assert table.guarded_vgs(low - 1.0, 0.5, 0.13, vsb) == 0.0
    assert table.guarded_vgs(high + 1.0, 0.5, 0.13, vsb) == 10.0
    assert table.guarded_vgs(0.5 * (low + high), 0.5, 0.13, vsb) == pytest.approx(0.65, abs=1e-6)

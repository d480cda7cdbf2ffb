import contextlib
import io
import math

import numpy as np
import pytest

from chrsize import cli, lut, ngspice

LENGTHS = "0.13,0.2"
BOLTZMANN = 1.380649e-23
# relative error of the lookup against a direct ngspice operating point of the unit at
# VGS 0.6125, VDS 0.625, VSB 0.075 (between grid lines), mos_tt, 27 C.
# On a listed L the measured errors were, nmos then pmos: id_w 0.86 and 0.86 percent,
# gm_id 0.07 and 0.26, ft 0.22 and 0.16, cgg_w 0.02 and 0.02, gamma 0.09 and 0.01.
GRID_BAND = {"id_w": 0.015, "gm_id": 0.005, "ft": 0.005, "cgg_w": 0.001, "cdb_w": 0.005, "csb_w": 0.005, "gamma": 0.005}
# at L 0.165, halfway between 0.13 and 0.2, interpolation is linear in L and the device is not:
# nmos id_w 4.4, gm_id 3.1, ft 3.2, cgg_w 0.21 percent, pmos id_w 9.8, gm_id 0.43, ft 19.9, cgg_w 0.40
BETWEEN_BAND = {
    "sg13_lv_nmos": {"id_w": 0.07, "gm_id": 0.05, "ft": 0.05, "cgg_w": 0.005},
    "sg13_lv_pmos": {"id_w": 0.15, "gm_id": 0.01, "ft": 0.25, "cgg_w": 0.01},
}
POINT = {"vgs": 0.6125, "vds": 0.625, "vsb": 0.075}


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
    names = ("ids", "gm", "cgg", "cgsol", "cgdol", "sid", "cjd", "cbd", "cjs", "cbs")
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
    metadata = dict(dev="sg13_lv_nmos", corner="mos_tt", temp=27.0, rf=False, pre_layout=1, finger_width=5.0, ng=2)
    arrays.update({key: np.array(value) for key, value in metadata.items()})
    arrays.update(ngspice_version=np.array("ngspice-45"), kit=np.array("/opt/pdk/ihp-sg13g2"))
    return arrays


def test_progress_and_files(tables):
    folder, printed = tables
    lines = printed.splitlines()
    assert [line.split()[1] for line in lines] == ["1/2", "2/2"]
    assert all(" s, " in line for line in lines)
    for dev in lut.DEVICES:
        assert (folder / f"{dev}_mos_tt_27C.npz").is_file()
        run = folder / "run" / f"{dev}_mos_tt_27C"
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
    assert list(table.axes["l"]) == [0.13, 0.2]
    assert list(table.axes["vsb"]) == [0.0, 0.15, 0.3, 0.45]
    assert table.axes["vgs"].size == 53 and table.axes["vds"].size == 27
    assert table.data["id_w"].shape == (2, 4, 53, 27)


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
def test_lookup_between_lengths(tables, dev, tmp_path):
    folder, _ = tables
    table = lut.load(dev, folder=folder)
    expected = direct(dev, tmp_path, 0.165, **POINT)
    for quantity, band in BETWEEN_BAND[dev].items():
        error = table.lookup(quantity, POINT["vgs"], POINT["vds"], 0.165, POINT["vsb"]) / expected[quantity] - 1
        print(f"{dev} L 0.165 {quantity} error {100 * error:+.2f} percent")
        assert abs(error) < band, quantity


@pytest.mark.parametrize("dev", lut.DEVICES)
def test_capacitances_positive(tables, dev):
    # every stored capacitance is finite and positive at every grid point, VDS = 0 included,
    # though the model's intrinsic cgd and cbd alone do turn negative in places
    folder, _ = tables
    table = lut.load(dev, folder=folder)
    for quantity in ("cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w"):
        assert np.isfinite(table.data[quantity]).all(), quantity
        assert (table.data[quantity] > 0).all(), quantity


def test_gate_resistance_of_the_rf_unit(tmp_path):
    # the kit's RF parameters give 30.8 ohm / ng + 40 ohm for one 5 um by 0.13 um unit of two fingers
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = cli.main(["lut", "--dev", "sg13_lv_nmos", "--l", "0.13", "--rf", "--jobs", "1", "--out", str(tmp_path)])
    assert status == 0
    table = lut.load("sg13_lv_nmos", rf=True, folder=tmp_path)
    unit = table.lookup("rg_w", 0.6, 0.6, 0.13) / 10e-6
    assert abs(unit / (30.8 / 2 + 40) - 1) < 0.01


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
    arrays = synthetic()
    l, vgs, vds = np.meshgrid(arrays["l"], arrays["vgs"], arrays["vds"], indexing="ij")
    arrays["vth"] = (1 + 2 * l + 3 * vgs + 5 * vds + 7 * l * vgs * vds)[:, None, :, :]
    table = lut.Table(arrays)
    assert table.lookup("vth", 0.7, 0.9, 0.17) == pytest.approx(1 + 0.34 + 2.1 + 4.5 + 7 * 0.17 * 0.7 * 0.9)


def test_lookup_outside_grid_fails(tables):
    folder, _ = tables
    table = lut.load("sg13_lv_nmos", folder=folder)
    table.lookup("id_w", 1.3, 1.3, 0.2, 0.45)
    table.lookup("id_w", 0.0, 0.05, 0.13, 0.0)
    for vgs, vds, l, vsb, axis in [
        (1.3 + 1e-6, 0.6, 0.13, 0.0, "VGS"),
        (-1e-6, 0.6, 0.13, 0.0, "VGS"),
        (0.6, 1.3 + 1e-6, 0.13, 0.0, "VDS"),
        (0.6, 0.6, 0.2 + 1e-6, 0.0, "L"),
        (0.6, 0.6, 0.13 - 1e-6, 0.0, "L"),
        (0.6, 0.6, 0.13, 0.45 + 1e-6, "VSB"),
        (0.6, 0.6, 0.13, -1e-6, "VSB"),
        (float("nan"), 0.6, 0.13, 0.0, "VGS"),
    ]:
        with pytest.raises(lut.LutError, match=f"{axis} .* is outside"):
            table.lookup("id_w", vgs, vds, l, vsb)
    with pytest.raises(lut.LutError, match="unknown quantity"):
        table.lookup("noise", 0.6, 0.6, 0.13)


def test_rf_table_and_cold_name(tmp_path, capsys):
    args = ["lut", "--dev", "sg13_lv_nmos", "--l", "0.13", "--temp", "-40", "--rf", "--pre-layout", "0", "--out", str(tmp_path)]
    assert cli.main(args) == 0
    assert "sg13_lv_nmos_mos_tt_m40C_rf" in capsys.readouterr().out
    table = lut.load("sg13_lv_nmos", temp=-40, rf=True, pre_layout=0, folder=tmp_path)
    assert table.metadata["rf"] is True and table.metadata["temp"] == -40
    with pytest.raises(lut.LutError, match="pre_layout 0, not 1"):
        lut.load("sg13_lv_nmos", temp=-40, rf=True, folder=tmp_path)
    with pytest.raises(lut.LutError, match="not found"):
        lut.load("sg13_lv_nmos", temp=-40, folder=tmp_path)


def test_table_names():
    assert lut.table_name("sg13_lv_nmos", "mos_ss", 85) == "sg13_lv_nmos_mos_ss_85C.npz"
    assert lut.table_name("sg13_lv_pmos", "mos_tt", 27, rf=True) == "sg13_lv_pmos_mos_tt_27C_rf.npz"
    assert lut.table_name("sg13_lv_nmos", "mos_ff", -40) == "sg13_lv_nmos_mos_ff_m40C.npz"
    assert lut.table_name("sg13_lv_nmos", "mos_ff", 27.5) == "sg13_lv_nmos_mos_ff_27p5C.npz"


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
        (["--dev", "sg13_lv_nmos", "--corners", "mos_xx"], "unknown corner mos_xx"),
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
    name = "sg13_lv_nmos_mos_tt_27C.npz"
    before = (folder / name).read_bytes()
    (tmp_path / name).write_bytes(before)

    def broken(*args):
        # a model library that does not load
        return "broken deck\n.lib nosuch.lib mos_tt\n.control\nset num_threads=1\nop\n.endc\n.end\n"

    monkeypatch.setattr(lut, "deck", broken)
    assert cli.main(["lut", "--dev", "sg13_lv_nmos", "--l", "0.13", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "nosuch.lib" in error and "sg13_lv_nmos_mos_tt_27C" in error
    assert (tmp_path / name).read_bytes() == before


def test_failed_write_keeps_the_table(tables, tmp_path, monkeypatch):
    folder, _ = tables
    name = "sg13_lv_nmos_mos_tt_27C.npz"
    before = (folder / name).read_bytes()
    (tmp_path / name).write_bytes(before)

    def partial(stream, **arrays):
        stream.write(b"PK half a table")
        raise OSError("disk full")

    monkeypatch.setattr(lut.np, "savez", partial)
    with pytest.raises(OSError, match="disk full"):
        lut.sweep("sg13_lv_nmos", lengths=[0.13], folder=tmp_path)
    assert (tmp_path / name).read_bytes() == before
    assert [path.name for path in tmp_path.iterdir() if path.is_file()] == [name]


def test_garbled_sweep_line_fails(tables):
    folder, _ = tables
    path = folder / "run" / "sg13_lv_nmos_mos_tt_27C" / lut.SWEEP
    names = lut.saved("sg13_lv_nmos", 2 * len(lut.VSB))
    lines = path.read_text().splitlines()
    assert lut.parse_sweep("\n".join(lines), names).shape == (8, len(lut.RAW), 53, 27)
    garbled = lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:]
    with pytest.raises(lut.LutError, match="line 6 does not parse"):
        lut.parse_sweep("\n".join(garbled), names)
    short = lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:]
    with pytest.raises(lut.LutError, match="line 6 does not parse"):
        lut.parse_sweep("\n".join(short), names)
    undecided = lines[:5] + [lines[5].rsplit(None, 1)[0] + " nan"] + lines[6:]
    with pytest.raises(lut.LutError, match="line 6 does not parse"):
        lut.parse_sweep("\n".join(undecided), names)
    with pytest.raises(lut.LutError, match="points"):
        lut.parse_sweep("\n".join(lines[:-1]), names)
    with pytest.raises(lut.LutError, match="line 1"):
        lut.parse_sweep("\n".join(lines), names[:-1])
    with pytest.raises(lut.LutError, match="empty"):
        lut.parse_sweep("", names)


def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(lut.LutError, match="sg13_lv_nmos_mos_ss_85C.npz not found.*chrsize lut --dev sg13_lv_nmos --corners mos_ss --temp 85"):
        lut.load("sg13_lv_nmos", corner="mos_ss", temp=85, folder=tmp_path)


def test_garbled_table_fails(tables, tmp_path):
    folder, _ = tables
    name = "sg13_lv_nmos_mos_tt_27C.npz"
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
    (tmp_path / "sg13_lv_nmos_mos_ss_27C.npz").write_bytes((folder / "sg13_lv_nmos_mos_tt_27C.npz").read_bytes())
    with pytest.raises(lut.LutError, match="holds corner mos_tt, not mos_ss"):
        lut.load("sg13_lv_nmos", corner="mos_ss", folder=tmp_path)


def test_load_unknown_names_fail(tmp_path):
    with pytest.raises(lut.LutError, match="unknown device nokit_nmos"):
        lut.load("nokit_nmos", folder=tmp_path)
    with pytest.raises(lut.LutError, match="unknown corner"):
        lut.load("sg13_lv_nmos", corner="mos_xx", folder=tmp_path)

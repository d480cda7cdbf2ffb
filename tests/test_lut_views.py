from pathlib import Path

import numpy as np
import pytest

from chrsize import cli, lut, lut_views

FINGER = 3.24
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def synthetic(dev=NMOS, corner="mos_tt", temp=27.0, rf=False, pre_layout=1):
    # every quantity is affine in each axis, so interpolation is exact and a hand calculation checks it
    axes = dict(
        l=np.array([0.13, 0.2, 0.4]),
        vsb=np.array([0.0, 0.15, 0.3]),
        vgs=np.round(np.arange(13) * 0.1, 6),
        vds=np.round(np.arange(5) * 0.3, 6),
    )
    l, vsb, vgs, vds = np.meshgrid(*axes.values(), indexing="ij")
    arrays = {key: np.ones(l.shape) for key in lut.QUANTITIES}
    arrays.update(
        gm_id=25 - 20 * vgs + 5 * l - 4 * vsb,
        id_w=40 * vgs + 5 * vds + 1,
        ft=1e9 * (10 + 40 * vgs - 10 * l),
        gm_gds=20 + 10 * vds + 50 * l,
        cgg_w=1e-9 * (1 + vgs + 0.2 * l),
        cgs_w=1e-9 * (0.7 + 0.5 * vgs),
        cgd_w=1e-9 * (0.3 - 0.1 * vds),
        cdb_w=1e-9 * (0.4 - 0.2 * vds + 0.1 * vsb),
        csb_w=1e-9 * (0.5 + 0.2 * vsb),
    )
    # ratios are NaN at VDS 0 as in a swept table, and gm/ID also at VGS 0
    for key in ("gm_id", "ft", "gm_gds"):
        arrays[key][..., 0] = np.nan
    arrays["gm_id"][:, :, 0, :] = np.nan
    arrays.update(axes)
    metadata = dict(dev=dev, corner=corner, temp=float(temp), rf=rf, pre_layout=pre_layout, finger_width=FINGER, ng=2,
                    capacitances="ac" if rf else "operating point", ngspice_version="ngspice-45",
                    kit="/opt/pdk/ihp-sg13g2")
    arrays.update({key: np.array(value) for key, value in metadata.items()})
    return arrays


def store(folder, dev=NMOS, corner="mos_tt", temp=27.0, rf=False, pre_layout=1):
    path = Path(folder) / lut.table_name(dev, corner, temp, FINGER, rf=rf, pre_layout=pre_layout)
    np.savez(path, **synthetic(dev, corner, temp, rf, pre_layout))
    return path


def run(folder, *options):
    args = cli.parser().parse_args(["lut", "--finger-width", str(FINGER), "--out", str(folder), *options])
    return lut_views.main(args)


def read_blocks(printed):
    blocks = {}
    for text in printed.strip().split("\n\n"):
        lines = text.splitlines()
        rows = {}
        for line in lines[2:]:
            label, value, *unit = line.split()
            rows[label] = (float(value), " ".join(unit))
        blocks[lines[0].split(" at ")[0]] = rows
    return blocks


def test_figures_at_a_gm_id_point(tmp_path, capsys):
    path = store(tmp_path)
    assert run(tmp_path, "--dev", NMOS, "--at", "gm_id=15,l=0.2,vds=0.6") == 0
    printed = capsys.readouterr().out
    assert printed.splitlines()[0] == f"{path} at gm/ID 15 1/V, L 0.2 um, VDS 0.6 V, VSB 0 V"
    rows = read_blocks(printed)[str(path)]
    # 25 - 20 VGS + 5 * 0.2 = 15 gives VGS 0.55 V, and each quantity follows at that VGS
    expected = {
        "VGS": (0.55, "V"),
        "gm/ID": (15.0, "1/V"),
        "ID/W": (40 * 0.55 + 5 * 0.6 + 1, "A/m"),
        "fT": (10 + 40 * 0.55 - 10 * 0.2, "GHz"),
        "gm/gds": (20 + 10 * 0.6 + 50 * 0.2, "V/V"),
        "Cgg/W": (1 + 0.55 + 0.2 * 0.2, "fF/um"),
        "Cgs/W": (0.7 + 0.5 * 0.55, "fF/um"),
        "Cgd/W": (0.3 - 0.1 * 0.6, "fF/um"),
        "Cdb/W": (0.4 - 0.2 * 0.6, "fF/um"),
        "Csb/W": (0.5, "fF/um"),
    }
    assert list(rows) == list(expected)
    for label, (value, unit) in expected.items():
        assert rows[label][0] == pytest.approx(value, rel=1e-3), label
        assert rows[label][1] == unit, label


def test_figures_at_a_vgs_point_between_grid_lines(tmp_path, capsys):
    path = store(tmp_path)
    assert run(tmp_path, "--dev", NMOS, "--at", "vgs=0.35, l=0.4, vds=0.75, vsb=0.1") == 0
    rows = read_blocks(capsys.readouterr().out)[str(path)]
    expected = {
        "VGS": 0.35,
        "gm/ID": 25 - 20 * 0.35 + 5 * 0.4 - 4 * 0.1,
        "ID/W": 40 * 0.35 + 5 * 0.75 + 1,
        "fT": 10 + 40 * 0.35 - 10 * 0.4,
        "gm/gds": 20 + 10 * 0.75 + 50 * 0.4,
        "Cgg/W": 1 + 0.35 + 0.2 * 0.4,
        "Cgs/W": 0.7 + 0.5 * 0.35,
        "Cgd/W": 0.3 - 0.1 * 0.75,
        "Cdb/W": 0.4 - 0.2 * 0.75 + 0.1 * 0.1,
        "Csb/W": 0.5 + 0.2 * 0.1,
    }
    for label, value in expected.items():
        assert rows[label][0] == pytest.approx(value, rel=1e-3), label


def test_gm_id_point_between_lengths_follows_the_table(tmp_path, capsys):
    path = store(tmp_path)
    assert run(tmp_path, "--dev", NMOS, "--at", "gm_id=15,l=0.3,vds=0.6,vsb=0.1") == 0
    rows = read_blocks(capsys.readouterr().out)[str(path)]
    table = lut.load(NMOS, folder=tmp_path, finger_width=FINGER)
    assert rows["VGS"][0] == pytest.approx(table.vgs_at("gm_id", 15, 0.6, 0.3, 0.1), rel=1e-3)
    for label, quantity, scale, _ in lut_views.ROWS:
        assert rows[label][0] == pytest.approx(scale * table.at_gm_id(quantity, 15, 0.3, 0.6, 0.1), rel=1e-3), label


def test_one_block_per_table(tmp_path, capsys):
    paths = [store(tmp_path, dev, temp=temp) for dev in (NMOS, PMOS) for temp in (27.0, 85.0)]
    assert run(tmp_path, "--dev", f"{NMOS},{PMOS}", "--temp", "27,85", "--at", "gm_id=15,l=0.2,vds=0.6") == 0
    blocks = read_blocks(capsys.readouterr().out)
    assert list(blocks) == [str(path) for path in paths]
    assert all(rows["VGS"][0] == pytest.approx(0.55) for rows in blocks.values())


def test_rf_table_is_the_one_read(tmp_path, capsys):
    path = store(tmp_path, rf=True, pre_layout=0)
    assert run(tmp_path, "--dev", NMOS, "--rf", "--pre-layout", "0", "--at", "vgs=0.5,l=0.13,vds=0.6") == 0
    assert capsys.readouterr().out.startswith(f"{path} at VGS 0.5 V")
    with pytest.raises(lut.LutError, match="with --rf"):
        run(tmp_path, "--dev", NMOS, "--pre-layout", "0", "--at", "vgs=0.5,l=0.13,vds=0.6")


@pytest.mark.parametrize(
    "inside, outside, message",
    [
        ("vgs=1.2,l=0.2,vds=0.6", "vgs=1.201,l=0.2,vds=0.6", "VGS 1.201 is outside"),
        ("vgs=0.5,l=0.4,vds=0.6", "vgs=0.5,l=0.401,vds=0.6", "L 0.401 is outside"),
        ("vgs=0.5,l=0.2,vds=1.2", "vgs=0.5,l=0.2,vds=1.201", "VDS 1.201 is outside"),
        ("vgs=0.5,l=0.2,vds=0.6,vsb=0.3", "vgs=0.5,l=0.2,vds=0.6,vsb=0.301", "VSB 0.301 is outside"),
        # the peak of 25 - 20 VGS + 5 L lies at VGS 0.1 V, the first grid line with a gm/ID
        ("gm_id=24,l=0.2,vds=0.6", "gm_id=24.01,l=0.2,vds=0.6", "above the peak"),
        ("gm_id=2,l=0.2,vds=0.6", "gm_id=1.99,l=0.2,vds=0.6", "outside"),
    ],
)
def test_point_just_inside_and_just_outside(tmp_path, capsys, inside, outside, message):
    store(tmp_path)
    assert run(tmp_path, "--dev", NMOS, "--at", inside) == 0
    assert "VGS" in capsys.readouterr().out
    with pytest.raises(lut.LutError, match=message):
        run(tmp_path, "--dev", NMOS, "--at", outside)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize(
    "text, message",
    [
        ("gm_id=10,w=1,l=0.2,vds=0.6", "unknown point key 'w'"),
        ("gm_id=10,vds=0.6", "lacks l"),
        ("gm_id=10,l=0.2", "lacks vds"),
        ("gm_id=10,vgs=0.5,l=0.2,vds=0.6", "exactly one of gm_id and vgs"),
        ("l=0.2,vds=0.6", "exactly one of gm_id and vgs"),
        ("gm_id=ten,l=0.2,vds=0.6", "gm_id 'ten' is not a number"),
        ("gm_id=10,l=nan,vds=0.6", "l 'nan' is not a number"),
        ("gm_id=10,l=,vds=0.6", "l '' is not a number"),
        ("gm_id=10,l=0.2,vds=0.6,l=0.4", "gives l twice"),
        ("gm_id=10,l=0.2,vds", "'vds' is not KEY=VALUE"),
        ("gm_id=10,,l=0.2,vds=0.6", "'' is not KEY=VALUE"),
        ("", "'' is not KEY=VALUE"),
    ],
)
def test_garbled_point_fails(tmp_path, capsys, text, message):
    store(tmp_path)
    with pytest.raises(lut.LutError, match=message) as caught:
        run(tmp_path, "--dev", NMOS, "--at", text)
    assert "\n" not in str(caught.value)
    assert capsys.readouterr().out == ""


def test_garbled_point_fails_before_loading(tmp_path):
    with pytest.raises(lut.LutError, match="lacks vds"):
        run(tmp_path, "--dev", NMOS, "--at", "vgs=0.5,l=0.2")


@pytest.mark.parametrize("option", [["--at", "gm_id=15,l=0.2,vds=0.6"], ["--plot"]])
def test_missing_table_names_the_command(tmp_path, capsys, option):
    store(tmp_path)
    missing = lut.table_name(PMOS, "mos_tt", 27.0, FINGER)
    with pytest.raises(lut.LutError) as caught:
        run(tmp_path, "--dev", f"{NMOS},{PMOS}", *option)
    assert missing in str(caught.value)
    assert f"chrsize lut --dev {PMOS}" in str(caught.value)
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "plots").exists()


def test_plot_writes_three_charts_per_table(tmp_path, capsys):
    paths = [store(tmp_path, corner="mos_tt", temp=27.0), store(tmp_path, corner="mos_ss", temp=85.0)]
    assert run(tmp_path, "--dev", NMOS, "--corners", "tt,slow_hot", "--plot") == 0
    printed = capsys.readouterr().out.splitlines()
    suffixes = ("gm_id", "ft", "gain")
    expected = [tmp_path / "plots" / f"{path.stem}_{suffix}.png" for path in paths for suffix in suffixes]
    assert printed == [str(path) for path in expected]
    for path in expected:
        data = path.read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) > 1000, path


def test_at_and_plot_together(tmp_path, capsys):
    path = store(tmp_path)
    assert run(tmp_path, "--dev", NMOS, "--at", "gm_id=15,l=0.2,vds=0.6", "--plot") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{path} at gm/ID 15")
    assert lines[-3:] == [str(tmp_path / "plots" / f"{path.stem}_{suffix}.png") for suffix in ("gm_id", "ft", "gain")]


def test_curves_leave_out_nan_points():
    table = lut.Table(synthetic())
    found = lut_views.curves(table, "id_w", "gm_id", logarithmic=True)
    assert [length for length, _, _ in found] == [0.13, 0.2, 0.4]
    for length, x, y in found:
        # VGS 0 has no gm/ID, so the curve starts at VGS 0.1 V
        vgs = np.round(np.arange(1, 13) * 0.1, 6)
        assert np.allclose(x, 40 * vgs + 5 * lut_views.VDS + 1)
        assert np.allclose(y, 25 - 20 * vgs + 5 * length)
    gain = lut_views.curves(table, "gm_id", "gm_gds")
    assert all(x.size == y.size == 12 for _, x, y in gain)


def test_chart_title_names_the_table():
    assert lut_views.title(lut.Table(synthetic(PMOS, "mos_ff", -40.0))) == (
        "sg13_lv_pmos, mos_ff, -40 C, rfmode=0\nVDS 0.6 V, VSB 0 V")
    assert "rfmode=1 pre_layout=0" in lut_views.title(lut.Table(synthetic(rf=True, pre_layout=0)))

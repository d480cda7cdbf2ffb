import klayout.db as db
import pytest

from chrsize import cli
from chrsize.constants import GRID
from chrsize.layout import check
from chrsize.layout.draw import Rect, box, contacts, layer_index, ring
from chrsize.layout.guard import WIDTH, guard
from chrsize.layout.mos import mos
from chrsize.layout.tech import tech


def write(tmp_path, name, *draws):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for draw in draws:
        draw(cell)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(capsys, *paths):
    status = check.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def centre(device):
    area = device.channels[0]
    for channel in device.channels[1:]:
        area = area.union(channel)
    x, y = area.center
    return f"({x:.3f}, {y:.3f})"


def device(kind, ring=None, x=0.0):
    def draw(cell):
        made = mos(cell, kind, w=2.0, l=0.13, fingers=4, x=x)
        if ring:
            guard(cell, made.extent, ring)
        return made
    return draw


def tie(cell, rect):
    box(cell, "Metal1", rect)
    contacts(cell, rect.grown(-tech().rule("Cnt_c")))


def cut(cell, name, rect):
    shapes = cell.shapes(layer_index(cell, name))
    rest = db.Region(shapes) - db.Region(rect.dbu())
    shapes.clear()
    shapes.insert(rest)


# rings that close


@pytest.mark.parametrize("kind, ring_kind", [("nmos", "ptap"), ("pmos", "ntap")])
def test_ringed_device_passes(tmp_path, capsys, kind, ring_kind):
    path = write(tmp_path, f"ringed_{kind}", device(kind, ring_kind))
    status, text = run(capsys, path)
    assert status == 0, text
    counts = "1 nmos and 0 pmos" if kind == "nmos" else "0 nmos and 1 pmos"
    assert f"guard rings: {counts} groups ringed in ringed_{kind}.gds" in text


def test_both_kinds_ringed_pass(tmp_path, capsys):
    path = write(tmp_path, "both", device("nmos", "ptap"), device("pmos", "ntap", x=30.0))
    status, text = run(capsys, path)
    assert status == 0, text
    assert "1 nmos and 1 pmos groups ringed" in text


def test_device_in_subcell_is_flattened(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    made = mos(child, "nmos", w=2.0, l=0.13, fingers=2)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(5000, 7000))))
    guard(top, made.extent.moved(5.0, 7.0), "ptap")
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    status, text = run(capsys, path)
    assert status == 0, text
    assert "1 nmos and 0 pmos groups ringed" in text


# rings that are missing, open or of the wrong kind


def test_deleted_ring_fails(tmp_path, capsys):
    drawn = []
    path = write(tmp_path, "bare", lambda cell: drawn.append(device("nmos")(cell)))
    status, text = run(capsys, path)
    assert status == 1
    assert f"guard ring missing: nmos group at {centre(drawn[0])} in bare.gds" in text


def test_ring_with_a_gap_fails(tmp_path, capsys):
    def draw(cell):
        made = mos(cell, "nmos", w=2.0, l=0.13, fingers=4)
        outer = guard(cell, made.extent, "ptap")
        middle = outer.center[1]
        cut(cell, "Activ", Rect(outer.right - WIDTH - 0.1, middle - 0.25, outer.right + 0.1, middle + 0.25))

    status, text = run(capsys, write(tmp_path, "gap", draw))
    assert status == 1
    assert "guard ring missing: nmos group" in text


@pytest.mark.parametrize("short, status", [(0.0, 0), (GRID, 1)])
def test_ring_one_grid_step_short(tmp_path, capsys, short, status):
    def draw(cell):
        made = mos(cell, "nmos", w=2.0, l=0.13, fingers=4)
        outer = made.extent.grown(0.5 + WIDTH)
        inner = outer.grown(-WIDTH)
        box(cell, "Activ", Rect(outer.left, outer.bottom, outer.right, inner.bottom))
        box(cell, "Activ", Rect(outer.left, inner.bottom, inner.left, outer.top))
        box(cell, "Activ", Rect(inner.right, inner.bottom, outer.right, outer.top))
        box(cell, "Activ", Rect(inner.left, inner.top, inner.right - short, outer.top))
        tie(cell, Rect(outer.left, outer.bottom, outer.right, inner.bottom))
        enclosure = tech().rule("pSD_c1")
        ring(cell, "pSD", outer.grown(enclosure), WIDTH + 2 * enclosure)

    found, text = run(capsys, write(tmp_path, "short", draw))
    assert found == status, text


def test_ring_joined_only_at_corner_points_fails(tmp_path, capsys):
    def draw(cell):
        made = mos(cell, "nmos", w=2.0, l=0.13, fingers=4)
        outer = made.extent.grown(0.5 + WIDTH)
        inner = outer.grown(-WIDTH)
        box(cell, "Activ", Rect(inner.left, outer.bottom, inner.right, inner.bottom))
        box(cell, "Activ", Rect(inner.left, inner.top, inner.right, outer.top))
        box(cell, "Activ", Rect(outer.left, inner.bottom, inner.left, inner.top))
        box(cell, "Activ", Rect(inner.right, inner.bottom, outer.right, inner.top))
        tie(cell, Rect(inner.left, outer.bottom, inner.right, inner.bottom))
        enclosure = tech().rule("pSD_c1")
        ring(cell, "pSD", outer.grown(enclosure), WIDTH + 2 * enclosure)

    status, text = run(capsys, write(tmp_path, "corners", draw))
    assert status == 1, text
    assert "guard ring missing: nmos group" in text


@pytest.mark.parametrize("kind, ring_kind", [("nmos", "ptap"), ("pmos", "ntap")])
def test_ring_without_contacts_fails(tmp_path, capsys, kind, ring_kind):
    def draw(cell):
        device(kind, ring_kind)(cell)
        cell.shapes(layer_index(cell, "Cont")).clear()

    status, text = run(capsys, write(tmp_path, "untied", draw))
    assert status == 1, text
    assert f"guard ring missing: {kind} group" in text


@pytest.mark.parametrize("kind, wrong", [("nmos", "ntap"), ("pmos", "ptap")])
def test_ring_of_the_wrong_kind_fails(tmp_path, capsys, kind, wrong):
    path = write(tmp_path, f"wrong_{kind}", device(kind, wrong))
    status, text = run(capsys, path)
    assert status == 1
    assert f"guard ring missing: {kind} group" in text


@pytest.mark.parametrize("ringed_first", [True, False])
def test_one_of_two_groups_unringed_fails(tmp_path, capsys, ringed_first):
    drawn = {}

    def ringed(cell):
        drawn["ringed"] = device("nmos", "ptap", x=0.0)(cell)

    def bare(cell):
        drawn["bare"] = device("nmos", x=30.0)(cell)

    order = (ringed, bare) if ringed_first else (bare, ringed)
    status, text = run(capsys, write(tmp_path, "two", *order))
    assert status == 1
    assert f"guard ring missing: nmos group at {centre(drawn['bare'])} in two.gds" in text
    assert centre(drawn["ringed"]) not in text
    assert text.count("guard ring missing") == 1


def test_any_failing_file_fails_the_run(tmp_path, capsys):
    good = write(tmp_path, "good", device("nmos", "ptap"))
    bad = write(tmp_path, "bad", device("pmos"))
    status, text = run(capsys, good, bad)
    assert status == 1
    assert "groups ringed in good.gds" in text
    assert "guard ring missing: pmos group" in text


# files that cannot be checked


def test_missing_file_fails(tmp_path, capsys):
    status, text = run(capsys, tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in text


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    status, text = run(capsys, path)
    assert status == 2
    assert "not a GDS stream" in text


def test_truncated_file_fails(tmp_path, capsys):
    whole = write(tmp_path, "whole", device("nmos", "ptap"))
    path = tmp_path / "truncated.gds"
    data = whole.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    status, text = run(capsys, path)
    assert status == 2
    assert "cannot read" in text


def test_other_format_under_a_gds_name_fails(tmp_path, capsys):
    layout = db.Layout()
    device("nmos", "ptap")(layout.create_cell("top"))
    path = tmp_path / "oasis.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    status, text = run(capsys, path)
    assert status == 2
    assert "not a GDS stream" in text


def test_layout_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    status, text = run(capsys, path)
    assert status == 2
    assert "holds no cell" in text


def test_two_top_cells_fail(tmp_path, capsys):
    layout = db.Layout()
    device("nmos", "ptap")(layout.create_cell("one"))
    device("pmos", "ntap")(layout.create_cell("two"))
    path = tmp_path / "tops.gds"
    layout.write(str(path))
    status, text = run(capsys, path)
    assert status == 2
    assert "2 top cells" in text


def test_no_paths_fail(capsys):
    assert check.main([]) == 2


# cells without MOS


def test_file_without_mos_passes(tmp_path, capsys):
    def draw(cell):
        box(cell, "Activ", Rect(0, 0, 2, 1))
        box(cell, "Metal1", Rect(0, 0, 2, 1))

    status, text = run(capsys, write(tmp_path, "plain", draw))
    assert status == 0, text
    assert "guard rings: no MOS in plain.gds" in text


# command line


def test_cli_reports_deleted_ring(tmp_path, capsys):
    path = write(tmp_path, "bare", device("nmos"))
    status = cli.main(["layout", "check", str(path)])
    captured = capsys.readouterr()
    assert status != 0
    assert "guard ring missing" in captured.out + captured.err

import contextlib
import io
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from chrsize import cli, netlist, ngspice, size, sweep

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "lna_sizes.toml"
SPEC = ROOT / "specs" / "lna_5g.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"


def chrsize(*words):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        status = cli.main(list(words))
    return status, printed.getvalue()


@pytest.fixture
def cell():
    # a cell lives only as long as its layout
    layout = db.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("device")


@pytest.fixture(scope="session")
def corner_tables(tmp_path_factory):
    # both models of both devices at the three sign-off corners, with the finger widths and lengths
    # that the specification names, which chrsize size lna asks of the tables
    folder = tmp_path_factory.mktemp("lut")
    spec = size.load_spec(SPEC, LIMITS)
    for kind in size.KINDS:
        runs = [(f"sg13_lv_{kind}", corner["mos"], corner["temp"]) for corner in spec["corners"].values()]
        for rf in (False, True):
            sweep.build(runs, size.table_lengths(spec, kind), spec["sizing"]["finger_width"][kind], rf, 1, folder,
                      min(len(runs), ngspice.cores()))
    return folder


@pytest.fixture(scope="session")
def committed_netlist(tmp_path_factory):
    # the committed sizes written into a copy of the schematic and exported, as make netlist does
    folder = tmp_path_factory.mktemp("schematic")
    schematic = folder / "lna.sch"
    shutil.copy(ROOT / "xschem" / "lna.sch", schematic)
    shutil.copy(ROOT / "xschem" / "lna.sym", folder / "lna.sym")
    netlist.write_values(SIZES, schematic)
    return netlist.export(schematic, folder / "netlist")


def running_ngspice(under):
    # run folders of the live ngspice processes below a folder
    found = []
    for process in Path("/proc").iterdir():
        try:
            if process.name.isdigit() and (process / "comm").read_text().strip() == "ngspice":
                folder = Path(os.readlink(process / "cwd"))
                if folder.is_relative_to(under):
                    found.append(folder)
        except OSError:
            continue
    return found

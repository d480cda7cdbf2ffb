import contextlib
import io
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from chrsize import cli, netlist

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "lna_sizes.toml"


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
    # both models of both devices at the three sign-off corners, as make lut builds them
    folder = tmp_path_factory.mktemp("lut")
    for corner, temp in (("mos_tt", "27"), ("mos_ss", "85"), ("mos_ff", "-40")):
        for model in ((), ("--rf",)):
            status, printed = chrsize("lut", "--dev", "sg13_lv_nmos,sg13_lv_pmos", "--corners", corner,
                                      f"--temp={temp}", "--out", str(folder), *model)
            assert status == 0, printed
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

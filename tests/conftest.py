import klayout.db as db
import pytest


@pytest.fixture
def cell():
    # a cell lives only as long as its layout
    layout = db.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("device")

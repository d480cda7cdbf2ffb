import math

import pytest
from conftest import ROOT

from chrsize import config, ngspice, sim

LIMITS = ROOT / "signoff" / "lna.limits.toml"
CASE = ROOT / "tests" / "cases" / "edge_lna.spice"


def expected_s11_db(capacitance, frequency, rs=50.0):
    # a matched resistor beside a capacitance: |S11| = x / sqrt(4 + x^2), x = w C Rs
    x = 2 * math.pi * frequency * capacitance * rs
    return 20 * math.log10(x / math.sqrt(4 + x * x))


def run_sp(tmp_path, capacitance):
    corners, _ = config.load_limits(LIMITS)
    tt = config.named_corners("tt", corners)[0]
    deck = sim.compose((ROOT / "benches" / "sp.sp").read_text(), tt, 11, CASE)
    deck = deck.replace(".include", f".param input_capacitance={capacitance}\n.include", 1)
    text = ngspice.run(tmp_path / f"sp_{capacitance:g}", deck, name="run.sp")
    return ngspice.figures(text)


@pytest.mark.parametrize("capacitance, fails", [(368e-15, True), (364e-15, False)])
def test_s11_crossing_only_at_the_band_edge(tmp_path, capacitance, fails):
    # the 5.8 GHz point alone decides; a log grid with no point between 5.62 and 5.96 GHz would pass both
    assert expected_s11_db(capacitance, 5.7e9) < -10
    figures = run_sp(tmp_path, capacitance)
    assert figures["s11_db"] == pytest.approx(expected_s11_db(capacitance, 5.8e9), abs=0.01)
    assert (figures["s11_db"] > -10) is fails

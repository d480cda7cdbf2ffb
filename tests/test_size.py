import math
import shutil
from pathlib import Path

import pytest

from chrsize import passives, size

SPEC = Path(__file__).parent.parent / "specs" / "lna_5g.toml"
BOLTZMANN = 1.380649e-23


def test_cancellation_with_and_without_rb():
    # RB of 150 ohm beside the 50 ohm source leaves 37.5 ohm, so gm3 R1 = 37.5 gm2
    assert size.cancellation_gm3(0.04, 300, 50, 150) == pytest.approx(0.005)
    assert size.cancellation_gm3(0.04, 300, 50, 1e15) == pytest.approx(0.04 * 50 / 300)


def test_transconductance_with_and_without_rb():
    assert size.matched_transconductance(0.04, 50, 150) == pytest.approx(0.06)
    assert size.matched_transconductance(0.04, 50, 1e15) == pytest.approx(0.08)


def test_summing_transconductance_reduces_to_the_matched_form():
    rs, rb, r1, gm2 = 50, 150, 300, 0.04
    g1 = 1 / rs - 1 / rb
    gm3 = size.cancellation_gm3(gm2, r1, rs, rb)
    general = size.summing_transconductance(g1, 0.0, gm2, gm3, r1)
    assert general == pytest.approx(size.matched_transconductance(gm2, rs, rb))


def test_input_conductance():
    assert size.input_conductance(0.015, 0.002, 150) == pytest.approx(0.015 + 0.002 + 1 / 150)


def test_cancelling_excess_noise():
    assert size.cancelling_excess_noise(1.0, 0.04, 50, 150) == pytest.approx(0.5 * (200 / 150) ** 2)


def test_summing_node_noise_carries_the_factor_four():
    assert size.summing_node_excess_noise(1.0, 0.02, 0.06, 50) == pytest.approx(4 * 0.02 / (0.06**2 * 50))
    assert size.summing_node_resistor_excess_noise(400, 0.06, 50) == pytest.approx(4 / (400 * 0.06**2 * 50))
    # M2 written as a device on z must give M2's own row
    gmz = size.matched_transconductance(0.04, 50, 150)
    assert size.summing_node_excess_noise(1.0, 0.04, gmz, 50) == pytest.approx(
        size.cancelling_excess_noise(1.0, 0.04, 50, 150))


def test_voltage_gain():
    assert size.voltage_gain(0.06, 400, 9) == pytest.approx(21.6)


def test_capacitance_budget_of_the_plan():
    assert size.capacitance_budget(0.020, 5.8e9, 50, -10) * 1e15 == pytest.approx(366, abs=1)
    widest = max(size.capacitance_budget(g / 1e4, 5.8e9, 50, -10) for g in range(150, 350))
    assert widest * 1e15 == pytest.approx(385, abs=1)
    assert size.capacitance_budget(0.005, 5.8e9, 50, -10) == 0.0


@pytest.mark.parametrize("value, inside", [(0.0199, False), (0.0201, True), (0.0299, True), (0.0301, False)])
def test_window_ends(value, inside):
    misses = size.window_misses({"tt": value}, (0.020, 0.030))
    assert (misses == {}) == inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_headroom_in_both_orders(order):
    rows = [{"device": "M1", "slack": -0.02}, {"device": "M4", "slack": 0.05}][::order]
    assert size.worst_headroom(rows)["device"] == "M1"


def test_worst_headroom_of_nothing_fails():
    with pytest.raises(size.SizingError):
        size.worst_headroom([])


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_noiseless_amplifier_reads_zero(celsius):
    kelvin = celsius + 273.15
    assert size.noise_figure_db(4 * BOLTZMANN * kelvin * 50, kelvin, 50) == pytest.approx(0.0, abs=1e-9)


# a synthetic operating point: no capacitance and no output conductance, so that closed forms hold

def device(gm, gmb=0.0, gamma=1.0):
    return {"gm": gm, "gmb": gmb, "gds": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0, "cdb": 0.0, "csb": 0.0,
            "gamma": gamma, "rg": 0.0}


def synthetic(gm1=1 / 50 - 1 / 150, gm2=0.04, r1=300.0, rb=150.0, rf=400.0, rl4=250.0, gm4=0.04, gm5=0.01):
    gm3 = size.cancellation_gm3(gm2, r1, 50, rb)
    spec = {"conditions": {"source": 50.0, "load": 0.0, "frequency": 1e6, "band": [1e6, 2e6]},
            "sizing": {"reserve": 30e-15}}
    point = {"temp": 16.85, "idd": 0.0,
             "resistors": {"RB": rb, "R1": r1, "Rf": rf, "RL4": rl4, "RG2": 1e15, "RG3": 1e15, "RF1": 1e15,
                           "RFP": 1e15},
             "capacitors": {"Cc": 1.0, "C3": 1.0, "CF1": 1.0, "CFP": 1.0},
             "devices": {"M1": device(gm1), "M2": device(gm2), "M3": device(gm3), "M4": device(gm4),
                         "M5": device(gm5), "M7": device(0.0)}}
    return point, spec


def test_network_gain_matches_the_closed_form():
    point, spec = synthetic()
    gmz = size.matched_transconductance(0.04, 50, 150)
    rf, rl4, gm4 = 400.0, 250.0, 0.04
    expected = gmz * (gm4 * rf - 1) / (gm4 + 1 / rl4)
    assert size.gain_db(point, spec, 1e6) == pytest.approx(20 * math.log10(expected), abs=1e-6)


def test_gate_line_bypass_costs_gain():
    # Cgd of M1 couples x onto g1, which a finite bypass does not hold still
    point, spec = synthetic()
    point["devices"]["M1"]["cgd"] = 30e-15
    held = size.gain_db(point, spec, 1e9)
    point["capacitors"]["CF1"] = 2e-12
    divider = 30e-15 / 2.03e-12
    assert size.gain_db(point, spec, 1e9) < held - 20 * math.log10(1 + divider) / 2


def test_network_input_admittance_is_the_match():
    point, spec = synthetic()
    assert size.input_admittance(point, spec, 1e6).real == pytest.approx(1 / 50, rel=1e-6)
    assert size.s11_db(point, spec, 1e6) < -100


def test_input_device_noise_cancels():
    point, spec = synthetic()
    _, excess = size.noise(point, spec, 1e6)
    assert excess["M1"] < 1e-9
    point["devices"]["M3"]["gm"] *= 0.5
    _, excess = size.noise(point, spec, 1e6)
    assert excess["M1"] > 0.01


def test_noise_shares_match_the_relations():
    point, spec = synthetic()
    _, excess = size.noise(point, spec, 1e6)
    gmz = size.matched_transconductance(0.04, 50, 150)
    scale = (16.85 + 273.15) / 290.0
    assert excess["M2"] == pytest.approx(size.cancelling_excess_noise(1.0, 0.04, 50, 150) * scale, rel=1e-6)
    assert excess["M5"] == pytest.approx(size.summing_node_excess_noise(1.0, 0.01, gmz, 50) * scale, rel=1e-6)


def test_rppd_resistance_against_the_kit():
    # 745.77 ohm and 11429.4 ohm: ngspice op of the kit's rppd at res_wcs, 27 C and 85 C
    assert passives.rppd_resistance(2.0, 5.0, "wcs", 27) == pytest.approx(745.77, rel=1e-3)
    assert passives.rppd_resistance(0.5, 20.0, "wcs", 85) == pytest.approx(11429.4, rel=1e-3)


def test_rppd_length_round_trip():
    length = passives.rppd_length(400.0, 2.0)
    assert passives.rppd_resistance(2.0, length) == pytest.approx(400.0, abs=1.0)


def test_cmim_side_round_trip():
    side = passives.cmim_side(2e-12)
    assert passives.cmim_capacitance(side, side) == pytest.approx(2e-12, rel=1e-3)


def test_unknown_passive_corner():
    with pytest.raises(ValueError, match="nokit"):
        passives.rppd_resistance(1.0, 1.0, "nokit")


def test_spec_loads():
    spec = size.load_spec(SPEC)
    assert spec["limits"]["nf_db"] == 4.5


def test_missing_spec(tmp_path):
    with pytest.raises(size.SizingError, match="not found"):
        size.load_spec(tmp_path / "none.toml")


def test_garbled_spec(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("[block\nname = ")
    with pytest.raises(size.SizingError, match="not valid TOML"):
        size.load_spec(path)


def test_spec_missing_key(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace("gm_id = 10.0\nconductance", "conductance"))
    with pytest.raises(size.SizingError, match=r"\[sizing.M1\] has no 'gm_id'"):
        size.load_spec(path)


def test_spec_missing_corner(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace("[corners.fast_cold]", "[corners.other]"))
    with pytest.raises(size.SizingError, match="fast_cold"):
        size.load_spec(path)


def test_s11_that_fails_only_at_the_band_edge_is_caught():
    # at match a capacitance between the budgets of 5.79 and 5.8 GHz fails only at the edge
    point, spec = synthetic()
    spec["conditions"]["band"] = [2e9, 5.8e9]
    edge = [size.capacitance_budget(0.02, f, 50, -10) for f in (5.79e9, 5.8e9)]
    point["devices"]["M1"]["csb"] = sum(edge) / 2
    assert size.s11_db(point, spec, 5.79e9) < -10
    assert size.s11_db(point, spec, 5.8e9) > -10
    assert size.predict(point, spec)["s11_db"] > -10


def test_a_loop_that_does_not_settle_fails():
    assert size.settle(lambda value: 0.5 * value + 1, 0.0, "halving") == pytest.approx(2.0)
    with pytest.raises(size.SizingError, match="did not settle"):
        size.settle(lambda value: -value + 1, 0.0, "swinging")


def test_a_search_without_a_solution_fails():
    assert size.bisect(lambda value: value - 0.3, 0.0, 1.0, "root") == pytest.approx(0.3)
    with pytest.raises(size.SizingError, match="no solution"):
        size.bisect(lambda value: value + 1.0, 0.0, 1.0, "no root")

import math
import re
from pathlib import Path

import numpy as np
import pytest

from chrsize import admittance, bias, circuit, lut, network, ngspice, passives, post, size, solve, stage
from chrsize.constants import BOLTZMANN

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "specs" / "lna_5g.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SIGNAL = circuit.lna().signal_transistors()
# 290 K, at which each excess noise factor equals its closed form without a temperature ratio
REFERENCE_CELSIUS = 16.85


# relations, each against a hand calculation

def test_booster_gain():
    # 0.04 / (0.002 + 1/120 + 0.0002) = 0.04 / 0.0105333
    assert stage.booster_gain(0.04, 0.0, 0.002, 0.0, 120, 2e-4) == pytest.approx(3.797468, rel=1e-6)
    assert stage.booster_gain(0.04, 0.0, 0.0, 0.0, 120, 0.0) == pytest.approx(0.04 * 120)


def test_complementary_booster_gain():
    # (36 mS + 9.3 mS) / (1.7 mS + 0.9 mS + 1/180 ohm + 0.2 mS) = 45.3 mS / 8.355556 mS
    assert stage.booster_gain(0.036, 0.0093, 0.0017, 0.0009, 180, 2e-4) == pytest.approx(5.421543, rel=1e-6)


def test_booster_resistance_inverts_the_gain():
    ohms = stage.booster_resistance(0.04, 0.0, 0.002, 0.0, 3.7974684, 2e-4)
    assert ohms == pytest.approx(120.0, rel=1e-6)
    ohms = stage.booster_resistance(0.036, 0.0093, 0.0017, 0.0009, 5.421543, 2e-4)
    assert ohms == pytest.approx(180.0, rel=1e-6)


def test_booster_gain_out_of_reach_fails():
    # gm/gds of 20 cannot give a gain of 25, nor can M8's 10 mS beside its own 0.5 mS of gds lift it there
    with pytest.raises(size.SizingError, match="cannot give a booster gain"):
        stage.booster_resistance(0.04, 0.0, 0.002, 0.0, 25, 0.0)
    with pytest.raises(size.SizingError, match="cannot give a booster gain"):
        stage.booster_resistance(0.04, 0.01, 0.002, 0.0005, 25, 0.0)


def test_booster_voltage():
    # 1.2 V - 180 ohm * (4.3 mA - 1.7 mA) = 1.2 V - 0.468 V
    assert stage.booster_voltage(1.2, 180, 4.3e-3, 1.7e-3) == pytest.approx(0.732, abs=1e-12)
    # without M8 the whole of M6's current crosses R6
    assert stage.booster_voltage(1.2, 180, 4.3e-3, 0.0) == pytest.approx(0.426, abs=1e-12)


def test_input_conductance():
    # gm1 (1 + A) + gmb1 + gds1 = 4.8 mS * 4.7 + 0.55 mS + 0.26 mS = 23.37 mS, divided by
    # 1 + 0.26 mS * 625 ohm = 1.1625, plus 1 / 280 ohm
    value = stage.input_conductance(4.8e-3, 0.55e-3, 0.26e-3, 3.7, 625, 280)
    assert value == pytest.approx(0.023370 / 1.1625 + 1 / 280, rel=1e-9)
    assert value == pytest.approx(0.0236747, rel=1e-5)


def test_input_conductance_without_gds_is_the_boosted_form():
    assert stage.input_conductance(4.8e-3, 0.55e-3, 0.0, 3.7, 625, 280) == pytest.approx(
        4.8e-3 * (1 + 3.7) + 0.55e-3 + 1 / 280, rel=1e-12)


def test_input_device_gain():
    # 23.37 mS * 625 ohm / 1.1625
    assert stage.input_device_gain(4.8e-3, 0.55e-3, 0.26e-3, 3.7, 625) == pytest.approx(12.564516, rel=1e-6)


def test_cancellation_load():
    # A gm2 (Rs || RB) / gm3 = 3.7 * 12 mS * 42.424 ohm / 9 mS
    assert stage.cancellation_load(0.012, 0.009, 3.7, 50, 280) == pytest.approx(209.2929, rel=1e-6)
    assert stage.cancellation_load(0.012, 0.009, 3.7, 50, 280, 2.75) == pytest.approx(575.5556, rel=1e-6)


def test_cancellation_ratio_inverts_the_load():
    rx = stage.cancellation_load(0.012, 0.009, 3.7, 50, 280, 2.75)
    assert stage.cancellation_ratio(0.012, 0.009, 3.7, 50, 280, rx) == pytest.approx(2.75, rel=1e-12)


def test_resistance_beside():
    assert stage.resistance_beside(625, 10000) == pytest.approx(666.6667, rel=1e-6)
    with pytest.raises(size.SizingError):
        stage.resistance_beside(10000, 625)


def test_summing_transconductance():
    # 12 mS * 3.7 + 9 mS * 12.5
    assert stage.summing_transconductance(0.012, 0.009, 3.7, 12.5) == pytest.approx(0.1569, rel=1e-9)


def test_output_current():
    # 2.2 mA + (1.2 V - 0.68 V) / 301 ohm
    assert stage.output_current(2.2e-3, 1.2, 0.68, 301) == pytest.approx(3.927575e-3, rel=1e-6)


def test_voltage_gain():
    # (0.03 * 312 - 1) / (1 + 0.005 * 312) = 3.265625 and 0.01 + 0.035 / 2.56 = 0.0236719
    assert stage.voltage_gain(0.1, 0.01, 0.03, 312, 0.005) == pytest.approx(13.795380, rel=1e-6)


def test_voltage_gain_into_a_held_z_is_the_shunt_feedback_form():
    assert stage.voltage_gain(0.1, 0.0, 0.03, 312, 0.005) == pytest.approx(0.1 * (0.03 * 312 - 1) / 0.035, rel=1e-12)


def test_replica_resistance():
    # a whole two-finger unit of 2 units of 2 fingers carries half of M1's current, so RBR is 2 RB
    assert stage.replica_resistance(320, 2, 2) == pytest.approx(640)
    # one finger of 3 units of 2 fingers
    assert stage.replica_resistance(280, 3, 1) == pytest.approx(1680)


def test_replica_current():
    # 0.472 mA in 2 units of 2 fingers, and a replica of 2 fingers
    assert stage.replica_current(0.472e-3, 2, 2) == pytest.approx(0.236e-3)
    assert stage.replica_current(0.472e-3, 2, 1) == pytest.approx(0.118e-3)


def test_summing_node_noise_carries_the_factor_four():
    assert stage.summing_node_excess_noise(1.0, 0.02, 0.06, 50) == pytest.approx(4 * 0.02 / (0.06**2 * 50))


def test_booster_excess_noise():
    # 4 * 1.0 * 40 mS * (12 mS * 95 ohm)^2 / ((0.1 S)^2 * 50 ohm)
    assert stage.booster_excess_noise(1.0, 0.04, 0.012, 95, 0.1, 50) == pytest.approx(0.415872, rel=1e-9)


def test_drain_load_excess_noise():
    # 4 * (9 mS * 600 ohm)^2 / (660 ohm * (0.1 S)^2 * 50 ohm)
    assert stage.drain_load_excess_noise(660, 0.009, 600, 0.1, 50) == pytest.approx(0.353455, rel=1e-5)


def test_shunt_excess_noise():
    assert stage.shunt_excess_noise(50, 280) == pytest.approx(50 / 280)


def test_capacitance_budget_of_the_plan():
    assert stage.capacitance_budget(0.020, 5.8e9, 50, -10) * 1e15 == pytest.approx(366, abs=1)
    widest = max(stage.capacitance_budget(g / 1e4, 5.8e9, 50, -10) for g in range(150, 350))
    assert widest * 1e15 == pytest.approx(385, abs=1)
    assert stage.capacitance_budget(0.005, 5.8e9, 50, -10) == 0.0


def test_capacitance_matrix_holds_charge():
    matrix = stage.capacitance_matrix(20e-15, 5e-15, 3e-15, 8e-15, 9e-15)
    assert np.allclose(matrix.sum(axis=0), 0.0, atol=1e-28)
    assert np.allclose(matrix.sum(axis=1), 0.0, atol=1e-28)
    # rows and columns d, g, s, b
    # abs=0, because approx's default absolute tolerance of 1e-12 would pass any femtofarad value
    assert matrix[1, 1] == pytest.approx(28e-15, abs=0)
    assert matrix[0, 1] == pytest.approx(-5e-15, abs=0)
    assert matrix[2, 3] == pytest.approx(-9e-15, abs=0)


@pytest.mark.parametrize("value, inside", [(0.0199, False), (0.0201, True), (0.0299, True), (0.0301, False)])
def test_window_ends(value, inside):
    misses = stage.window_misses({"tt": value}, (0.020, 0.030))
    assert (misses == {}) == inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_headroom_in_both_orders(order):
    rows = [{"device": "M2", "slack": -0.02}, {"device": "MB7", "slack": 0.05}][::order]
    assert bias.worst_headroom(rows)["device"] == "M2"


def test_worst_headroom_of_nothing_fails():
    with pytest.raises(size.SizingError):
        bias.worst_headroom([])


@pytest.mark.parametrize("order", [1, -1])
def test_every_headroom_miss_is_named(order):
    rows = {"M2": {"vds": 0.28, "vdsat": 0.21}, "MB7": {"vds": 0.35, "vdsat": 0.14}}
    points = {"slow_hot": {"devices": dict(list(rows.items())[::order])}}
    misses = bias.headroom_misses(points, 0.1)
    assert misses == ["M2 at slow_hot: VDS 0.280 V below 0.310 V"]
    # a device 1 mV past the limit is a miss, 1 mV inside is not
    points["slow_hot"]["devices"]["MB7"]["vds"] = 0.239
    assert len(bias.headroom_misses(points, 0.1)) == 2
    points["slow_hot"]["devices"]["MB7"]["vds"] = 0.241
    assert len(bias.headroom_misses(points, 0.1)) == 1


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_noiseless_amplifier_reads_zero(celsius):
    kelvin = celsius + 273.15
    assert post.noise_figure_db(4 * BOLTZMANN * kelvin * 50, kelvin, 50) == pytest.approx(0.0, abs=1e-9)


# a synthetic operating point: coupling capacitors and bypasses as shorts, no device capacitance,
# so that the closed forms hold

def device(gm, gmb=0.0, gds=0.0, gamma=1.0):
    # the channel noise of the tables' form, 4kT gamma gm, at the reference temperature
    return {"gm": gm, "gmb": gmb, "gds": gds, "gamma": gamma, "rg": 0.0,
            "capacitance": np.zeros((4, 4)), "loss": np.zeros((4, 4)),
            "drain_noise": 4 * BOLTZMANN * (REFERENCE_CELSIUS + 273.15) * gamma * gm, "gate_noise": 0.0}


def synthetic(ratio=1.0, gds1=0.3e-3):
    rs, rb, gate = 50.0, 300.0, 10e3
    gm6, gds6, gm8, gds8, r6 = 0.04, 0.002, 0.01, 0.001, 150.0
    gain = stage.booster_gain(gm6, gm8, gds6, gds8, r6, 2 / gate)
    gm2, gm3 = 0.013, 0.009
    # RG6 and RG8 on the input
    shunt = stage.parallel(rb, gate, gate)
    rx = stage.cancellation_load(gm2, gm3, gain, rs, shunt, ratio)
    gmb1 = 0.5e-3
    # M1 matched to the source
    gm1 = ((1 / rs - 1 / shunt) * (1 + gds1 * rx) - gds1 - gmb1) / (1 + gain)
    spec = {"conditions": {"source": rs, "load": 0.0, "frequency": 1e6, "band": [1e6, 2e6]},
            "sizing": {"reserve": 30e-15}}
    resistors = {"RB": rb, "R6": r6, "R1": stage.resistance_beside(rx, gate), "Rf": 310.0, "RL4": 300.0,
                 "RB3": 1e3, "RFP": 5e3}
    lna = circuit.lna()
    resistors.update({name: gate for name in lna.gate_lines()})
    point = {"temp": REFERENCE_CELSIUS, "idd": 0.0, "resistors": resistors, "circuit": lna,
             "capacitors": {name: 1.0 for name in list(lna.coupling()) + list(lna.bypass().values())},
             "lines": {line: 1e-3 for line in lna.bypass()},
             "devices": {"M6": device(gm6, gds=gds6), "M8": device(gm8, gds=gds8), "M1": device(gm1, gmb1, gds1),
                         "M2": device(gm2, gds=1e-3),
                         "M3": device(gm3, 0.9e-3, 0.4e-3), "M4": device(0.03, gds=1.5e-3),
                         "M7": device(0.012, gds=1e-3)}}
    return point, spec


def closed_form(point):
    d = point["devices"]
    gain = stage.boost(point)
    rx = stage.drain_resistance(point)
    x_gain = stage.input_device_gain(d["M1"]["gm"], d["M1"]["gmb"], d["M1"]["gds"], gain, rx)
    gmz = stage.summing_transconductance(d["M2"]["gm"], d["M3"]["gm"], gain, x_gain)
    follower = d["M3"]["gm"] + d["M3"]["gmb"] + d["M3"]["gds"] + d["M2"]["gds"]
    load = 1 / point["resistors"]["RL4"] + d["M4"]["gds"] + d["M7"]["gds"]
    return gmz, follower, load


def test_network_gain_matches_the_closed_form():
    point, spec = synthetic()
    gmz, follower, load = closed_form(point)
    expected = stage.voltage_gain(gmz, follower, 0.03, 310.0, load)
    assert network.gain_db(point, spec, 1e6) == pytest.approx(20 * math.log10(expected), abs=1e-5)


def test_network_input_admittance_is_the_match():
    point, spec = synthetic()
    assert stage.conductance(point) == pytest.approx(1 / 50, rel=1e-9)
    assert network.input_admittance(point, spec, 1e6).real == pytest.approx(1 / 50, rel=1e-6)
    assert network.s11_db(point, spec, 1e6) < -80


def test_output_load_capacitance_enters_the_gain():
    # the drain capacitance of M7 joins the load on out, and Cgd of M4 joins Rf
    point, spec = synthetic()
    # couplers of a farad leave the network's matrix so ill-conditioned at 5 GHz that the result moves by
    # 1e-4 dB with the machine's BLAS; a millifarad is as much a short there
    point["capacitors"] = {name: 1e-3 for name in point["capacitors"]}
    frequency = 5e9
    s = 2j * math.pi * frequency
    point["devices"]["M7"]["capacitance"] = stage.capacitance_matrix(0.0, 0.0, 0.0, 200e-15, 0.0)
    point["devices"]["M4"]["capacitance"] = stage.capacitance_matrix(0.0, 30e-15, 0.0, 0.0, 0.0)
    gmz, follower, load = closed_form(point)
    feedback = 1 / (1 / 310.0 + s * 30e-15)
    expected = abs(stage.voltage_gain(gmz, follower, 0.03, feedback, load + s * 200e-15))
    assert network.gain_db(point, spec, frequency) == pytest.approx(20 * math.log10(expected), abs=1e-4)


def test_loss_grows_with_the_square_of_frequency():
    point, spec = synthetic()
    loss = np.zeros((4, 4))
    loss[2:, 2:] = [[1e-22, -1e-22], [-1e-22, 1e-22]]
    point["devices"]["M1"]["loss"] = loss
    for frequency in (1e6, 2e6):
        extra = network.input_admittance(point, spec, frequency).real - 1 / 50
        assert extra == pytest.approx(1e-22 * frequency**2, rel=1e-4)


def test_input_device_noise_cancels():
    point, spec = synthetic()
    _, excess = network.noise(point, spec, 1e6)
    assert excess["M1"] < 1e-9
    point, spec = synthetic(ratio=0.5)
    _, excess = network.noise(point, spec, 1e6)
    assert excess["M1"] > 0.01


def test_noise_shares_match_the_relations():
    point, spec = synthetic()
    _, excess = network.noise(point, spec, 1e6)
    gmz, _, _ = closed_form(point)
    d = point["devices"]
    assert excess["M2"] == pytest.approx(stage.summing_node_excess_noise(1.0, 0.013, gmz, 50), rel=1e-6)
    assert excess["M3"] == pytest.approx(stage.summing_node_excess_noise(1.0, 0.009, gmz, 50), rel=1e-6)
    r6_load = 1 / (1 / 150 + d["M6"]["gds"] + d["M8"]["gds"] + stage.gate_load(point))
    assert excess["M6"] == pytest.approx(stage.booster_excess_noise(1.0, 0.04, 0.013, r6_load, gmz, 50), rel=1e-6)
    assert excess["M8"] == pytest.approx(stage.booster_excess_noise(1.0, 0.01, 0.013, r6_load, gmz, 50), rel=1e-6)
    # RG6 and RG8 reach the input through C6 and C8 as RB does
    for name, ohms in (("RB", 300), ("RG6", 10e3), ("RG8", 10e3)):
        assert excess[name] == pytest.approx(stage.shunt_excess_noise(50, ohms), rel=1e-6), name


def test_booster_noise_is_not_cancelled():
    # at the cancelling R1, M1's share vanishes but each booster device keeps its own
    point, spec = synthetic()
    _, excess = network.noise(point, spec, 1e6)
    assert excess["M1"] < 1e-9
    assert excess["M6"] > 0.1
    assert excess["M8"] > 0.02


def test_gate_noise_enters_beside_the_drain_noise():
    # a gate noise current at g8 reaches the input through C8 like a current at the input, so its
    # share is density Rs / 4kT beside the source, taken at the reference temperature
    point, spec = synthetic()
    _, before = network.noise(point, spec, 1e6)
    density = 1e-23
    point["devices"]["M8"]["gate_noise"] = density
    _, after = network.noise(point, spec, 1e6)
    kelvin = REFERENCE_CELSIUS + 273.15
    assert after["M8"] - before["M8"] == pytest.approx(density * 50 / (4 * BOLTZMANN * kelvin), rel=1e-6)


def test_drain_load_noise_with_a_stiff_input_device():
    point, spec = synthetic(gds1=0.0)
    _, excess = network.noise(point, spec, 1e6)
    gmz, _, _ = closed_form(point)
    rx = stage.drain_resistance(point)
    expected = stage.drain_load_excess_noise(point["resistors"]["R1"], 0.009, rx, gmz, 50)
    assert excess["R1"] == pytest.approx(expected, rel=1e-6)


def test_s11_that_fails_only_at_the_band_edge_is_caught():
    # at match a capacitance between the budgets of 5.79 and 5.8 GHz fails only at the edge
    point, spec = synthetic()
    spec["conditions"]["band"] = [2e9, 5.8e9]
    edge = [stage.capacitance_budget(0.02, f, 50, -10) for f in (5.79e9, 5.8e9)]
    point["devices"]["M1"]["capacitance"] = stage.capacitance_matrix(0.0, 0.0, 0.0, 0.0, sum(edge) / 2)
    assert network.s11_db(point, spec, 5.79e9) < -10
    assert network.s11_db(point, spec, 5.8e9) > -10
    assert network.predict(point, spec)["s11_db"] > -10


def test_band_conductance_is_the_closed_form_with_shorted_couplings():
    point, spec = synthetic()
    assert network.band_conductance(point, spec) == pytest.approx(stage.conductance(point), rel=1e-6)
    scale = network.scale_for_band_conductance(point, spec, 0.023)
    assert network.band_conductance(point, spec, scale) == pytest.approx(0.023, rel=1e-6)


def test_booster_gate_divider_lowers_the_band_conductance():
    # a gate capacitance beside a coupling capacitor of comparable size takes part of the input off the
    # booster gates, which the closed form does not see
    point, spec = synthetic()
    spec["conditions"]["band"] = [1e9, 2e9]
    for name, coupling in (("M6", "C6"), ("M8", "C8")):
        point["capacitors"][coupling] = 2e-12
        point["devices"][name]["capacitance"] = stage.capacitance_matrix(1e-12, 0.0, 0.0, 0.0, 0.0)
    assert network.band_conductance(point, spec) < 0.9 * stage.conductance(point)


# the body axis past the tables' last VSB

# passives

def test_rppd_resistance_against_the_kit():
    # 745.77 ohm and 11429.4 ohm: ngspice op of the kit's rppd at res_wcs, 27 C and 85 C
    assert passives.rppd_resistance(2.0, 5.0, "wcs", 27) == pytest.approx(745.77, rel=1e-3)
    assert passives.rppd_resistance(0.5, 20.0, "wcs", 85) == pytest.approx(11429.4, rel=1e-3)


def test_rppd_length_round_trip():
    length = passives.rppd_length(400.0, 2.0)
    assert passives.rppd_resistance(2.0, length) == pytest.approx(400.0, abs=1.0)


def test_cmim_side_round_trip():
    side = passives.cmim_side(2e-12)
    assert passives.cmim_capacitance(side, side) == pytest.approx(2e-12, rel=1e-3, abs=0)


def test_unknown_passive_corner():
    with pytest.raises(ValueError, match="nokit"):
        passives.rppd_resistance(1.0, 1.0, "nokit")


# specification

def test_spec_loads():
    spec = size.load_spec(SPEC)
    assert spec["limits"]["nf_db"]["max"] == 4.5
    assert spec["block"]["topology"] == "gm_boosted"


def test_spec_takes_its_corners_and_limits_from_the_locked_file(tmp_path):
    spec = size.load_spec(SPEC, LIMITS)
    assert list(spec["corners"]) == ["tt", "slow_hot", "fast_cold"]
    assert spec["corners"]["slow_hot"] == {"name": "slow_hot", "mos": "mos_ss", "res": "wcs", "cap": "wcs",
                                           "vdd": 1.14, "temp": 85}
    assert spec["typical"] == "tt"
    assert {key: row["name"] for key, row in spec["limits"].items()} == {
        "gain_db": "gain", "nf_db": "nf", "s11_db": "s11", "f3db_ghz": "f3db", "idd_ma": "idd"}
    # a limit of the locked file moves the sizing's limit with it
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("max = 4.5\n", "max = 4.4\n", 1))
    assert size.load_spec(SPEC, limits)["limits"]["nf_db"]["max"] == 4.4


@pytest.mark.parametrize("section", ["[limits]\ngain_db = 15.0\n", "[corners.tt]\nmos = \"mos_tt\"\n"])
def test_spec_that_names_a_limit_or_corner_fails(tmp_path, section):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text() + "\n" + section)
    with pytest.raises(size.SizingError, match="only the locked limits file"):
        size.load_spec(path, LIMITS)


@pytest.mark.parametrize("old, new, word", [("source = 50.0", "source = 75.0", "rsource"),
                                             ("load = 200e-15", "load = 300e-15", "cload")])
def test_spec_conditions_differing_from_the_locked_file_fail(tmp_path, old, new, word):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace(old, new))
    with pytest.raises(size.SizingError, match=word):
        size.load_spec(path, LIMITS)


def test_locked_file_without_a_sized_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('figure = "ac.f3db_ghz"', 'figure = "ac.edge_ghz"'))
    with pytest.raises(size.SizingError, match="0 rows of f3db_ghz"):
        size.load_spec(SPEC, limits)


def test_table_lengths_hold_every_length_of_the_spec():
    spec = size.load_spec(SPEC)
    nmos = size.table_lengths(spec, "nmos")
    assert spec["sizing"]["M1"]["l"] in nmos
    assert spec["sizing"]["bias"]["reference_l"] in nmos
    pmos = size.table_lengths(spec, "pmos")
    for name in ("M7", "M8"):
        assert spec["sizing"][name]["l"] in pmos


def test_table_lengths_take_a_length_of_m8_alone(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace("[sizing.M8]\nl = 0.13", "[sizing.M8]\nl = 0.15"))
    assert 0.15 in size.table_lengths(size.load_spec(path), "pmos")
    assert 0.15 not in size.table_lengths(size.load_spec(path), "nmos")


def test_missing_spec(tmp_path):
    with pytest.raises(size.SizingError, match="not found"):
        size.load_spec(tmp_path / "none.toml")


def test_garbled_spec(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("[block\nname = ")
    with pytest.raises(size.SizingError, match="not valid TOML"):
        size.load_spec(path)


@pytest.mark.parametrize("section, key", [
    ("sizing.M6", "gain"),
    ("sizing.M8", "current"),
    ("sizing.C8", "farads"),
    ("sizing.R1", "cancellation"),
    ("sizing.M2", "vds"),
    ("sizing.M7", "current"),
    ("sizing.bias", "replica_fingers"),
])
def test_spec_missing_key(tmp_path, section, key):
    # the key's line is taken out of its own section, whatever value the spec gives it
    text = SPEC.read_text()
    start = text.index(f"[{section}]\n")
    line = re.compile(rf"^{key} = .*\n", re.MULTILINE).search(text, start)
    assert line and "[" not in text[start + 1:line.start()].replace(f"[{section}]", "")
    path = tmp_path / "spec.toml"
    path.write_text(text[:line.start()] + text[line.end():])
    with pytest.raises(size.SizingError, match=rf"\[{section}\] has no '{key}'"):
        size.load_spec(path)


def test_missing_locked_file(tmp_path):
    with pytest.raises(size.SizingError, match="limits file not found"):
        size.load_spec(SPEC, tmp_path / "none.toml")


def test_spec_of_another_topology(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace('topology = "gm_boosted"', 'topology = "first"'))
    with pytest.raises(size.SizingError, match="topology 'first'"):
        size.load_spec(path)


def test_spec_without_a_pmos_finger_width(tmp_path):
    path = tmp_path / "spec.toml"
    text = SPEC.read_text()
    line = re.search(r"^finger_width = \{ nmos = (\S+), pmos = \S+ \}$", text, re.MULTILINE)
    assert line
    path.write_text(text[:line.start()] + f"finger_width = {line.group(1)}" + text[line.end():])
    with pytest.raises(size.SizingError, match="finger_width"):
        size.load_spec(path)


@pytest.mark.parametrize("text, good", [("1", True), ("2", True), ("0", False), ("1.5", False), ("true", False),
                                        ('"2"', False)])
def test_replica_fingers_is_a_whole_count(tmp_path, text, good):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace("replica_fingers = 2\n", f"replica_fingers = {text}\n"))
    if good:
        assert size.load_spec(path)["sizing"]["bias"]["replica_fingers"] == int(text)
    else:
        with pytest.raises(size.SizingError, match="replica_fingers"):
            size.load_spec(path)


@pytest.mark.parametrize("target, inside", [(0.0209, False), (0.0211, True), (0.0279, True), (0.0281, False)])
def test_conductance_target_within_the_window(tmp_path, target, inside):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace("conductance = 0.0263", f"conductance = {target}"))
    if inside:
        assert size.load_spec(path)["sizing"]["conductance"] == target
    else:
        with pytest.raises(size.SizingError, match="outside input_window"):
            size.load_spec(path)


def test_a_loop_that_does_not_settle_fails():
    assert solve.settle(lambda value: 0.5 * value + 1, 0.0, "halving") == pytest.approx(2.0)
    with pytest.raises(solve.SolveError, match="did not settle"):
        solve.settle(lambda value: -value + 1, 0.0, "swinging")


def test_a_search_without_a_solution_fails():
    assert solve.bisect(lambda value: value - 0.3, 0.0, 1.0, "root") == pytest.approx(0.3)
    with pytest.raises(solve.SolveError, match="no solution"):
        solve.bisect(lambda value: value + 1.0, 0.0, 1.0, "no root")


# the noise run's breakdown

def noise_raw(path, frequency=5.2e9, leave_out=None):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    values = [frequency, 1e-9, 1e-11]
    for name in SIGNAL:
        kind = circuit.lna()[name].kind
        for sensed in admittance.NOISE_TERMINALS:
            label = f"onoise_n.x{name}_n{sensed}.nsg13_lv_{kind}".lower()
            if label != leave_out:
                names.append(label)
                values.append(2e-11 if sensed == "d" else 1e-12)
    lines = ["Title: toy", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.6e}"] + [f"\t{value:.6e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def toy_design():
    return {"devices": {name: {"kind": circuit.lna()[name].kind} for name in SIGNAL}}


def test_noise_currents_are_the_squares_of_the_breakdown(tmp_path):
    found = admittance.noise_currents(noise_raw(tmp_path / "noise.raw"), toy_design(), 5.2e9, SIGNAL)
    assert found[("M8", "d")] == pytest.approx(4e-22)
    assert found[("M8", "g")] == pytest.approx(1e-24)
    assert len(found) == 2 * len(SIGNAL)


def test_noise_run_without_a_device_fails(tmp_path):
    path = noise_raw(tmp_path / "noise.raw", leave_out="onoise_n.xm8_ng.nsg13_lv_pmos")
    with pytest.raises(size.SizingError, match="xm8_ng"):
        admittance.noise_currents(path, toy_design(), 5.2e9, SIGNAL)


def test_noise_run_at_another_frequency_fails(tmp_path):
    path = noise_raw(tmp_path / "noise.raw", frequency=5.1e9)
    with pytest.raises(size.SizingError, match="5.2 GHz"):
        admittance.noise_currents(path, toy_design(), 5.2e9, SIGNAL)


def test_garbled_noise_run_fails(tmp_path):
    path = noise_raw(tmp_path / "noise.raw")
    path.write_text(path.read_text().replace("No. Points: 1", "No. Points: x"))
    with pytest.raises(ngspice.SimulationError):
        admittance.noise_currents(path, toy_design(), 5.2e9, SIGNAL)
    with pytest.raises(ngspice.SimulationError):
        admittance.noise_currents(tmp_path / "none.raw", toy_design(), 5.2e9, SIGNAL)

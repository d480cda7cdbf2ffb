import json
import sys
from pathlib import Path

import pytest
from conftest import chrsize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))
import candidates  # noqa: E402
import search  # noqa: E402

STUDY = ROOT / "design" / "study"


@pytest.fixture(scope="module")
def benches(committed_netlist, tmp_path_factory):
    out = tmp_path_factory.mktemp("benches")
    status, printed = chrsize("sim", "lna", "--netlist", str(committed_netlist), "--corners", "mos_tt",
                              "--benches", "ac,sp,noise", "--out", str(out))
    assert status == 0, printed
    rows = {}
    for line in (out / "table.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) > 3 and cells[1] in ("ac.gain_db", "noise.nf_db", "sp.s11_db", "ac.f3db_ghz", "ac.idd_ma"):
            rows[cells[1]] = float(cells[3])
    return rows


# the study's own deck is the second simulation of the figures it reports for the crossings and the allowance
def test_search_deck_agrees_with_the_benches_at_tt(committed_netlist, benches):
    result = search.simulate({"netlist": committed_netlist.read_text()}, "tt")
    assert result["complete"]
    assert result["gain"] == pytest.approx(benches["ac.gain_db"], abs=0.01)
    assert result["nf"] == pytest.approx(benches["noise.nf_db"], abs=0.01)
    assert result["s11"] == pytest.approx(benches["sp.s11_db"], abs=0.02)
    assert result["edge"] == pytest.approx(benches["ac.f3db_ghz"], abs=0.02)
    assert result["idd"] == pytest.approx(benches["ac.idd_ma"], rel=0.005)


def test_garbled_run_is_incomplete(committed_netlist):
    values = {"netlist": committed_netlist.read_text()}
    result = search.read("gain_db = 17.0\nnf_db = garbled\n", values)
    assert not result["complete"]
    assert search.cost({"tt": result}) == float("inf")


def result(gain=16.0, s11=-12.0, edge=6.2, idd=11.0, nf=4.8, headroom=0.2):
    return {"gain": gain, "s11": s11, "edge": edge, "idd": idd, "nf": nf, "headroom": {"M1": headroom}, "complete": True}


@pytest.mark.parametrize("key, inside, outside", [
    ("gain", 15.51, 15.49), ("s11", -10.51, -10.49), ("edge", 5.94, 5.92), ("idd", 11.39, 11.41), ("headroom", 0.121, 0.119),
])
def test_cost_penalises_just_past_each_target(key, inside, outside):
    assert search.cost({"tt": result(**{key: inside})}) == pytest.approx(result()["nf"] * 1.2)
    assert search.cost({"tt": result(**{key: outside})}) > result()["nf"] * 1.2


def test_cost_takes_the_worst_corner_in_either_order():
    low, high = result(nf=4.0), result(nf=5.0)
    assert search.cost({"tt": low, "slow_hot": high}) == pytest.approx(5.0 + 0.2 * 4.5)
    assert search.cost({"tt": high, "slow_hot": low}) == pytest.approx(5.0 + 0.2 * 4.5)


def test_area_of_one_plate_by_hand():
    # a 20 um square plate with its 1 um border each side, and half again for wiring
    assert candidates.area([("cmim", {"w": 20.0, "l": 20.0, "m": 1})]) == pytest.approx(1.5 * 22 * 22)


def test_area_counts_unit_fingers_not_total_width():
    unit = {"w": 10.0, "l": 0.13, "ng": 2, "m": 3}
    assert candidates.area([("nmos", unit)]) == pytest.approx(1.5 * 3 * (5.0 + 1.5) * (2 * 0.73 + 1.5))


@pytest.mark.parametrize("name", ["boosted_plan", "boosted_searched", "boosted_robust", "complementary"])
def test_study_sizes_are_written_by_the_generator(name, tmp_path):
    values = candidates.load(STUDY / f"{name}.json")
    title = (STUDY / f"{name}_sizes.toml").read_text().splitlines()[0][2:]
    assert candidates.sizes(values, title) == (STUDY / f"{name}_sizes.toml").read_text()


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.json"
    path.write_text("{")
    with pytest.raises(json.JSONDecodeError):
        candidates.load(path)

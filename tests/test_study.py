import json
import re
import sys
from pathlib import Path

import pytest
from conftest import chrsize

from chrsize import ngspice, post

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))
import candidates  # noqa: E402
import search  # noqa: E402

STUDY = ROOT / "design" / "study"


@pytest.fixture(scope="module")
def benches(committed_netlist, tmp_path_factory):
    out = tmp_path_factory.mktemp("benches")
    # the NF row misses at tt, and signoff/pending lists it
    status, printed = chrsize("sim", "lna", "--netlist", str(committed_netlist), "--corners", "tt",
                              "--benches", "ac,sp,noise", "--pending", str(ROOT / "signoff" / "pending"),
                              "--out", str(out))
    assert status == 0, printed
    rows = {}
    for line in (out / "table.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) > 3 and cells[1] in ("ac.gain_db", "noise.nf_db", "sp.s11_db", "ac.f3db_ghz", "ac.idd_ma"):
            rows[cells[1]] = float(cells[3])
    return rows


# the study's own deck is the second simulation of the figures it reports for the crossings and the allowance
def test_search_deck_agrees_with_the_benches_at_tt(committed_netlist, benches, tmp_path, monkeypatch):
    monkeypatch.setattr(search.tempfile, "tempdir", str(tmp_path))
    result = search.simulate({"netlist": committed_netlist.read_text()}, "tt")
    # the folder of a run that passed is deleted
    assert not list(tmp_path.glob("study.*"))
    assert result["gain"] == pytest.approx(benches["ac.gain_db"], abs=0.01)
    assert result["nf"] == pytest.approx(benches["noise.nf_db"], abs=0.01)
    assert result["s11"] == pytest.approx(benches["sp.s11_db"], abs=0.02)
    assert result["edge"] == pytest.approx(benches["ac.f3db_ghz"], abs=0.02)
    assert result["idd"] == pytest.approx(benches["ac.idd_ma"], rel=0.005)


def printed(values, drop=(), **replace):
    lines = {"idd_ma": "10.9", "gain_db": "17.0", "s11_db": "-12.7 at= 5.8e+09"}
    for name, kind in search.transistors(values):
        lines[f"@n.xdut.x{name.lower()}.nsg13_lv_{kind}[vds]"] = "0.5"
        lines[f"@n.xdut.x{name.lower()}.nsg13_lv_{kind}[vdss]"] = "0.2"
    lines.update(replace)
    return "".join(f"{name} = {value}\n" for name, value in lines.items() if name not in drop)


def test_printed_figures_are_read(committed_netlist):
    values = {"netlist": committed_netlist.read_text()}
    result = search.read(printed(values), values)
    assert (result["idd"], result["gain"], result["s11"]) == (10.9, 17.0, -12.7)
    assert result["headroom"]["M1"] == pytest.approx(0.3)


@pytest.mark.parametrize("drop, replace, message", [
    ((), {"gain_db": "garbled"}, "gain_db = garbled"),
    ((), {"idd_ma": "nan"}, "idd_ma = nan"),
    (("s11_db",), {}, "lacks s11_db"),
    (("@n.xdut.xm1.nsg13_lv_nmos[vdss]",), {}, "lacks vdss of M1"),
])
def test_garbled_or_missing_figure_fails_naming_it(committed_netlist, drop, replace, message):
    values = {"netlist": committed_netlist.read_text()}
    with pytest.raises(ngspice.SimulationError, match=re.escape(message)):
        search.read(printed(values, drop, **replace), values)


def test_candidate_without_transistors_fails():
    values = {"netlist": ".subckt lna in out vdd vss\nRB in vss 1k\n.ends\n"}
    with pytest.raises(ngspice.SimulationError, match="no transistor"):
        search.read(printed(values), values)


def test_garbled_gain_sweep_fails_naming_its_file(tmp_path):
    (tmp_path / "ac.data").write_text("frequency gain\n5e7 garbled\n")
    with pytest.raises(post.BenchError, match="ac.data line 2 does not parse"):
        search.sweeps(tmp_path, "rsource_ohm = 50\n")


def test_missing_noise_sweep_fails_naming_its_file(tmp_path):
    (tmp_path / "ac.data").write_text("frequency gain\n1e9 10\n2e9 5\n")
    with pytest.raises(post.BenchError, match="noise.raw is missing"):
        search.sweeps(tmp_path, "rsource_ohm = 50\n")


MISSING_MODEL = ".subckt lna in out vdd vss\nXM1 out in vss vss nokit_nmos w=1e-6 l=0.13e-6 ng=2 m=1\n.ends\n"
UNCLOSED = ".subckt lna in out vdd vss\nRB in vss 1k\n"


@pytest.mark.parametrize("netlist, message", [
    (MISSING_MODEL, "unknown subckt: xdut.xm1"),
    (UNCLOSED, "Mismatch of .subckt ... .ends statements"),
])
def test_failed_run_fails_with_ngspice_message_and_keeps_its_folder(netlist, message, tmp_path, monkeypatch):
    monkeypatch.setattr(search.tempfile, "tempdir", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="tt run failed: ngspice failed in") as caught:
        search.simulate({"netlist": netlist}, "tt")
    assert message in str(caught.value)
    [folder] = tmp_path.glob("study.*")
    assert str(folder) in str(caught.value)
    assert (folder / ngspice.LOG).is_file()


def test_failed_run_stops_the_tool_with_its_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(search.tempfile, "tempdir", str(tmp_path))
    path = tmp_path / "broken.spice"
    path.write_text(MISSING_MODEL)
    assert search.main([str(path)]) == 2
    assert "search: the study's tt run failed: ngspice failed in" in capsys.readouterr().err


def result(gain=16.0, s11=-12.0, edge=6.2, idd=11.0, nf=4.8, headroom=0.2):
    return {"gain": gain, "s11": s11, "edge": edge, "idd": idd, "nf": nf, "headroom": {"M1": headroom}}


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
    assert candidates.area([{"kind": "cmim", "w": 20.0, "l": 20.0, "m": 1}]) == pytest.approx(1.5 * 22 * 22)


def test_area_counts_unit_fingers_not_total_width():
    unit = {"kind": "nmos", "w": 10.0, "l": 0.13, "ng": 2, "m": 3}
    assert candidates.area([unit]) == pytest.approx(1.5 * 3 * (5.0 + 1.5) * (2 * 0.73 + 1.5))


@pytest.mark.parametrize("name", ["boosted_plan", "boosted_searched", "boosted_robust", "complementary"])
def test_study_sizes_are_written_by_the_generator(name, tmp_path):
    values = candidates.load(STUDY / f"{name}.json")
    title = (STUDY / f"{name}_sizes.toml").read_text().splitlines()[0][2:]
    assert candidates.sizes_text(values, title) == (STUDY / f"{name}_sizes.toml").read_text()


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.json"
    path.write_text("{")
    with pytest.raises(json.JSONDecodeError):
        candidates.load(path)

import csv
import math
import os
import signal
import statistics
import subprocess
import sys
import time
from pathlib import Path

import pytest

from chrsize import cli, config, ngspice, pdk, sim
from conftest import chrsize, running_ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
CASE = ROOT / "tests" / "cases" / "noiseless_lna.spice"
CORNERS, ROWS = config.load_limits(LIMITS)


def corner(name):
    return next(item for item in CORNERS if item["name"] == name)


def row(name):
    return next(item for item in ROWS if item["name"] == name)


def library(file, section):
    return f".lib {pdk.kit_root() / 'libs.tech' / 'ngspice' / 'models' / file} {section}"


# decks

def test_slow_hot_header():
    lines = sim.header(corner("slow_hot"), 7, CASE)
    assert library("cornerMOSlv.lib", "mos_ss") in lines
    assert library("cornerRES.lib", "res_wcs") in lines
    assert library("cornerCAP.lib", "cap_wcs") in lines
    assert ".temp 85" in lines
    assert ".param vdd=1.14" in lines
    assert ".option seed=7" in lines


def test_mismatch_header():
    lines = sim.header(corner("tt"), 23, CASE, mismatch=True)
    assert library("cornerMOSlv.lib", "mos_tt_mismatch") in lines
    assert library("cornerRES.lib", "res_typ_mismatch") in lines
    assert library("cornerCAP.lib", "cap_typ_mismatch") in lines
    assert ".option seed=23" in lines
    assert "mismatch seed 23" in lines[0]


def test_typical_corner_without_passive_keys():
    assert "res" not in corner("tt") and "cap" not in corner("tt")
    lines = sim.header(corner("tt"), 1, CASE)
    assert library("cornerRES.lib", "res_typ") in lines
    assert library("cornerCAP.lib", "cap_typ") in lines
    assert ".temp 27" in lines and ".param vdd=1.2" in lines


def test_compose_puts_the_header_after_the_title():
    deck = sim.compose("bench title\nxdut in out vdd vss lna\n.end\n", corner("fast_cold"), 5, CASE)
    lines = deck.splitlines()
    assert lines[0] == "bench title"
    assert lines[1].startswith("* run at fast_cold")
    assert ".temp -40" in lines and ".param vdd=1.26" in lines and ".param rsource=50" in lines
    assert lines.index(f".include {CASE}") == lines.index("xdut in out vdd vss lna") - 1


@pytest.mark.parametrize("text", ["", "\nxdut in out vdd vss lna\n", ".include lna.spice\n.end\n"])
def test_deck_without_a_title_fails(text):
    with pytest.raises(sim.SimError, match="title line"):
        sim.compose(text, corner("tt"), 1, CASE)


@pytest.mark.parametrize("text, word", [("mos_tt", "unknown corner 'mos_tt'"), ("nokit", "unknown corner 'nokit'"),
                                        ("tt,tt", "names tt twice"), ("tt,", "unknown corner ''")])
def test_unknown_corner_fails(text, word):
    with pytest.raises(config.ConfigError, match=word):
        config.named_corners(text, CORNERS)


@pytest.mark.parametrize("text, names", [("fast_cold, tt", ["fast_cold", "tt"]), ("tt,fast_cold", ["tt", "fast_cold"]),
                                         (None, ["tt", "slow_hot", "fast_cold"])])
def test_corners_are_chosen_by_name_in_the_order_given(text, names):
    assert [item["name"] for item in config.named_corners(text, CORNERS)] == names


@pytest.mark.parametrize("key", ["res", "cap"])
def test_unknown_passive_corner_fails(key):
    with pytest.raises(config.ConfigError, match="nokit"):
        sim.header(corner("slow_hot") | {key: "nokit"}, 1, CASE)


# judging

@pytest.mark.parametrize("pairs", [[("tt", 3.0), ("slow_hot", 4.0)], [("slow_hot", 4.0), ("tt", 3.0)]])
def test_worst_of_a_max_row(pairs):
    assert sim.worst(row("nf"), pairs) == ("slow_hot", 4.0)


@pytest.mark.parametrize("pairs", [[("tt", 16.0), ("fast_cold", 15.5)], [("fast_cold", 15.5), ("tt", 16.0)]])
def test_worst_of_a_min_row(pairs):
    assert sim.worst(row("gain"), pairs) == ("fast_cold", 15.5)


def test_worst_without_values_fails():
    with pytest.raises(sim.SimError, match="no values"):
        sim.worst(row("gain"), [])


@pytest.mark.parametrize(
    "name, value, missed",
    [("nf", 4.5001, True), ("nf", 4.4999, False), ("gain", 14.9999, True), ("gain", 15.0001, False)],
)
def test_misses_just_past_the_limit(name, value, missed):
    assert config.misses(row(name), value) is missed


def test_figure_that_is_not_a_number_misses():
    assert config.misses(row("gain"), math.nan)


def result(bench, corner_name, figures, sample=None):
    return {"bench": bench, "corner": corner_name, "seed": sample or 11, "sample": sample, "folder": "run",
            "figures": figures}


@pytest.mark.parametrize("slow_gain, status", [(14.99, "miss"), (15.01, "pass")])
def test_judge(slow_gain, status):
    results = [result("ac", "tt", {"gain_db": 17.0}), result("ac", "slow_hot", {"gain_db": slow_gain}),
               result("ac", "fast_cold", {"gain_db": 18.0}), result("ac", "tt", {"gain_db": 1.0}, sample=11)]
    lines = sim.judge([row("gain"), row("nf")], CORNERS, results)
    assert lines[0]["worst"] == ("slow_hot", slow_gain)
    assert lines[0]["status"] == status
    assert lines[0]["values"] == {"tt": 17.0, "slow_hot": slow_gain, "fast_cold": 18.0}
    assert lines[1]["status"] == "not simulated"


def test_judge_of_a_missing_figure_fails():
    with pytest.raises(sim.SimError, match="printed no gain_db"):
        sim.judge([row("gain")], CORNERS, [result("ac", "tt", {"idd_ma": 8.0})])


def test_two_sided_row_misses_above():
    two_sided = {"name": "idd", "figure": "ac.idd_ma", "min": 2, "max": 12}
    results = [result("ac", "tt", {"idd_ma": 8.0}), result("ac", "slow_hot", {"idd_ma": 13.0})]
    assert sim.judge([two_sided], CORNERS, results)[0]["status"] == "miss"


@pytest.mark.parametrize("order", [1, -1])
def test_judge_takes_the_worse_of_two_corners_in_either_order(order):
    results = [result("noise", "tt", {"nf_db": 4.4}), result("noise", "slow_hot", {"nf_db": 4.6})][::order]
    line = sim.judge([row("nf")], CORNERS, results)[0]
    assert (line["worst"], line["status"]) == (("slow_hot", 4.6), "miss")


@pytest.mark.parametrize("slow_gain, keys, status", [
    (14.99, [], "miss"), (15.01, [], "pass"), (14.99, ["lna:spec:gain"], "pending"),
    (14.99, ["lna:spec:gain/schematic"], "pending"), (14.99, ["lna:spec"], "pending"),
    (14.99, ["lna:spec:nf"], "miss"), (14.99, ["chrsize:spec:gain"], "miss"), (14.99, ["lna:drc:gain"], "miss"),
])
def test_judge_lets_a_listed_miss_pass(slow_gain, keys, status):
    results = [result("ac", "tt", {"gain_db": 17.0}), result("ac", "slow_hot", {"gain_db": slow_gain})]
    line = sim.judge([row("gain")], CORNERS, results, keys)[0]
    assert line["status"] == status
    assert sim.verdict([line], []) == (["gain"] if status == "miss" else [])


def test_a_listed_row_does_not_cover_a_longer_name():
    assert sim.pending_key(["lna:spec:nf"], "nf_stretch") is None
    assert sim.pending_key(["lna:spec:nf*"], "nf_stretch") == "lna:spec:nf*"


def test_stretch_miss_does_not_fail():
    line = sim.judge([row("iip3")], CORNERS, [result("twotone", "tt", {"iip3_dbm": -11.0})])[0]
    assert line["status"] == "stretch miss"
    assert sim.verdict([line], []) == []


@pytest.mark.parametrize("keys, failed", [([], ["nf (samples)"]), (["lna:spec:nf"], [])])
def test_a_sample_that_misses_fails(keys, failed):
    results = [result("noise", "tt", {"nf_db": 4.4}, sample=11), result("noise", "tt", {"nf_db": 4.51}, sample=12)]
    found = sim.spread(row("nf"), results, keys)
    assert found["misses"] == 1
    assert sim.verdict([], [found]) == failed


def test_pending_list_reads_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\n\nlna:spec:nf   missed at slow_hot\nchrsize:view:lef  not written yet\n")
    assert sim.read_pending(path) == ["lna:spec:nf", "chrsize:view:lef"]


@pytest.mark.parametrize("text", ["lna:spec:nf\n", "lna spec nf missed\n", "lna:spec:nf missed\nlna:spec:nf again\n",
                                  ":spec: missed\n"])
def test_garbled_pending_list_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(sim.SimError, match="line"):
        sim.read_pending(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(sim.SimError, match="not found"):
        sim.read_pending(tmp_path / "pending")


@pytest.mark.parametrize("values", [[4.0, 4.8, 4.2], [4.2, 4.8, 4.0]])
def test_spread(values):
    results = [result("noise", "tt", {"nf_db": value}, sample=seed) for seed, value in zip((11, 12, 13), values)]
    results.append(result("noise", "tt", {"nf_db": 9.0}))
    found = sim.spread(row("nf"), results)
    assert found["count"] == 3
    assert found["mean"] == pytest.approx(statistics.fmean(values))
    assert found["sigma"] == pytest.approx(statistics.stdev(values))
    assert (found["worst"], found["seed"], found["misses"]) == (4.8, 12, 1)


@pytest.mark.parametrize("sp, ac", [(-10.0, -10.19), (-10.19, -10.0)])
def test_s11_agreement_inside(sp, ac):
    assert sim.s11_agreement("tt", sp, ac)[3] == pytest.approx(sp - ac)


@pytest.mark.parametrize("sp, ac", [(-10.0, -10.21), (-10.21, -10.0)])
def test_s11_agreement_outside_fails(sp, ac):
    with pytest.raises(sim.SimError, match="0.210 dB apart"):
        sim.s11_agreement("tt", sp, ac)


# forecast and progress

def test_transient_stop():
    assert sim.transient_stop((ROOT / "benches" / "trnoise.sp").read_text()) == pytest.approx(725e-9)


@pytest.mark.parametrize("deck", ["title\n.control\nac lin 1 1 1\n.endc\n", "title\ntran 5p 1n\ntran 5p 2n\n",
                                  "title\ntran 5p\n", "title\ntran 5p long\n"])
def test_transient_stop_of_a_deck_without_one_clear_stop_fails(deck):
    with pytest.raises(sim.SimError):
        sim.transient_stop(deck)


def test_progress_prints_each_tenth_once(capsys):
    progress = sim.Progress("trnoise tt", 725e-9, 0.0)
    for reached in (10e-9, 73e-9, 80e-9, 300e-9, 290e-9, 725e-9):
        progress(reached)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(": ")[1].split(" %")[0] for line in lines] == ["10", "40"]


@pytest.mark.parametrize("benches, workers, expected", [
    (["trnoise"] * 3, 2, 540.0), (["trnoise"] * 3, 3, 270.0), (["ac", "trnoise", "trnoise"], 2, 271.3),
    (["trnoise", "trnoise", "ac"], 2, 271.3),
])
def test_forecast(benches, workers, expected):
    assert sim.forecast([(bench,) for bench in benches], workers) == pytest.approx(expected)


# noise breakdown

def noise_raw(folder, columns):
    names = ["frequency"] + list(columns)
    lines = ["Title: noise breakdown", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate((5.1e9, 5.2e9)):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{values[point]:.15e}" for values in columns.values()]
        lines.append("")
    (folder / "noise.raw").write_text("\n".join(lines) + "\n")
    return folder


NOISE = {
    "inoise_spectrum": (1e-9, 1e-9),
    "onoise_m.xdut.xm1.nsg13_lv_nmos": (1e-9, 2e-9),
    "onoise_m.xdut.xm1.nsg13_lv_nmos_id": (1e-9, 2e-9),
    "onoise_m.xdut.xm10.nsg13_lv_nmos": (1e-9, 4e-9),
    "onoise_rsource": (5e-9, 2e-9),
    "onoise_rsource_1overf": (0.0, 0.0),
    "onoise_rsource_thermal": (5e-9, 2e-9),
    "onoise_spectrum": (math.sqrt(27e-18), math.sqrt(24e-18)),
}


def test_contributions_group_parts_under_their_total(tmp_path):
    shares = sim.contributions(noise_raw(tmp_path, NOISE))
    assert shares == pytest.approx({"xm1": 4e-18, "xm10": 16e-18, "rsource": 4e-18}, abs=0)


def test_contributions_without_the_source_fail(tmp_path):
    noise = {name: value for name, value in NOISE.items() if not name.startswith("onoise_rsource")}
    noise["onoise_spectrum"] = (math.sqrt(2e-18), math.sqrt(20e-18))
    with pytest.raises(sim.SimError, match="lacks the source resistor"):
        sim.contributions(noise_raw(tmp_path, noise))


def test_contributions_that_miss_the_total_fail(tmp_path):
    noise = NOISE | {"onoise_spectrum": (1e-8, 6e-9)}
    with pytest.raises(sim.SimError, match="sum to"):
        sim.contributions(noise_raw(tmp_path, noise))


# the real block

def arguments(out, netlist, *extra):
    return cli.parser().parse_args(["sim", "lna", "--netlist", str(netlist), "--limits", str(LIMITS),
                                    "--bench-folder", str(ROOT / "benches"), "--out", str(out), *extra])


def values(out):
    with open(out / "values.csv", newline="") as stream:
        return [tuple(line) for line in csv.reader(stream)]


def sample_gains(out):
    return {int(seed): float(value) for bench, corner_name, seed, mismatch, figure, value in values(out)[1:]
            if mismatch == "yes" and figure == "gain_db"}


def test_same_seed_gives_the_same_result(committed_netlist, tmp_path):
    runs = {}
    for name, seed in (("first", "11"), ("second", "11"), ("other", "12")):
        out = tmp_path / name
        assert sim.main(arguments(out, committed_netlist, "--corners", "tt", "--benches", "ac", "--mc", "2",
                                  "--seed", seed)) == 0
        runs[name] = out
    assert (runs["first"] / "table.md").read_text() == (runs["second"] / "table.md").read_text()
    assert values(runs["first"]) == values(runs["second"])
    first, other = sample_gains(runs["first"]), sample_gains(runs["other"])
    assert sorted(first) == [11, 12] and sorted(other) == [12, 13]
    assert len(set(first.values()) | set(other.values())) == 3
    assert other[12] == first[12]


def test_ngspice_error_names_the_run_folder(committed_netlist, tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    deck = (ROOT / "benches" / "ac.sp").read_text()
    assert "v(out) / v(in)" in deck
    (benches / "ac.sp").write_text(deck.replace("v(out) / v(in)", "nosuchnode(out) / v(in)"))
    args = arguments(tmp_path / "out", committed_netlist, "--corners", "tt", "--benches", "ac")
    args.bench_folder = str(benches)
    with pytest.raises(ngspice.SimulationError) as caught:
        sim.main(args)
    assert str(tmp_path / "out.partial" / "runs" / "ac" / "tt") in str(caught.value)
    assert not (tmp_path / "out").exists()


def test_s11_of_sp_and_ac_agree(committed_netlist, tmp_path):
    out = tmp_path / "out"
    assert sim.main(arguments(out, committed_netlist, "--corners", "tt", "--benches", "ac,sp")) == 0
    found = {bench: float(value) for bench, _, _, _, figure, value in values(out)[1:] if figure == "s11_edge_db"}
    assert abs(found["sp"] - found["ac"]) <= 0.2


# the verdict of the command

SUPPLY_GAIN = ROOT / "tests" / "cases" / "supply_gain_lna.spice"


@pytest.mark.parametrize("listed, status", [(None, 1), ("lna:spec:gain  below 15 dB at slow_hot", 0),
                                            ("lna:spec:nf  missed", 1)])
def test_a_miss_at_slow_hot_alone_fails_unless_listed(tmp_path, listed, status):
    extra = []
    if listed:
        (tmp_path / "pending").write_text(listed + "\n")
        extra = ["--pending", str(tmp_path / "pending")]
    args = arguments(tmp_path / "out", SUPPLY_GAIN, "--benches", "ac", *extra)
    assert sim.main(args) == status
    gains = {corner_name: float(value) for _, corner_name, _, _, figure, value in values(tmp_path / "out")[1:]
             if figure == "gain_db"}
    assert gains["slow_hot"] < 15 < gains["tt"] < gains["fast_cold"]


def test_garbled_pending_list_fails_before_any_run(tmp_path):
    (tmp_path / "pending").write_text("lna:spec:gain\n")
    status, printed = chrsize("sim", "lna", "--netlist", str(SUPPLY_GAIN), "--limits", str(LIMITS),
                              "--bench-folder", str(ROOT / "benches"), "--benches", "ac",
                              "--out", str(tmp_path / "out"), "--pending", str(tmp_path / "pending"))
    assert status == 2
    assert printed.count("\n") == 1 and "line 1" in printed
    assert not (tmp_path / "out.partial").exists()


def test_interrupt_leaves_no_ngspice_and_the_previous_result(committed_netlist, tmp_path):
    out = tmp_path / "out"
    assert sim.main(arguments(out, committed_netlist, "--corners", "tt", "--benches", "ac")) == 0
    previous = (out / "table.md").read_text()
    environ = dict(os.environ, PYTHONPATH=str(ROOT))
    # two of the three trnoise runs start at once where two cores are free, and the third waits for a worker
    workers = min(2, ngspice.cores())
    command = [sys.executable, "-m", "chrsize", "sim", "lna", "--netlist", str(committed_netlist),
               "--limits", str(LIMITS), "--bench-folder", str(ROOT / "benches"), "--benches", "trnoise",
               "--out", str(out), "--jobs", str(workers)]
    process = subprocess.Popen(command, env=environ, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    # the signal goes to chrsize alone, as kill -INT does, so its ngspice processes are chrsize's to stop
    for _ in range(600):
        if len(running_ngspice(tmp_path)) == workers:
            break
        time.sleep(0.05)
    assert len(running_ngspice(tmp_path)) == workers
    process.send_signal(signal.SIGINT)
    stdout, stderr = process.communicate(timeout=60)
    assert process.returncode == 130
    assert stderr == "chrsize: interrupted\n"
    assert running_ngspice(tmp_path) == []
    assert (out / "table.md").read_text() == previous
    assert not (tmp_path / "out.partial").exists()

import pytest
from conftest import ROOT, SIZES

from chrsize import ngspice, sim, size
from chrsize.netlist import read_sizes

SPEC = ROOT / "specs" / "lna_5g.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
# the band in which the sizing's predictions track ngspice at tt, as doc/datasheet.rst states it
GAIN_BAND_DB = 1.0
NF_BAND_DB = 1.0
S11_BAND_DB = 2.0
CURRENT_BAND = 0.02
GM_ID_BAND = 0.03
DENSITY_BAND = 0.03
# each source's excess noise factor, for the sources of at least 0.1, within this ratio either way
EXCESS_RATIO = 1.6
EXCESS_FLOOR = 0.1


@pytest.fixture(scope="module")
def predicted(corner_tables):
    spec = size.load_spec(SPEC)
    design = {"devices": read_sizes(SIZES)}
    point = size.operating_point(design, spec, size.Tables(spec, corner_tables), "tt")
    point = size.with_measured_admittances(point, design, spec)
    return point, size.predict(point, spec)


@pytest.fixture(scope="module")
def simulated(committed_netlist, tmp_path_factory):
    corners, _ = sim.load_limits(LIMITS)
    chosen = sim.choose_corners("mos_tt", corners)
    decks = {bench: (ROOT / "benches" / f"{bench}.sp").read_text() for bench in ("ac", "sp", "noise")}
    folder = tmp_path_factory.mktemp("tracking")
    jobs = sim.plan_runs(list(decks), chosen, 0, 11, committed_netlist, decks, folder, [])
    results = {result["bench"]: result for result in sim.execute(jobs, 3)}
    shares = sim.contributions(results["noise"]["folder"])
    excess = {name: value for name, value, _ in sim.excess_table(shares, chosen[0]["temp"],
                                                                 sim.instance_names(committed_netlist), 0.0)}
    return results, excess


def operating_deck(netlist):
    # the input is DC-blocked in every bench, so it has no external DC path here
    lines = ["device operating points at tt", "xdut in out vdd 0 lna", "vsupply vdd 0 {vdd}", ".control",
             "set num_threads=1", "op"]
    devices = read_sizes(SIZES)
    for name in size.SIGNAL_DEVICES:
        model = f"sg13_lv_{devices[name]['kind']}"
        for quantity in ("gm", "ids"):
            lines.append(f"print @n.xdut.x{name.lower()}.n{model}[{quantity}]")
    tt = sim.choose_corners("mos_tt", sim.load_limits(LIMITS)[0])[0]
    return sim.compose("\n".join(lines + [".endc", ".end"]), tt, 11, netlist)


def test_gain_nf_s11_and_current_track_ngspice(predicted, simulated):
    _, figures = predicted
    results, _ = simulated
    assert figures["gain_db"] == pytest.approx(results["ac"]["figures"]["gain_db"], abs=GAIN_BAND_DB)
    assert figures["nf_db"] == pytest.approx(results["noise"]["figures"]["nf_db"], abs=NF_BAND_DB)
    assert figures["s11_db"] == pytest.approx(results["sp"]["figures"]["s11_db"], abs=S11_BAND_DB)
    assert figures["idd_ma"] == pytest.approx(results["ac"]["figures"]["idd_ma"], rel=CURRENT_BAND)


def test_each_noise_source_tracks_the_noise_breakdown(predicted, simulated):
    _, figures = predicted
    _, excess = simulated
    judged = [name for name, value in figures["excess"].items() if value >= EXCESS_FLOOR]
    assert len(judged) >= 5
    # both booster devices, whose noise is not cancelled
    assert {"M6", "M8"} <= set(judged)
    for name in judged:
        ratio = excess[name] / figures["excess"][name]
        assert 1 / EXCESS_RATIO <= ratio <= EXCESS_RATIO, (name, figures["excess"][name], excess[name])


def test_device_gm_id_and_density_track_ngspice(predicted, committed_netlist, tmp_path):
    point, _ = predicted
    text = ngspice.run(tmp_path / "op", operating_deck(committed_netlist))
    found = ngspice.figures(text)
    devices = read_sizes(SIZES)
    for name in size.SIGNAL_DEVICES:
        model = f"sg13_lv_{devices[name]['kind']}"
        gm = found[f"@n.xdut.x{name.lower()}.n{model}[gm]"]
        current = abs(found[f"@n.xdut.x{name.lower()}.n{model}[ids]"])
        width = devices[name]["w"] * devices[name]["m"]
        model_point = point["devices"][name]
        assert model_point["gm"] / model_point["id"] == pytest.approx(gm / current, rel=GM_ID_BAND), name
        assert model_point["id"] / width == pytest.approx(current / width, rel=DENSITY_BAND), name

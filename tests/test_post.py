import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chrsize import config, ngspice, post, sim
from chrsize.constants import BOLTZMANN, KELVIN

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GHZ = 1e9


def corner(name):
    corners, _ = config.load_limits(ROOT / "signoff" / "lna.limits.toml")
    return next(item for item in corners if item["name"] == name)


def run_bench(bench, case, folder, corner_name="tt", benches=ROOT / "benches"):
    deck = sim.compose((Path(benches) / f"{bench}.sp").read_text(), corner(corner_name), 1, CASES / case)
    ngspice.run(folder, deck, name="run.sp")
    return post.figures(bench, folder)


# f3db

def test_edge_skips_the_rising_crossing():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * GHZ
    gain = [-4.0, 0.0, 1.0, -1.0, -3.0]
    assert post.edge(frequency, gain) == pytest.approx(4.5 * GHZ)


def test_edge_skips_a_dip_before_the_maximum():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * GHZ
    gain = [2.0, -3.0, 0.0, 4.0, 2.0, 0.0]
    assert post.edge(frequency, gain) == pytest.approx(5.5 * GHZ)


def test_flat_gain_fails():
    with pytest.raises(post.BenchError, match="never falls 3 dB"):
        post.edge(np.linspace(0.1, 40, 3991) * GHZ, np.full(3991, 12.0))


@pytest.mark.parametrize("drop, passes", [(2.99, False), (3.01, True)])
def test_edge_just_inside_the_search(drop, passes):
    frequency = np.linspace(0.1, 40, 3991) * GHZ
    gain = 12.0 - drop * (frequency / frequency[-1]) ** 2
    if passes:
        assert 39.9 * GHZ < post.edge(frequency, gain) < 40 * GHZ
    else:
        with pytest.raises(post.BenchError, match="never falls 3 dB"):
            post.edge(frequency, gain)


def test_points_above_the_search_are_ignored():
    frequency = np.array([1.0, 10.0, 20.0, 30.0, 39.0, 41.0, 45.0]) * GHZ
    assert post.edge(frequency, [10.0, 10.0, 10.0, 6.0, 6.0, 20.0, 20.0]) == pytest.approx(27.5 * GHZ)
    with pytest.raises(post.BenchError, match="never falls 3 dB"):
        post.edge(frequency, [10.0, 10.0, 10.0, 9.0, 8.0, 0.0, 0.0])


@pytest.mark.parametrize(
    "frequency, gain",
    [
        ([1.0, 2.0, 3.0], [0.0, float("nan"), -5.0]),
        ([1.0, float("nan"), 3.0], [0.0, -1.0, -5.0]),
        ([1.0, 3.0, 2.0], [0.0, -1.0, -5.0]),
        ([1.0, 2.0, 2.0], [0.0, -1.0, -5.0]),
        ([1.0, 2.0], [0.0, -1.0, -5.0]),
    ],
)
def test_garbled_response_fails(frequency, gain):
    with pytest.raises(post.BenchError):
        post.edge(np.array(frequency) * GHZ, gain)


# noise figure

@pytest.mark.parametrize("celsius", [-40.0, 27.0, 85.0])
def test_noiseless_amplifier_reads_zero(celsius):
    kelvin = celsius + KELVIN
    assert post.noise_figure_db(4 * BOLTZMANN * kelvin * 50, kelvin, 50) == pytest.approx(0.0, abs=1e-9)


def test_noise_factor_by_hand():
    # at 85 C the source gives 4 k 358.15 K Rs; an excess of 1.5 times 4 k 290 K Rs makes F = 2.5
    kelvin = 85 + KELVIN
    noise = 4 * BOLTZMANN * 50 * (kelvin + 1.5 * 290)
    assert post.noise_figure_db(noise, kelvin, 50) == pytest.approx(10 * math.log10(2.5), abs=1e-9)


def test_input_noise_far_below_the_source_fails():
    kelvin = 27 + KELVIN
    with pytest.raises(post.BenchError, match="below the source"):
        post.noise_figure_db(0.01 * 4 * BOLTZMANN * kelvin * 50, kelvin, 50)


def test_input_noise_below_the_source_fails():
    kelvin = 27 + KELVIN
    with pytest.raises(post.BenchError, match="below the source"):
        post.noise_figure_db(0.9 * 4 * BOLTZMANN * kelvin * 50, kelvin, 50)


@pytest.mark.parametrize("kelvin", [0.0, -10.0, float("nan")])
def test_no_temperature_fails(kelvin):
    with pytest.raises(post.BenchError, match="positive temperature"):
        post.noise_figure_db(1e-18, kelvin, 50)


@pytest.fixture(scope="module")
def noise_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    for name in ("tt", "slow_hot", "fast_cold"):
        run_bench("noise", "noiseless_lna.spice", folder / name, name)
    return folder


@pytest.mark.parametrize("name, celsius", [("tt", 27.0), ("slow_hot", 85.0), ("fast_cold", -40.0)])
def test_noiseless_lna_through_ngspice(noise_runs, name, celsius):
    assert post.run_temperature(noise_runs / name) == celsius
    assert post.figures("noise", noise_runs / name)["nf_db"] == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize(
    "new, message",
    [
        ("", "does not state the temperature"),
        ("Doing analysis at TEMP = warm and TNOM = 27.000000", "does not parse"),
        ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
         "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000", "more than one temperature"),
        ("Doing analysis at TEMP = 2x7.000000 and TNOM = 27.000000", "does not parse"),
    ],
)
def test_bad_temperature_line_fails(noise_runs, tmp_path, new, message):
    folder = shutil.copytree(noise_runs / "tt", tmp_path / "run")
    log = folder / ngspice.LOG
    old = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(ngspice.SimulationError, match=message):
        post.figures("noise", folder)


def test_missing_log_fails(noise_runs, tmp_path):
    folder = shutil.copytree(noise_runs / "tt", tmp_path / "run")
    (folder / ngspice.LOG).unlink()
    with pytest.raises(post.BenchError, match="no run.log"):
        post.figures("noise", folder)


def test_post_module_prints_the_figures(noise_runs):
    environ = ngspice.environment() | {"SIGNOFF_DIR": str(noise_runs / "tt"), "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "chrsize.post", "noise"], capture_output=True, text=True,
                            env=environ, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("nf_db = ")


# iip3

def test_iip3_of_a_cubic_lna(tmp_path):
    amplitude = math.sqrt(4 * 10 / (3 * 20))
    hand = 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    assert run_bench("twotone", "cubic_lna.spice", tmp_path)["iip3_dbm"] == pytest.approx(hand, abs=0.5)


@pytest.mark.parametrize("products", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_iip3_takes_the_lower_side(products):
    # sides of -30 + 30 dB and -30 + 27 dB
    assert post.iip3_dbm(-30, (1.0, 1.0), products) == pytest.approx(-30 + 10 * math.log10(500))


@pytest.mark.parametrize("fundamentals, products", [((1.0, 1.0), (1e-3, 0.0)), ((0.0, 1.0), (1e-3, 1e-3))])
def test_iip3_without_a_tone_fails(fundamentals, products):
    with pytest.raises(post.BenchError, match="no amplitude"):
        post.iip3_dbm(-30, fundamentals, products)


def test_tone_amplitudes():
    step = 2.5e-12
    instants = np.arange(20000) * step
    samples = 0.3 * np.sin(2 * np.pi * 5.18e9 * instants) + 0.01 * np.cos(2 * np.pi * 5.14e9 * instants)
    assert post.tone_amplitudes(samples, step, (5.18e9, 5.14e9)) == pytest.approx([0.3, 0.01])
    with pytest.raises(post.BenchError, match="not on a bin"):
        post.tone_amplitudes(samples, step, (5.18e9, 5.19e9))


# trnoise

def test_periodogram_of_white_samples():
    step = 10e-12
    samples = np.random.default_rng(5).normal(0.0, 2e-3, 144 * 500)
    frequency, density = post.periodogram(samples, step, 144)
    assert frequency[1] == pytest.approx(1 / (500 * step))
    assert density[1:-1].mean() == pytest.approx(2 * (2e-3) ** 2 * step, rel=0.02, abs=0)


def test_trnoise_difference_takes_the_interpolation_shape():
    # the trnoise run's bins at 200 MHz, the .noise reference on its own coarser grid
    frequency = np.arange(0, 50e9, 0.2e9)
    reference_frequency = np.linspace(4.6e9, 5.8e9, 4)
    reference = 1e-16 * (1 + reference_frequency / 1e10)
    shaped = 1e-16 * (1 + frequency / 1e10) * np.sinc(frequency * 20e-12) ** 4
    difference, bins = post.trnoise_difference_db(frequency, shaped, reference_frequency, reference,
                                                  post.TRNOISE_BAND, 20e-12)
    assert (difference, bins) == (pytest.approx(0.0, abs=1e-9), 7)
    unshaped, _ = post.trnoise_difference_db(frequency, 1e-16 * (1 + frequency / 1e10), reference_frequency,
                                             reference, post.TRNOISE_BAND, 20e-12)
    assert unshaped > 0.25


def test_trnoise_difference_without_a_reference_fails():
    frequency = np.arange(0, 50e9, 0.2e9)
    with pytest.raises(post.BenchError, match="not positive"):
        post.trnoise_difference_db(frequency, np.ones(frequency.size), [4.6e9, 5.8e9], [1e-16, 0.0],
                                   post.TRNOISE_BAND, 20e-12)


def test_trnoise_of_a_linear_lna(tmp_path):
    values = run_bench("trnoise", "linear_lna.spice", tmp_path)
    assert abs(values["trnoise_error_db"]) <= 0.5
    assert values["estimates"] >= 1000


def test_doubled_trnoise_source_fails(tmp_path):
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    patch = ROOT / "tests" / "faults" / "trnoise_double.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    assert "trnoise(2 " in (tmp_path / "benches" / "trnoise.sp").read_text()
    with pytest.raises(post.BenchError, match="differs from the source resistor's .noise contribution"):
        run_bench("trnoise", "linear_lna.spice", tmp_path / "run", benches=tmp_path / "benches")


# readers

def test_read_table(tmp_path):
    path = tmp_path / "ac.data"
    path.write_text(" frequency gain \n 1.0e9 12.5 \n 2.0e9 11.0 \n")
    data = post.read_table(path)
    assert list(data["gain"]) == [12.5, 11.0]


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "missing"),
        (" frequency gain \n 1.0e9 12.5 \n 2.0e9 1l.0 \n", "does not parse"),
        (" frequency gain \n 1.0e9 12.5 \n 2.0e9 nan \n", "does not parse"),
        (" frequency gain \n 1.0e9 12.5 \n 2.0e9 \n", "1 fields, not 2"),
        (" frequency gain \n", "no data"),
    ],
)
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "ac.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(post.BenchError, match=message):
        post.read_table(path)


RAW = """Title: two points
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t5.1e+09
\t2.0e-09

 1\t5.2e+09
\t3.0e-09
"""


def test_read_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    names, values = post.read_raw(path)
    assert names == ["frequency", "onoise_spectrum"]
    assert values.tolist() == [[5.1e9, 2e-9], [5.2e9, 3e-9]]


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Title", None, "missing"),
        ("\t3.0e-09", "\t3.0e-0g", "does not parse"),
        ("No. Points: 2", "No. Points: 3", "holds 4 values, not 2 times 3"),
        ("\t3.0e-09\n", "", "holds 3 values"),
        ("No. Points: 2", "No. Points: two", "does not state"),
        ("Flags: real", "Flags: complex", "not a real"),
    ],
)
def test_bad_raw_fails(tmp_path, old, new, message):
    path = tmp_path / "noise.raw"
    if new is not None:
        path.write_text(RAW.replace(old, new))
    with pytest.raises(post.BenchError, match=message):
        post.read_raw(path)


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["noise"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_of_an_unknown_bench_fails(noise_runs, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(noise_runs / "tt"))
    assert post.main(["nobench"]) != 0
    assert "no post script for bench 'nobench'" in capsys.readouterr().err


@pytest.mark.parametrize("header", ["frequency phase", "gain phase"])
def test_ac_data_without_a_column_fails(tmp_path, header):
    (tmp_path / "ac.data").write_text(f"{header}\n1e9 10\n2e9 5\n")
    with pytest.raises(post.BenchError, match="has no column"):
        post.post_ac(tmp_path, "")

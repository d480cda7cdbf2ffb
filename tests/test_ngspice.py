import os

import pytest

from chrsize import ngspice, pdk
from conftest import running_ngspice

DIVIDER = """divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 3k
.control
set num_threads=1
op
print v(b)
echo "ratio = 0.75"
.endc
.end
"""

MODEL = """model load
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0.6
vd d 0 0.6
x0 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
.control
set num_threads=1
op
print @n.x0.nsg13_lv_nmos[gm]
.endc
.end
"""


def test_run_folder_and_figures(tmp_path):
    text = ngspice.run(tmp_path / "run", DIVIDER)
    assert (tmp_path / "run" / ".spiceinit").read_bytes() == ngspice.spiceinit().read_bytes()
    assert (tmp_path / "run" / "run.log").read_text() == text
    values = ngspice.figures(text, ["v(b)", "ratio"])
    assert values["v(b)"] == pytest.approx(0.9)
    assert values["ratio"] == 0.75


def test_kit_models_load_under_another_shell_kit(tmp_path, monkeypatch):
    # the shell here names sky130A, and the runner must still load the IHP models
    monkeypatch.setenv("PDK", "sky130A")
    text = ngspice.run(tmp_path, MODEL)
    assert ngspice.figures(text)["@n.x0.nsg13_lv_nmos[gm]"] > 0


def test_one_thread():
    environ = ngspice.environment()
    assert environ["OMP_NUM_THREADS"] == "1"
    assert environ["PDK"] == pdk.KIT


def test_missing_library_fails(tmp_path):
    deck = MODEL.replace("cornerMOSlv.lib", "nosuch.lib")
    with pytest.raises(ngspice.SimulationError, match="nosuch.lib") as caught:
        ngspice.run(tmp_path / "bad", deck)
    assert str(tmp_path / "bad") in str(caught.value)


def test_missing_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="wrote no out.txt"):
        ngspice.run(tmp_path, DIVIDER, outputs=["out.txt"])


def test_earlier_output_is_not_taken(tmp_path):
    (tmp_path / "out.txt").write_text("from an earlier run\n")
    with pytest.raises(ngspice.SimulationError, match="wrote no out.txt"):
        ngspice.run(tmp_path, DIVIDER, outputs=["out.txt"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice not found"):
        ngspice.run(tmp_path / "run", DIVIDER)


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x0 d g 0 0 nosuch",
        "ERROR: fatal error in ngspice, exit(1)",
        "stray error: no such vector",
        "Could not find include file foo.lib",
        "Warning from checkvalid: vector v(q) is not available or has zero length.",
        "no simulations run!",
    ],
)
def test_error_lines_fail(line, tmp_path):
    text = f"Circuit: probe\n{line}\nNote: Simulation executed from .control section\n"
    with pytest.raises(ngspice.SimulationError, match="probe_folder") as caught:
        ngspice.check(text, tmp_path / "probe_folder")
    assert line.strip() in str(caught.value)


def test_clean_output_passes(tmp_path):
    ngspice.check("Circuit: probe\nerror_pts = 1.5\nNote: done\n", tmp_path)


def test_exit_status_alone_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="status 1"):
        ngspice.check("Circuit: probe\nlast words\n", tmp_path, 1)


def test_figures_with_measure_trailer():
    text = "tdelay              =  7.354337e-10 targ=  2.235434e-09 trig=  1.500000e-09\nidd_ma = 3\n"
    assert ngspice.figures(text) == {"tdelay": 7.354337e-10, "idd_ma": 3.0}


@pytest.mark.parametrize(
    "line",
    ["gain_db = abc", "gain_db = nan", "gain_db = inf", "gain_db =", "s11 = 1.0e+00, 2.0e+00", "idd_ma = $&idd_ma", "x = 1 at 2"],
)
def test_garbled_figure_fails(line):
    with pytest.raises(ngspice.SimulationError, match="line 2 does not parse"):
        ngspice.figures(f"Circuit: probe\n{line}\n")


def test_conflicting_figure_fails():
    assert ngspice.figures("a = 1\na = 1\n") == {"a": 1.0}
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.figures("a = 1\na = 2\n")


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="lacks nf_db"):
        ngspice.figures("gain_db = 15\n", ["gain_db", "nf_db"])


def test_temperature():
    assert ngspice.temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n") == -40
    with pytest.raises(ngspice.SimulationError, match="does not state"):
        ngspice.temperature("Circuit: probe\n")
    with pytest.raises(ngspice.SimulationError, match="more than one"):
        ngspice.temperature("Doing analysis at TEMP = 27.0\nDoing analysis at TEMP = 85.0\n")


def test_version():
    assert ngspice.version().startswith("ngspice-")


def test_failed_measure_fails(tmp_path):
    # ngspice prints an empty-range max as 0 at 0 with no error, but a find outside the sweep says failed!
    deck = DIVIDER.replace("op\n", "op\nac lin 2 1e6 2e6\nmeas ac far find v(b) at=5e6\n")
    with pytest.raises(ngspice.SimulationError, match="far"):
        ngspice.run(tmp_path, deck)


def test_failed_measure_line_alone_fails():
    with pytest.raises(ngspice.SimulationError, match="failed!"):
        ngspice.check(" meas ac gain_db find gain at=5.2e9 failed!\n", "run")


def test_cores_follow_the_affinity():
    assert 1 <= ngspice.cores() <= (os.cpu_count() or 1)


def transient(stop):
    return f"""transient
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 1p {stop}
echo "done = 1"
.endc
.end
"""


def test_progress_reports_rising_times_up_to_the_stop(tmp_path):
    reached = []
    ngspice.run(tmp_path / "run", transient("200n"), progress=reached.append)
    assert len(reached) >= 3
    assert reached == sorted(reached)
    assert 0 < reached[0] < reached[-1] <= 200e-9


def test_pool_kills_the_other_runs_when_one_fails(tmp_path):
    # the long run would take minutes; the pool must not wait for it once the short one has failed
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        with ngspice.pool(2) as pool:
            long = pool.submit(ngspice.run, tmp_path / "long", transient("20u"))
            failing = pool.submit(ngspice.run, tmp_path / "failing", MODEL.replace("mos_tt", "mos_nokit"))
            failing.result()
    assert running_ngspice(tmp_path) == []
    with pytest.raises(ngspice.Interrupted):
        long.result()
    assert not ngspice.STOPPING.is_set()
    assert "ratio" in ngspice.run(tmp_path / "after", DIVIDER)

import os
import re

import numpy as np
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


RAW_DECK = """raw files
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 3k
c1 b 0 1p
.control
set num_threads=1
set filetype=binary
set width=200
option numdgt=12
dc v1 0 1.2 0.3
print v(a) v(b) i(v1)
write dc.raw v(a) v(b) i(v1)
write both.raw v(a) v(b) i(v1)
ac lin 1 1e8 1e8
print frequency v(b) i(v1)
write ac.raw v(b) i(v1)
set appendwrite
write both.raw v(b) i(v1)
.endc
.end
"""
COMPLEX = re.compile(rf"^(\S+) = ({ngspice.NUMBER}),({ngspice.NUMBER})$")


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    text = ngspice.run(folder, RAW_DECK, outputs=["dc.raw", "ac.raw", "both.raw"])
    return folder, printed_table(text), printed_complex(text)


def printed_table(text):
    # the columns of the one table that print gives for the dc sweep, named as the raw file names them
    lines = text.splitlines()
    header = [line.split() for line in lines if line.startswith("Index")]
    assert len(header) == 1
    names = ["v(v-sweep)" if name == "v-sweep" else name for name in header[0][1:]]
    rows = [[float(field) for field in line.split()[1:]] for line in lines if re.match(r"^\d+\t", line)]
    assert len(rows) == 5
    return dict(zip(names, np.array(rows).T))


def printed_complex(text):
    found = {}
    for line in text.splitlines():
        if match := COMPLEX.match(line.strip()):
            found[match.group(1)] = complex(float(match.group(2)), float(match.group(3)))
    assert set(found) == {"frequency", "v(b)", "i(v1)"}
    return found


def test_binary_dc_sweep_matches_print(raw_files):
    folder, table, _ = raw_files
    [plot] = ngspice.read_binary(folder / "dc.raw")
    assert plot.title == "raw files"
    assert plot.name == "DC transfer characteristic"
    assert plot.flags == "real"
    assert plot.names == ["v(v-sweep)", "v(a)", "v(b)", "i(v1)"]
    assert plot.values.dtype == np.float64
    assert plot.values.shape == (5, 4)
    for name, column in table.items():
        assert plot.vector(name) == pytest.approx(column, rel=1e-10, abs=1e-20)
    assert plot.vector("v(a)") == pytest.approx([0, 0.3, 0.6, 0.9, 1.2])


def test_binary_ac_point_matches_print(raw_files):
    folder, _, printed = raw_files
    [plot] = ngspice.read_binary(folder / "ac.raw")
    assert plot.name == "AC Analysis"
    assert plot.flags == "complex"
    assert plot.names == ["frequency", "v(b)", "i(v1)"]
    assert plot.values.dtype == np.complex128
    assert plot.values.shape == (1, 3)
    assert plot.values[0, 0] == 1e8
    for name, value in printed.items():
        assert plot.vector(name)[0] == pytest.approx(value, rel=1e-10)
    assert plot.vector("v(b)")[0].imag < 0


def test_binary_appended_plots(raw_files):
    folder, table, printed = raw_files
    dc, ac = ngspice.read_binary(folder / "both.raw")
    assert (dc.name, dc.flags, ac.name, ac.flags) == ("DC transfer characteristic", "real", "AC Analysis", "complex")
    assert np.array_equal(dc.values, ngspice.read_binary(folder / "dc.raw")[0].values)
    assert np.array_equal(ac.values, ngspice.read_binary(folder / "ac.raw")[0].values)
    assert dc.vector("i(v1)") == pytest.approx(table["i(v1)"], rel=1e-10, abs=1e-20)
    assert ac.vector("i(v1)")[0] == pytest.approx(printed["i(v1)"], rel=1e-10)


def test_binary_unknown_vector_fails(raw_files):
    folder, _, _ = raw_files
    [plot] = ngspice.read_binary(folder / "dc.raw")
    with pytest.raises(ngspice.SimulationError, match="no vector v\\(c\\)"):
        plot.vector("v(c)")


@pytest.mark.parametrize(
    "source, cut, message",
    [
        ("dc.raw", 8, "plot 1 has 152 bytes in its Binary: section, its header gives 5 points by 4 variables, "
                      "160 bytes of real values"),
        ("both.raw", 1, "plot 2 has 47 bytes in its Binary: section, its header gives 1 points by 3 variables, "
                        "48 bytes of complex values"),
        ("ac.raw", 200, "ends inside"),
    ],
)
def test_truncated_binary_fails(raw_files, tmp_path, source, cut, message):
    folder, _, _ = raw_files
    content = (folder / source).read_bytes()
    path = tmp_path / source
    path.write_bytes(content[:-cut])
    with pytest.raises(ngspice.SimulationError, match=re.escape(message)) as caught:
        ngspice.read_binary(path)
    assert str(path) in str(caught.value)
    assert "\n" not in str(caught.value)


def without_line(start):
    def edit(content):
        begin = content.index(start)
        return content[:begin] + content[content.index(b"\n", begin) + 1:]
    return edit


def replaced(old, new):
    def edit(content):
        assert old in content
        return content.replace(old, new, 1)
    return edit


def without_variables(content):
    return content[:content.index(b"\nVariables:\n") + 1] + content[content.index(b"Binary:\n"):]


@pytest.mark.parametrize(
    "edit, message",
    [
        (without_line(b"No. Variables:"), "header lacks No. Variables"),
        (without_line(b"No. Points:"), "header lacks No. Points"),
        (without_line(b"Flags:"), "header lacks Flags"),
        (without_variables, "header lacks the variable list"),
        (replaced(b"Flags: real", b"Flags: reel"), "unknown flag reel"),
        (replaced(b"Flags: real", b"Flags: real unpadded"), "unpadded"),
        (replaced(b"No. Points: 5", b"No. Points: five"), "No. Points as 'five', not a count"),
        (replaced(b"\t2\tv(b)\tvoltage", b"\t7\tv(b)\tvoltage"), "variable list line 3 does not parse"),
        (replaced(b"Plotname:", b"Plot name:"), "no raw-file field: 'Plot name: DC transfer characteristic'"),
        (replaced(b"Binary:", b"Values:"), "ASCII Values: section"),
        (lambda content: content + b"\x00" * 16, "the 16 bytes after plot 1 do not form a plot (ends inside a header)"),
        (lambda content: content + content[:content.index(b"Binary:")],
         "bytes after plot 1 do not form a plot (ends inside a header)"),
        (lambda content: content + b"Title: stray\nFlags: real\nBinary:\n",
         "bytes after plot 1 do not form a plot (header lacks No. Variables, No. Points, the variable list)"),
    ],
)
def test_garbled_binary_fails(raw_files, tmp_path, edit, message):
    folder, _, _ = raw_files
    path = tmp_path / "garbled.raw"
    path.write_bytes(edit((folder / "dc.raw").read_bytes()))
    with pytest.raises(ngspice.SimulationError, match=re.escape(message)) as caught:
        ngspice.read_binary(path)
    assert str(path) in str(caught.value)
    assert "\n" not in str(caught.value)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not found") as caught:
        ngspice.read_binary(tmp_path / "nosuch.raw")
    assert str(tmp_path / "nosuch.raw") in str(caught.value)
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(ngspice.SimulationError, match="is empty"):
        ngspice.read_binary(tmp_path / "empty.raw")

import concurrent.futures
import contextlib
import functools
import math
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chrsize import pdk

LOG = "run.log"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_@][^\s=]*)\s*=(.*)$")
# measure results may carry the crossing points after the value, as in 'tdelay = 1e-10 targ= 2e-9 trig= 1e-9'
TRAILER = re.compile(rf"^(?:\s+\w+=\s*{NUMBER})*\s*$")
# ngspice exits 0 after many errors, so its output is scanned as well
MARKS = (
    re.compile(r"Error"),
    re.compile(r"ERROR"),
    re.compile(r"error:"),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"Warning from checkvalid"),
    re.compile(r"no simulations run"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"^\s*meas\b.*\bfailed!"),
)
# ngspice prints the time a transient has reached, between carriage returns, even in batch mode
PROGRESS = re.compile(rf"Reference value\s*:\s*({NUMBER})")
# ngspice processes of this process, so that an interrupt leaves none running
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPING = threading.Event()
# raw-file header fields as ngspice writes them, by their lower-case key
FIELDS = {"title": "Title", "plotname": "Plotname", "flags": "Flags", "no. variables": "No. Variables",
          "no. points": "No. Points", "variables": "Variables"}
# fields that ngspice may write and the reader passes over
PASSED = ("date", "command", "option", "dimensions")


class SimulationError(pdk.KitError):
    pass


class Interrupted(SimulationError):
    pass


def spiceinit():
    path = pdk.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise pdk.KitError(f"ngspice start-up file not found: {path}")
    return path


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit(), folder / ".spiceinit")
    return folder


def cores():
    # the cores this process may run on, which taskset or a container may hold below the machine's count
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def environment():
    environ = pdk.tool_env()
    environ["OMP_NUM_THREADS"] = "1"
    return environ


def run(folder, deck, outputs=(), name="deck.sp", progress=None):
    folder = prepare(folder)
    # an output left by an earlier run must not pass for this one's
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / name).write_text(deck)
    log = folder / LOG
    with open(log, "wb") as stream:
        status = follow(["ngspice", "-b", name], folder, stream, progress)
    text = log.read_text(errors="replace")
    check(text, folder, status)
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"ngspice in {folder} wrote no {output} (see {log})")
    return text


def follow(command, folder, stream, progress=None):
    # runs ngspice into the log, and hands each time that a transient reports to progress
    with RUNNING_LOCK:
        if STOPPING.is_set():
            raise Interrupted(f"ngspice was not started in {folder}, because the run is being stopped")
        try:
            process = subprocess.Popen(command, cwd=folder, env=environment(), stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError(f"ngspice not found on PATH (run folder {folder})") from None
        RUNNING.add(process)
    try:
        partial = ""
        while chunk := process.stdout.read1(65536):
            stream.write(chunk)
            if progress is None:
                continue
            # a report cut at the chunk's end waits for the rest
            *whole, partial = re.split(r"[\r\n]", partial + chunk.decode(errors="replace"))
            for segment in whole:
                if match := PROGRESS.search(segment):
                    progress(float(match.group(1)))
        status = process.wait()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        process.stdout.close()
        with RUNNING_LOCK:
            RUNNING.discard(process)
    if STOPPING.is_set():
        raise Interrupted(f"ngspice was stopped in {folder}")
    return status


def stop():
    # kills every running ngspice of this process, and refuses new ones until the pool has closed
    with RUNNING_LOCK:
        STOPPING.set()
        processes = list(RUNNING)
    for process in processes:
        process.kill()


@contextlib.contextmanager
def pool(workers):
    # a thread pool whose running ngspice processes are killed when the caller leaves it with an error
    # or an interrupt, so that it does not wait minutes for them to end
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as executor:
        try:
            yield executor
        except BaseException:
            stop()
            try:
                executor.shutdown(wait=True, cancel_futures=True)
            finally:
                STOPPING.clear()
            raise


def check(text, folder, status=0):
    for line in text.splitlines():
        if any(mark.search(line) for mark in MARKS):
            raise SimulationError(f"ngspice failed in {folder}: {line.strip()}")
    if status != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        last = lines[-1] if lines else "no output"
        raise SimulationError(f"ngspice exited with status {status} in {folder}: {last}")


def number(text):
    # nan and inf are refused, because an undecided figure is never a pass
    if not re.fullmatch(NUMBER, text):
        raise ValueError(text)
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def figures(text, names=(), source="ngspice output"):
    result = {}
    for count, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        parts = rest.strip().split(None, 1)
        try:
            if not parts:
                raise ValueError(rest)
            value = number(parts[0])
            if len(parts) > 1 and not TRAILER.match(" " + parts[1]):
                raise ValueError(parts[1])
        except ValueError:
            raise SimulationError(f"{source} line {count} does not parse: {line.strip()}") from None
        if name in result and result[name] != value:
            raise SimulationError(f"{source} gives {name} twice: {result[name]} and {value}")
        result[name] = value
    missing = [name for name in names if name not in result]
    if missing:
        raise SimulationError(f"{source} lacks {', '.join(missing)}")
    return result


def temperature(text, source="ngspice output"):
    # every analysis line must state one readable temperature, or the run's temperature is unknown
    values = set()
    for line in text.splitlines():
        if "Doing analysis at TEMP" not in line:
            continue
        found = re.fullmatch(rf"\s*Doing analysis at TEMP = ({NUMBER})(?: and TNOM = {NUMBER})?\s*", line)
        if not found:
            raise SimulationError(f"{source} states its temperature in a line that does not parse: {line.strip()}")
        values.add(float(found.group(1)))
    if not values:
        raise SimulationError(f"{source} does not state the temperature of its analysis")
    if len(values) != 1:
        raise SimulationError(f"{source} ran at more than one temperature: {sorted(values)}")
    return values.pop()


@functools.lru_cache(maxsize=1)
def version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, env=environment())
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    found = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not found:
        raise SimulationError(f"ngspice -v gave no version: {result.stdout.strip() or result.stderr.strip()}")
    return found.group(0)


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list
    values: np.ndarray

    def vector(self, name):
        if name not in self.names:
            raise SimulationError(f"plot {self.name} holds no vector {name}")
        return self.values[:, self.names.index(name)]


def read_binary(path):
    # the plots of an ngspice binary raw file, one after another as 'set appendwrite' leaves them
    try:
        content = Path(path).read_bytes()
    except FileNotFoundError:
        raise SimulationError(f"raw file {path} not found") from None
    except OSError as error:
        raise SimulationError(f"raw file {path} cannot be read: {error.strerror or error}") from None
    if not content:
        raise SimulationError(f"raw file {path} is empty")
    plots = []
    position = 0
    while position < len(content):
        try:
            fields, start = raw_header(content, position)
        except ValueError as error:
            if plots:
                raise SimulationError(f"raw file {path}: the {len(content) - position} bytes after plot {len(plots)} "
                                      f"do not form a plot ({error})") from None
            raise SimulationError(f"raw file {path} {error}") from None
        points, count = fields["no. points"], fields["no. variables"]
        # a complex plot writes every value as a real and an imaginary double, the real scale too
        kind = np.dtype("<c16" if fields["flags"] == "complex" else "<f8")
        size = points * count * kind.itemsize
        if len(content) - start < size:
            raise SimulationError(f"raw file {path} plot {len(plots) + 1} has {len(content) - start} bytes in its "
                                  f"Binary: section, its header gives {points} points by {count} variables, "
                                  f"{size} bytes of {fields['flags']} values")
        values = np.frombuffer(content, kind, points * count, start).reshape(points, count)
        plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""), fields["flags"], fields["variables"],
                          values.astype(np.complex128 if kind.kind == "c" else np.float64)))
        position = start + size
    return plots


def raw_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        raise ValueError("ends inside a header")
    return content[position:end].decode(errors="replace").rstrip("\r"), end + 1


def raw_header(content, position):
    # the header's fields by lower-case key, and where its Binary: section starts
    fields = {}
    while True:
        line, position = raw_line(content, position)
        key, colon, value = line.partition(":")
        key, value = key.strip().lower(), value.strip()
        if key == "binary" and colon and not value:
            break
        if key == "values" and colon:
            raise ValueError("holds an ASCII Values: section, not a Binary: one")
        if not colon or (key not in FIELDS and key not in PASSED):
            raise ValueError(f"has a header line that is no raw-file field: {line.strip()[:60]!r}")
        if key in PASSED:
            continue
        # a field given twice means that a plot's Binary: line went missing
        if key in fields:
            raise ValueError(f"header gives {FIELDS[key]} twice")
        if key in ("no. variables", "no. points"):
            if not re.fullmatch(r"\d+", value):
                raise ValueError(f"header gives {FIELDS[key]} as {value!r}, not a count")
            fields[key] = int(value)
        elif key == "flags":
            fields[key] = raw_flags(value)
        elif key == "variables":
            if "no. variables" not in fields:
                raise ValueError("header lacks No. Variables before its variable list")
            fields[key], position = raw_variables(content, position, fields["no. variables"], value)
        else:
            fields[key] = value
    missing = [FIELDS[key] for key in ("no. variables", "no. points", "flags") if key not in fields]
    if "variables" not in fields:
        missing.append("the variable list")
    if missing:
        raise ValueError(f"header lacks {', '.join(missing)}")
    if fields["no. variables"] == 0:
        raise ValueError("header gives no variables")
    return fields, position


def raw_flags(value):
    words = value.lower().split()
    for word in words:
        # unpadded vectors may stop short of the plot's length, and nothing in the file says where
        if word == "unpadded":
            raise ValueError("header gives the flag unpadded, whose vectors may differ in length")
        if word not in ("real", "complex", "padded"):
            raise ValueError(f"header gives the unknown flag {word}")
    kinds = [word for word in words if word in ("real", "complex")]
    if len(kinds) != 1:
        raise ValueError(f"header flags {value!r} give neither real nor complex alone")
    return kinds[0]


def raw_variables(content, position, count, first):
    # one line a variable, as index, name and type; the first may stand on the Variables: line itself
    names = []
    for index in range(count):
        if index == 0 and first:
            line = first
        else:
            try:
                line, position = raw_line(content, position)
            except ValueError:
                raise ValueError(f"ends inside its variable list, after {index} of {count}") from None
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise ValueError(f"variable list line {index + 1} does not parse: {line.strip()[:60]!r}")
        names.append(words[1])
    return names, position

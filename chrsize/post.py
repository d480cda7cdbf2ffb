import math
import os
import sys
from pathlib import Path

import numpy as np

from chrsize import ngspice
from chrsize.constants import BOLTZMANN, KELVIN, REFERENCE_TEMP

GIGA = 1e9
# frequencies that the benches name, in Hz
SPOT = 5.2e9
EDGE_SEARCH = 40e9
TONES = (5.18e9, 5.22e9)
# the trnoise comparison
TRNOISE_WINDOW_DB = 0.5
TRNOISE_BAND = (4.6e9, 5.8e9)
TRNOISE_SEGMENT = 5e-9
TRNOISE_SETTLE = 5e-9
TRNOISE_ESTIMATES = 1000
TRNOISE_SEGMENTS = 130
TWOTONE_SETTLE = 10e-9
TWOTONE_RECORD = 50e-9


class BenchError(ngspice.SimulationError):
    pass


# readers

def read_table(path):
    # wrdata with wr_vecnames and wr_singlescale: a header of names, then one row a point
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"bench output {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"bench output {path} holds no data")
    names = lines[0]
    rows = []
    for count, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise BenchError(f"{path} line {count} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([ngspice.number(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path} line {count} does not parse: {' '.join(fields)}") from None
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def read_raw(path):
    # ngspice's ascii raw file of a real plot; names may repeat, so they stay a list
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"bench output {path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    count = 0
    for count, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BenchError(f"{path} has no variable list")
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} does not state its variables and points") from None
    if header.get("Flags") != "real":
        raise BenchError(f"{path} is not a real ascii plot")
    names = []
    for line in lines[count + 1:count + 1 + variables]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 2:
            raise BenchError(f"{path} variable line does not parse: {line.strip()}")
        names.append(fields[1].strip())
    start = count + 1 + variables
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise BenchError(f"{path} has no values after its {variables} variables")
    values = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            continue
        if line[0] not in " \t":
            raise BenchError(f"{path} value line does not parse: {line.strip()}")
        try:
            values.append(ngspice.number(fields[-1]))
        except ValueError:
            raise BenchError(f"{path} value does not parse: {line.strip()}") from None
    if len(values) != variables * points:
        raise BenchError(f"{path} holds {len(values)} values, not {variables} times {points}")
    return names, np.array(values).reshape(points, variables)


def run_temperature(folder):
    log = Path(folder) / ngspice.LOG
    if not log.is_file():
        raise BenchError(f"no {ngspice.LOG} in {folder}, so the temperature of the run is unknown")
    return ngspice.temperature(log.read_text(errors="replace"), source=str(log))


def at(frequency, values, target, what):
    # the benches put their spot frequencies on the grid, so no interpolation is needed
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1.0:
        raise BenchError(f"{what} has no point at {target / GIGA:g} GHz")
    return values[index]


# figures

def edge(frequency, gain_db, limit=EDGE_SEARCH):
    # first frequency above the gain maximum where the gain is 3 dB below it
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.size < 2 or frequency.shape != gain_db.shape or not np.all(np.diff(frequency) > 0):
        raise BenchError("the gain response needs rising frequencies with one gain each")
    if not np.all(np.isfinite(gain_db)):
        raise BenchError("the gain response holds a value that is not a number")
    inside = frequency <= limit
    if inside.sum() < 2:
        raise BenchError(f"the gain response has fewer than two points up to {limit / GIGA:g} GHz")
    frequency, gain_db = frequency[inside], gain_db[inside]
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0
    below = np.nonzero(gain_db[peak:] <= level)[0]
    if not below.size:
        raise BenchError(f"the gain never falls 3 dB below its maximum of {gain_db[peak]:.2f} dB "
                         f"up to {frequency[-1] / GIGA:g} GHz")
    j = peak + int(below[0])
    fraction = (gain_db[j - 1] - level) / (gain_db[j - 1] - gain_db[j])
    return float(frequency[j - 1] + fraction * (frequency[j] - frequency[j - 1]))


def noise_figure_db(input_noise, temp_kelvin, rs):
    # input_noise is the input-referred density squared, source resistor included, in V^2/Hz
    if not temp_kelvin > 0 or not rs > 0:
        raise BenchError(f"noise figure needs a positive temperature and source resistance, "
                         f"not {temp_kelvin} K and {rs} ohm")
    source = 4 * BOLTZMANN * temp_kelvin * rs
    # a noiseless amplifier reads the source's own noise to the last digits, and less is impossible
    if not input_noise >= source * (1 - 1e-6):
        raise BenchError(f"input noise {input_noise:.4g} V^2/Hz is below the source's own {source:.4g} V^2/Hz")
    excess = max(input_noise - source, 0.0) / (4 * BOLTZMANN * REFERENCE_TEMP * rs)
    return 10 * math.log10(1 + excess)


def tone_amplitudes(samples, step, frequencies):
    # amplitude of each tone, which must lie on an FFT bin of the record
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    length = count * step
    spectrum = np.fft.rfft(samples - samples.mean())
    result = []
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise BenchError(f"{frequency / GIGA:g} GHz is not on a bin of a {length * 1e9:g} ns record")
        result.append(2 * abs(spectrum[int(round(cycles))]) / count)
    return result


def iip3_dbm(tone_dbm, fundamentals, products):
    # input intercept of each side from the output tones and third-order products; the lower one counts
    sides = []
    for fundamental, product in zip(fundamentals, products):
        if not fundamental > 0 or not product > 0:
            raise BenchError("a tone or a third-order product has no amplitude")
        sides.append(tone_dbm + 20 * math.log10(fundamental / product) / 2)
    if not sides:
        raise BenchError("no tones to judge")
    return min(sides)


def periodogram(samples, step, segments):
    # averaged one-sided density of non-overlapping segments, rectangular window
    samples = np.asarray(samples, dtype=float)
    length = samples.size // segments if segments >= 1 else 0
    if length < 2:
        raise BenchError(f"{samples.size} samples do not make {segments} segments")
    blocks = samples[:segments * length].reshape(segments, length)
    blocks = blocks - blocks.mean(axis=1, keepdims=True)
    density = 2 * step / length * np.abs(np.fft.rfft(blocks, axis=1)) ** 2
    frequency = np.fft.rfftfreq(length, step)
    return frequency, density.mean(axis=0)


def trnoise_difference_db(frequency, density, reference_frequency, reference, band, noise_step):
    # the source's samples are joined by straight lines, which shapes their density by sinc^4(f NT)
    inside = (frequency >= band[0] - 1.0) & (frequency <= band[1] + 1.0)
    if not inside.any():
        raise BenchError("no periodogram bin lies in the trnoise band")
    expected = np.interp(frequency[inside], reference_frequency, reference) * np.sinc(frequency[inside] * noise_step) ** 4
    if not np.all(expected > 0):
        raise BenchError("the source resistor's .noise contribution is not positive in the band")
    if not density[inside].sum() > 0:
        raise BenchError("the trnoise output has no density in the band")
    return 10 * math.log10(density[inside].sum() / expected.sum()), int(inside.sum())


def uniform(time, values, step):
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.all(np.abs(np.diff(time) - step) < 1e-3 * step):
        raise BenchError(f"the record is not on a uniform {step * 1e12:g} ps grid")
    return np.asarray(values, dtype=float)


# benches

def constants(text, names):
    return ngspice.figures(text, names, source=ngspice.LOG)


def post_ac(folder, text):
    data = read_table(folder / "ac.data")
    for name in ("frequency", "gain"):
        if name not in data:
            raise BenchError(f"{folder / 'ac.data'} has no column {name}")
    return {"f3db_ghz": edge(data["frequency"], data["gain"]) / GIGA}


def post_noise(folder, text):
    rs = constants(text, ["rsource_ohm"])["rsource_ohm"]
    names, values = read_raw(folder / "noise.raw")
    if "inoise_spectrum" not in names or "frequency" not in names:
        raise BenchError("noise.raw lacks inoise_spectrum")
    frequency = values[:, names.index("frequency")]
    density = at(frequency, values[:, names.index("inoise_spectrum")], SPOT, "the noise sweep")
    kelvin = run_temperature(folder) + KELVIN
    return {"nf_db": noise_figure_db(density ** 2, kelvin, rs)}


def post_twotone(folder, text):
    given = constants(text, ["tone_dbm", "sample_ps"])
    step = given["sample_ps"] * 1e-12
    data = read_table(folder / "twotone.data")
    time = data["time"]
    keep = (time >= TWOTONE_SETTLE - step / 2) & (time < TWOTONE_SETTLE + TWOTONE_RECORD - step / 2)
    output = uniform(time[keep], data["v(out)"][keep], step)
    low, high = TONES
    fundamentals = tone_amplitudes(output, step, (low, high))
    products = tone_amplitudes(output, step, (2 * low - high, 2 * high - low))
    return {"iip3_dbm": iip3_dbm(given["tone_dbm"], fundamentals, products)}


def post_trnoise(folder, text):
    given = constants(text, ["noise_step_ps", "sample_ps"])
    step = given["sample_ps"] * 1e-12
    data = read_table(folder / "trnoise.data")
    time = data["time"]
    keep = time >= TRNOISE_SETTLE - step / 2
    output = uniform(time[keep], data["v(out)"][keep], step)
    per_segment = int(round(TRNOISE_SEGMENT / step))
    segments = output.size // per_segment
    if segments < TRNOISE_SEGMENTS:
        raise BenchError(f"the trnoise record holds {segments} segments, fewer than {TRNOISE_SEGMENTS}")
    frequency, density = periodogram(output[:segments * per_segment], step, segments)
    reference = read_table(folder / "trnoise_reference.data")
    difference, bins = trnoise_difference_db(frequency, density, reference["frequency"],
                                             reference["onoise_rsource"] ** 2, TRNOISE_BAND,
                                             given["noise_step_ps"] * 1e-12)
    estimates = segments * bins
    if estimates < TRNOISE_ESTIMATES:
        raise BenchError(f"the trnoise density rests on {estimates} estimates, fewer than {TRNOISE_ESTIMATES}")
    if abs(difference) > TRNOISE_WINDOW_DB:
        raise BenchError(f"the trnoise output density differs from the source resistor's .noise "
                         f"contribution by {difference:+.2f} dB, outside {TRNOISE_WINDOW_DB} dB")
    return {"trnoise_error_db": difference, "estimates": estimates}


POSTS = {"ac": post_ac, "noise": post_noise, "twotone": post_twotone, "trnoise": post_trnoise}


def figures(bench, folder):
    if bench not in POSTS:
        raise BenchError(f"no post script for bench '{bench}'")
    folder = Path(folder)
    log = folder / ngspice.LOG
    if not log.is_file():
        raise BenchError(f"no {ngspice.LOG} in {folder}")
    return POSTS[bench](folder, log.read_text(errors="replace"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m chrsize.post BENCH, with SIGNOFF_DIR naming the run folder", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0], folder)
    except ngspice.SimulationError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

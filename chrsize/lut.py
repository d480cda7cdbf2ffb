import concurrent.futures
import math
import os
import time
import uuid
import zipfile
from pathlib import Path

import numpy as np

from chrsize import ngspice, pdk

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("mos_tt", "mos_ss", "mos_ff")
# the model's valid range, from cornerMOSlv.lib
SHORTEST = 0.13
LONGEST = 10.0
NARROWEST = 0.15
WIDEST = 10.0
FINGERS = 2
VSB = (0.0, 0.15, 0.3, 0.45)
VGS_STEP = 0.025
VDS_STEP = 0.05
TOP = 1.3
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
TOLERANCE = 1e-9
SWEEP = "sweep.txt"

# operating-point values of the PSP instance inside the kit's subcircuit
RAW = ("ids", "gm", "gmb", "gds", "vdss", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cbd", "cjd", "cbs", "cjs", "sid",
       "vth", "rg")
AXES = ("l", "vsb", "vgs", "vds")
QUANTITIES = (
    "id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w",
    "gm_w", "gds_w", "gmb_w", "gmb_gm", "vdsat", "gamma", "vth", "rg_w",
)
METADATA = ("dev", "corner", "temp", "rf", "pre_layout", "finger_width", "ng", "ngspice_version", "kit")


class LutError(pdk.KitError):
    pass


def grid(step):
    return np.round(np.arange(round(TOP / step) + 1) * step, 6)


def split(text, what):
    items = [item.strip() for item in text.split(",")]
    if not text.strip() or any(not item for item in items):
        raise LutError(f"{what} list '{text}' has an empty entry")
    return items


def once(items, text, what):
    if len(set(items)) != len(items):
        raise LutError(f"{what} list '{text}' names an entry twice")
    return items


def choose(text, known, what):
    items = split(text, what)
    for item in items:
        if item not in known:
            raise LutError(f"unknown {what} {item}: choose from {', '.join(known)}")
    return once(items, text, what)


def numbers(text, what):
    values = []
    for item in split(text, what):
        try:
            value = float(item)
        except ValueError:
            raise LutError(f"{what} '{item}' is not a number") from None
        if not math.isfinite(value):
            raise LutError(f"{what} '{item}' is not a number")
        values.append(value)
    return once(values, text, what)


def lengths(text):
    values = sorted(numbers(text, "length"))
    for value in values:
        if value < SHORTEST - TOLERANCE:
            raise LutError(f"length {value:g} um is below the kit minimum {SHORTEST:g} um")
        if value > LONGEST + TOLERANCE:
            raise LutError(f"length {value:g} um is above the model's longest {LONGEST:g} um")
    return values


def temperatures(text):
    return numbers(text, "temperature")


def temperature_label(temp):
    text = f"{abs(temp):.10g}".replace(".", "p")
    return ("m" if temp < 0 else "") + text + "C"


def table_name(dev, corner, temp, rf=False):
    return f"{dev}_{corner}_{temperature_label(temp)}{'_rf' if rf else ''}.npz"


def command(dev, corner, temp, rf, pre_layout, folder):
    text = f"chrsize lut --dev {dev} --corners {corner} --temp {temp:g} --out {folder}"
    if rf:
        text += f" --rf --pre-layout {pre_layout}"
    return text


def saved(dev, count):
    names = ["v(g)", "v(d)"]
    for index in range(count):
        names += [f"@n.x{index}.n{dev}[{raw}]" for raw in RAW]
    return names


def deck(dev, corner, temp, lengths, finger_width, rf, pre_layout):
    # nmos sources sit at ground with the bulk at -VSB, and the pmos deck mirrors every voltage,
    # so both sweeps run 0 to 1.3 V in magnitude, past the highest supply of 1.26 V
    polarity = 1 if dev.endswith("nmos") else -1
    width = FINGERS * finger_width
    model = f"rfmode=1 pre_layout={pre_layout}" if rf else "pre_layout=1"
    lines = [
        f"lut {dev} {corner} {temp:g} C",
        f".lib cornerMOSlv.lib {corner}",
        f".temp {temp}",
        "vg g 0 0" if polarity > 0 else "vg 0 g 0",
        "vd d 0 0" if polarity > 0 else "vd 0 d 0",
    ]
    # one instance per L and VSB on shared gate and drain lines, all in one sweep,
    # which took about 1.3 s for 16 instances against 1.6 s for an alterparam and reset loop
    count = 0
    for length in lengths:
        for vsb in VSB:
            lines.append(f"vb{count} b{count} 0 {-polarity * vsb:g}")
            lines.append(f"x{count} d g 0 b{count} {dev} w={width}u l={length}u ng={FINGERS} {model}")
            count += 1
    names = saved(dev, count)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(names),
        f"dc vg 0 {TOP} {VGS_STEP} vd 0 {TOP} {VDS_STEP}",
        f"wrdata {SWEEP} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_sweep(text, names, polarity=1, source=SWEEP):
    lines = text.splitlines()
    if not lines:
        raise LutError(f"{source} is empty")
    header = lines[0].split()
    if header != ["v-sweep"] + names:
        raise LutError(f"{source} line 1 does not name the saved vectors: {lines[0][:120]}")
    data = rows(lines[1:], len(header), source)
    vgs, vds = grid(VGS_STEP), grid(VDS_STEP)
    if data.shape[0] != vgs.size * vds.size:
        raise LutError(f"{source} holds {data.shape[0]} points, the grid has {vgs.size * vds.size}")
    # the first source of the dc line is the inner loop
    expected_vgs = np.tile(vgs, vds.size)
    expected_vds = np.repeat(vds, vgs.size)
    if np.abs(polarity * data[:, 1] - expected_vgs).max() > 1e-6 or np.abs(polarity * data[:, 2] - expected_vds).max() > 1e-6:
        raise LutError(f"{source} does not follow the VGS by VDS grid")
    # (points, instance, quantity) to (instance, quantity, vgs, vds)
    values = data[:, 3:].reshape(vds.size, vgs.size, -1, len(RAW))
    return values.transpose(2, 3, 1, 0)


def rows(lines, width, source):
    if not lines:
        raise LutError(f"{source} holds no points")
    try:
        data = np.loadtxt(lines, comments=None, ndmin=2)
        if data.shape[1] == width and np.isfinite(data).all():
            return data
    except ValueError:
        pass
    # the slow path finds the offending line for the message
    for count, line in enumerate(lines, 2):
        fields = line.split()
        try:
            if len(fields) != width:
                raise ValueError(line)
            for field in fields:
                ngspice.number(field)
        except ValueError:
            raise LutError(f"{source} line {count} does not parse: {line[:120]}") from None
    raise LutError(f"{source} does not parse")


def quantities(values, lengths, finger_width, temp):
    raw = {name: values[:, index] for index, name in enumerate(RAW)}
    shape = (len(lengths), len(VSB)) + values.shape[2:]
    raw = {name: value.reshape(shape) for name, value in raw.items()}
    width = FINGERS * finger_width * 1e-6
    # Cgg = cgg + cgsol + cgdol, Cgs = cgs + cgsol, Cgd = cgd + cgdol, Cdb = cjd + cbd, Csb = cjs + cbs
    cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    cgs = raw["cgs"] + raw["cgsol"]
    cgd = raw["cgd"] + raw["cgdol"]
    cdb = raw["cjd"] + raw["cbd"]
    csb = raw["cjs"] + raw["cbs"]
    ids, gm, gds = raw["ids"], raw["gm"], raw["gds"]
    # ratios only where ID and gm are positive, which leaves out VDS = 0
    valid = (ids > 0) & (gm > 0)
    kelvin = temp + ZERO_CELSIUS
    return {
        "id_w": ids / width,
        "gm_id": ratio(gm, ids, valid),
        "gm_gds": ratio(gm, gds, valid & (gds > 0)),
        "ft": ratio(gm, 2 * np.pi * cgg, valid & (cgg > 0)),
        "cgg_w": cgg / width,
        "cgs_w": cgs / width,
        "cgd_w": cgd / width,
        "cdb_w": cdb / width,
        "csb_w": csb / width,
        "gm_w": gm / width,
        "gds_w": gds / width,
        "gmb_w": raw["gmb"] / width,
        "gmb_gm": ratio(raw["gmb"], gm, valid),
        "vdsat": raw["vdss"],
        "gamma": ratio(raw["sid"], 4 * BOLTZMANN * kelvin * gm, valid),
        "vth": raw["vth"],
        # gate resistance of one unit times its width, so that m units of width W read rg_w / W
        "rg_w": raw["rg"] * width,
    }


def ratio(top, bottom, keep):
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(keep, top / bottom, np.nan)


def write(path, arrays):
    # a temporary file in the same folder, so that a failed run leaves the previous table intact
    path = Path(path)
    temporary = path.with_name(f"{path.name}.{uuid.uuid4().hex}.tmp")
    try:
        with open(temporary, "xb") as stream:
            np.savez(stream, **arrays)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def sweep(dev, corner="mos_tt", temp=27.0, lengths=(0.13,), finger_width=5.0, rf=False, pre_layout=1, folder="build/lut"):
    folder = Path(folder)
    name = table_name(dev, corner, temp, rf)
    run_folder = folder / "run" / Path(name).stem
    polarity = 1 if dev.endswith("nmos") else -1
    text = deck(dev, corner, temp, lengths, finger_width, rf, pre_layout)
    log = ngspice.run(run_folder, text, outputs=[SWEEP])
    ran_at = ngspice.temperature(log, f"{run_folder}/{ngspice.LOG}")
    if abs(ran_at - temp) > 1e-6:
        raise LutError(f"ngspice in {run_folder} ran at {ran_at:g} C, not {temp:g} C")
    names = saved(dev, len(lengths) * len(VSB))
    sweep_path = run_folder / SWEEP
    values = parse_sweep(sweep_path.read_text(), names, polarity, str(sweep_path))
    arrays = quantities(values, lengths, finger_width, temp)
    arrays.update(
        l=np.array(lengths, float),
        vsb=np.array(VSB),
        vgs=grid(VGS_STEP),
        vds=grid(VDS_STEP),
        dev=np.array(dev),
        corner=np.array(corner),
        temp=np.array(float(temp)),
        rf=np.array(bool(rf)),
        pre_layout=np.array(int(pre_layout)),
        finger_width=np.array(float(finger_width)),
        ng=np.array(FINGERS),
        ngspice_version=np.array(ngspice.version()),
        kit=np.array(str(pdk.kit_root())),
    )
    return write(folder / name, arrays)


def main(args):
    devices = choose(args.dev, DEVICES, "device")
    listed = lengths(args.l)
    corners = choose(args.corners, CORNERS, "corner")
    temps = temperatures(args.temp)
    if not NARROWEST - TOLERANCE <= args.finger_width <= WIDEST + TOLERANCE:
        raise LutError(f"finger width {args.finger_width:g} um is outside the model's {NARROWEST:g} to {WIDEST:g} um")
    if args.pre_layout is not None and not args.rf:
        raise LutError("--pre-layout applies to the RF model only, so give it with --rf")
    pre_layout = 1 if args.pre_layout is None else args.pre_layout
    cores = ngspice.cores()
    jobs = cores if args.jobs is None else args.jobs
    if not 1 <= jobs <= cores:
        raise LutError(f"--jobs {jobs} must lie between 1 and the {cores} cores this process may run on")
    runs = [(dev, corner, temp) for dev in devices for corner in corners for temp in temps]
    build(runs, listed, args.finger_width, args.rf, pre_layout, args.out, jobs)
    return 0


def build(runs, lengths, finger_width=5.0, rf=False, pre_layout=1, folder="build/lut", jobs=1):
    ngspice.version()
    Path(folder).mkdir(parents=True, exist_ok=True)

    def one(dev, corner, temp):
        start = time.perf_counter()
        path = sweep(dev, corner, temp, lengths, finger_width, rf, pre_layout, folder)
        return path, time.perf_counter() - start

    results = []
    with ngspice.pool(jobs) as pool:
        futures = [pool.submit(one, *run) for run in runs]
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            path, seconds = future.result()
            results.append((path, seconds))
            print(f"lut {count}/{len(runs)} {path.stem}: {seconds:.1f} s, {path}", flush=True)
    return results


def load(dev, corner="mos_tt", temp=27, rf=False, folder="build/lut", pre_layout=1):
    if dev not in DEVICES:
        raise LutError(f"unknown device {dev}: choose from {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise LutError(f"unknown corner {corner}: choose from {', '.join(CORNERS)}")
    path = Path(folder) / table_name(dev, corner, temp, rf)
    make = command(dev, corner, temp, rf, pre_layout, folder)
    if not path.is_file():
        raise LutError(f"LUT {path} not found: make it with {make}")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise LutError(f"LUT {path} is not readable ({error}): make it again with {make}") from None
    table = Table(arrays, str(path))
    expected = {"dev": dev, "corner": corner, "temp": float(temp), "rf": bool(rf)}
    if rf:
        expected["pre_layout"] = pre_layout
    for key, value in expected.items():
        if table.metadata[key] != value:
            raise LutError(f"LUT {path} holds {key} {table.metadata[key]}, not {value}: make it again with {make}")
    return table


def peak(values):
    values = np.asarray(values, float)
    if not np.isfinite(values).any():
        raise LutError("no finite value to take a peak of")
    return int(np.nanargmax(values))


def bracket(axis, value, name):
    value = float(value)
    if not math.isfinite(value) or value < axis[0] - TOLERANCE or value > axis[-1] + TOLERANCE:
        raise LutError(f"{name} {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    if axis.size == 1:
        return [(0, 1.0)]
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
    fraction = float(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
    # a neighbour of zero weight is left out, so that a NaN beside a grid point does not spread
    return [(spot, weight) for spot, weight in ((index, 1 - fraction), (index + 1, fraction)) if weight > 0]


class Table:
    def __init__(self, arrays, source="table"):
        self.source = source
        missing = [key for key in AXES + QUANTITIES + METADATA if key not in arrays]
        if missing:
            raise LutError(f"LUT {source} lacks {', '.join(missing)}")
        self.axes = {key: np.asarray(arrays[key], float) for key in AXES}
        for key, axis in self.axes.items():
            if axis.ndim != 1 or axis.size == 0 or np.any(np.diff(axis) <= 0) or not np.isfinite(axis).all():
                raise LutError(f"LUT {source} has a broken {key} axis")
        shape = tuple(self.axes[key].size for key in AXES)
        self.data = {}
        for key in QUANTITIES:
            value = np.asarray(arrays[key], float)
            if value.shape != shape:
                raise LutError(f"LUT {source} holds {key} of shape {value.shape}, the axes give {shape}")
            self.data[key] = value
        self.metadata = {key: np.asarray(arrays[key]).item() for key in METADATA}

    def array(self, quantity):
        if quantity not in self.data:
            raise LutError(f"unknown quantity {quantity}: choose from {', '.join(QUANTITIES)}")
        return self.data[quantity]

    def curve(self, quantity, vds, l, vsb=0.0):
        # interpolation is linear in L between the listed lengths, as in each voltage
        data = self.array(quantity)
        result = np.zeros(self.axes["vgs"].size)
        for length, length_weight in bracket(self.axes["l"], l, "L"):
            for body, body_weight in bracket(self.axes["vsb"], vsb, "VSB"):
                for drain, drain_weight in bracket(self.axes["vds"], vds, "VDS"):
                    result = result + length_weight * body_weight * drain_weight * data[length, body, :, drain]
        return result

    def lookup(self, quantity, vgs, vds, l, vsb=0.0):
        curve = self.curve(quantity, vds, l, vsb)
        value = sum(weight * curve[spot] for spot, weight in bracket(self.axes["vgs"], vgs, "VGS"))
        if not math.isfinite(value):
            raise LutError(
                f"{quantity} has no value at VGS {vgs:g}, VDS {vds:g}, L {l:g}, VSB {vsb:g} in {self.source} "
                "(ID or gm is not positive there)"
            )
        return float(value)

    def vgs_at(self, quantity, value, vds, l, vsb=0.0):
        curve = self.curve(quantity, vds, l, vsb)
        vgs = self.axes["vgs"]
        place = f"VDS {vds:g}, L {l:g}, VSB {vsb:g} in {self.source}"
        start = 0
        if quantity == "gm_id":
            # gm/ID falls off again in deep weak inversion, so only the branch above its peak is inverted
            start = peak(curve)
            if value > curve[start] + TOLERANCE:
                raise LutError(f"gm/ID {value:g} is above the peak {curve[start]:.3g} 1/V at {place}")
        branch = curve[start:]
        if branch.size < 2:
            raise LutError(f"{quantity} peaks at the top of the VGS grid at {place}")
        if not np.isfinite(branch).all():
            raise LutError(f"{quantity} has gaps in VGS at {place}")
        steps = np.diff(branch)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise LutError(f"{quantity} is not monotonic in VGS at {place}")
        low, high = min(branch[0], branch[-1]), max(branch[0], branch[-1])
        if not low - TOLERANCE <= value <= high + TOLERANCE:
            raise LutError(f"{quantity} {value:g} is outside the table's {low:.4g} to {high:.4g} at {place}")
        order = branch if steps[0] > 0 else -branch
        target = value if steps[0] > 0 else -value
        index = int(np.clip(np.searchsorted(order, target, side="right") - 1, 0, branch.size - 2))
        fraction = float(np.clip((target - order[index]) / (order[index + 1] - order[index]), 0.0, 1.0))
        return float(vgs[start + index] + fraction * (vgs[start + index + 1] - vgs[start + index]))

    def density(self, gm_id, l, vds, vsb=0.0):
        return self.at_gm_id("id_w", gm_id, l, vds, vsb)

    def at_gm_id(self, quantity, gm_id, l, vds, vsb=0.0):
        vgs = self.vgs_at("gm_id", gm_id, vds, l, vsb)
        return self.lookup(quantity, vgs, vds, l, vsb)

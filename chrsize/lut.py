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
SWEEP = "sweep.raw"
# lookups between two swept lengths further apart than this raise, because the interpolation error
# that the LNA datasheet states was measured on neighbours at most this far apart
LENGTH_RATIO = 2.0
# the ac run of the RF tables: its frequency, its coarser grid, and the capacitances it replaces
AC_FREQUENCY = 1e8
AC_VGS_STEP = 0.05
AC_VDS_STEP = 0.1
AC_FOLDER = "ac"
AC_RAW = "ac.raw"
EXCITED = ("g", "d", "s")
# each capacitance as the current of one terminal with one terminal driven, and the sign of that current
AC_CAPACITANCES = {"cgg": ("g", "g", 1), "cgd": ("d", "g", -1), "cgs": ("s", "g", -1), "cdb": ("d", "b", -1),
                   "csb": ("s", "b", -1)}

# operating-point values of the PSP instance inside the kit's subcircuit
RAW = ("ids", "gm", "gmb", "gds", "vdss", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cbd", "cjd", "cbs", "cjs", "sid",
       "vth", "rg")
AXES = ("l", "vsb", "vgs", "vds")
QUANTITIES = (
    "id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w",
    "gm_w", "gds_w", "gmb_w", "gmb_gm", "vdsat", "gamma", "vth", "rg_w",
)
METADATA = ("dev", "corner", "temp", "rf", "pre_layout", "finger_width", "ng", "capacitances", "ngspice_version",
            "kit")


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


def model_label(rf, pre_layout=1):
    return f"rf_pre_layout{int(pre_layout)}" if rf else "plain"


def table_name(dev, corner, temp, finger_width, rf=False, pre_layout=1):
    width = f"{finger_width:.10g}".replace(".", "p")
    return f"{dev}_{corner}_{temperature_label(temp)}_w{width}_ng{FINGERS}_{model_label(rf, pre_layout)}.npz"


def command(dev, corner, temp, finger_width, rf, pre_layout, folder):
    text = f"chrsize lut --dev {dev} --corners {corner} --temp={temp:g} --finger-width {finger_width:g} --out {folder}"
    if rf:
        text += f" --rf --pre-layout {pre_layout}"
    return text


def saved(dev, count):
    names = ["v(g)", "v(d)"]
    for index in range(count):
        names += [f"@n.x{index}.n{dev}[{raw}]" for raw in RAW]
    return names


def opening(title, dev, corner, temp):
    # nmos sources sit at ground with the bulk at -VSB, and the pmos deck mirrors every voltage,
    # so both sweeps run 0 to 1.3 V in magnitude, past the highest supply of 1.26 V
    polarity = 1 if dev.endswith("nmos") else -1
    return polarity, [
        f"{title} {dev} {corner} {temp:g} C",
        f".lib cornerMOSlv.lib {corner}",
        f".temp {temp}",
        "vg g 0 0" if polarity > 0 else "vg 0 g 0",
        "vd d 0 0" if polarity > 0 else "vd 0 d 0",
    ]


def deck(dev, corner, temp, lengths, finger_width, rf, pre_layout):
    polarity, lines = opening("lut", dev, corner, temp)
    width = FINGERS * finger_width
    model = f"rfmode=1 pre_layout={pre_layout}" if rf else "pre_layout=1"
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
        "set filetype=binary",
        "save " + " ".join(names),
        f"dc vg 0 {TOP} {VGS_STEP} vd 0 {TOP} {VDS_STEP}",
        f"write {SWEEP} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_deck(dev, corner, temp, lengths, finger_width, pre_layout):
    # three copies of the unit for each L and VSB, each with one terminal driven through a series source,
    # so that one ac point gives a column of the capacitance matrix of every copy
    polarity, lines = opening("lut ac", dev, corner, temp)
    width = FINGERS * finger_width
    count = 0
    for length in lengths:
        for vsb in VSB:
            lines.append(f"vb{count} b{count} 0 {-polarity * vsb:g}")
            for driven in EXCITED:
                name = f"{count}{driven}"
                # each series source runs from the device's terminal to its line, so that its current is
                # the current out of the terminal and its ac 1 raises the terminal
                for terminal, line in (("g", "g"), ("d", "d"), ("s", "0"), ("b", f"b{count}")):
                    lines.append(f"v{terminal}{name} {terminal}{name} {line} 0" + (" ac 1" if terminal == driven else ""))
                lines.append(f"x{name} d{name} g{name} s{name} b{name} {dev} w={width}u l={length}u ng={FINGERS} "
                             f"rfmode=1 pre_layout={pre_layout}")
            count += 1
    names = ac_saved(count)
    vgs = " ".join(f"{value:g}" for value in grid(AC_VGS_STEP))
    vds = " ".join(f"{value:g}" for value in grid(AC_VDS_STEP))
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set appendwrite",
        "save " + " ".join(names),
        f"foreach drain {vds}",
        "  alter vd dc = $drain",
        f"  foreach gate {vgs}",
        "    alter vg dc = $gate",
        f"    ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"    write {AC_RAW} " + " ".join(names),
        "    destroy",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_saved(count):
    names = []
    for index in range(count):
        for key, (driven, terminal, _) in AC_CAPACITANCES.items():
            names.append(f"i(v{terminal}{index}{driven})")
    return names


def parse_ac(plots, count, source=AC_RAW):
    # (points, instance, capacitance) to (instance, capacitance, vgs, vds), in F
    vgs, vds = grid(AC_VGS_STEP), grid(AC_VDS_STEP)
    if len(plots) != vgs.size * vds.size:
        raise LutError(f"{source} holds {len(plots)} ac points, the grid has {vgs.size * vds.size}")
    names = [name.lower() for name in ac_saved(count)]
    omega = 2 * np.pi * AC_FREQUENCY
    signs = np.array([sign for _, _, sign in AC_CAPACITANCES.values()] * count)
    values = np.empty((len(plots), len(names)))
    for index, plot in enumerate(plots):
        found = [name.lower() for name in plot.names]
        if found[1:] != names or plot.values.shape[0] != 1:
            raise LutError(f"{source} plot {index + 1} does not hold the saved currents at one frequency")
        if abs(plot.values[0, 0].real - AC_FREQUENCY) > 1e-6 * AC_FREQUENCY:
            raise LutError(f"{source} plot {index + 1} is not at {AC_FREQUENCY:g} Hz")
        # the sources carry the current out of each terminal
        values[index] = -signs * plot.values[0, 1:].imag / omega
    if not np.isfinite(values).all():
        raise LutError(f"{source} holds a value that is not finite")
    values = values.reshape(vds.size, vgs.size, count, len(AC_CAPACITANCES))
    return values.transpose(2, 3, 1, 0)


def corrected(arrays, ac, lengths, finger_width):
    # the ac run's capacitances less the operating point's, on the coarse grid, carried to the fine grid
    # by bilinear interpolation and added, so that the fine structure of the operating point stays
    width = FINGERS * finger_width * 1e-6
    shape = (len(lengths), len(VSB))
    coarse_vgs, coarse_vds = grid(AC_VGS_STEP), grid(AC_VDS_STEP)
    fine_vgs, fine_vds = grid(VGS_STEP), grid(VDS_STEP)
    spots = [np.searchsorted(fine, coarse) for fine, coarse in ((fine_vgs, coarse_vgs), (fine_vds, coarse_vds))]
    if any(not np.allclose(fine[spot], coarse) for fine, coarse, spot in
           ((fine_vgs, coarse_vgs, spots[0]), (fine_vds, coarse_vds, spots[1]))):
        raise LutError("the ac run's grid does not fall on the sweep's grid")
    on_coarse = np.ix_(*spots)
    for index, key in enumerate(AC_CAPACITANCES):
        stored = arrays[f"{key}_w"]
        measured = ac[:, index].reshape(shape + ac.shape[2:]) / width
        difference = measured - stored[..., on_coarse[0], on_coarse[1]]
        across = np.apply_along_axis(lambda row: np.interp(fine_vds, coarse_vds, row), -1, difference)
        both = np.apply_along_axis(lambda column: np.interp(fine_vgs, coarse_vgs, column), -2, across)
        arrays[f"{key}_w"] = stored + both
    arrays["ft"] = ratio(arrays["gm_w"], 2 * np.pi * arrays["cgg_w"],
                         np.isfinite(arrays["gm_id"]) & (arrays["cgg_w"] > 0))
    return arrays


def parse_sweep(plots, names, polarity=1, source=SWEEP):
    # ngspice writes a device's current-like values as i(@...), so each name is matched inside its wrapper
    if len(plots) != 1 or plots[0].flags != "real":
        raise LutError(f"{source} does not hold one real plot")
    plot = plots[0]
    found = [name.lower() for name in plot.names]
    if len(found) != len(names) + 1 or any(name.lower() not in written for name, written in zip(names, found[1:])):
        raise LutError(f"{source} does not hold the saved vectors: {' '.join(found)[:120]}")
    data = plot.values
    vgs, vds = grid(VGS_STEP), grid(VDS_STEP)
    if data.shape[0] != vgs.size * vds.size:
        raise LutError(f"{source} holds {data.shape[0]} points, the grid has {vgs.size * vds.size}")
    if not np.isfinite(data).all():
        raise LutError(f"{source} holds a value that is not finite")
    # the first source of the dc line is the inner loop
    expected_vgs = np.tile(vgs, vds.size)
    expected_vds = np.repeat(vds, vgs.size)
    if np.abs(polarity * data[:, 1] - expected_vgs).max() > 1e-6 or np.abs(polarity * data[:, 2] - expected_vds).max() > 1e-6:
        raise LutError(f"{source} does not follow the VGS by VDS grid")
    # (points, instance, quantity) to (instance, quantity, vgs, vds)
    values = data[:, 3:].reshape(vds.size, vgs.size, -1, len(RAW))
    return values.transpose(2, 3, 1, 0)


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
    name = table_name(dev, corner, temp, finger_width, rf, pre_layout)
    run_folder = folder / "run" / Path(name).stem
    polarity = 1 if dev.endswith("nmos") else -1
    text = deck(dev, corner, temp, lengths, finger_width, rf, pre_layout)
    log = ngspice.run(run_folder, text, outputs=[SWEEP])
    ran_at = ngspice.temperature(log, f"{run_folder}/{ngspice.LOG}")
    if abs(ran_at - temp) > 1e-6:
        raise LutError(f"ngspice in {run_folder} ran at {ran_at:g} C, not {temp:g} C")
    count = len(lengths) * len(VSB)
    names = saved(dev, count)
    sweep_path = run_folder / SWEEP
    values = parse_sweep(ngspice.read_binary(sweep_path), names, polarity, str(sweep_path))
    arrays = quantities(values, lengths, finger_width, temp)
    if rf:
        # under rfmode=1 the operating point leaves out much of the intrinsic charge, which an ac run sees
        ac_folder = run_folder / AC_FOLDER
        ngspice.run(ac_folder, ac_deck(dev, corner, temp, lengths, finger_width, pre_layout), outputs=[AC_RAW])
        plots = ngspice.read_binary(ac_folder / AC_RAW)
        arrays = corrected(arrays, parse_ac(plots, count, str(ac_folder / AC_RAW)), lengths, finger_width)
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
        capacitances=np.array("ac" if rf else "operating point"),
        ngspice_version=np.array(ngspice.version()),
        kit=np.array(str(pdk.kit_root())),
    )
    return write(folder / name, arrays)


def requested(args):
    # the device, corner and temperature of each table that the options name, and the pre_layout flag
    devices = choose(args.dev, DEVICES, "device")
    corners = choose(args.corners, CORNERS, "corner")
    temps = temperatures(args.temp)
    if args.pre_layout is not None and not args.rf:
        raise LutError("--pre-layout applies to the RF model only, so give it with --rf")
    pre_layout = 1 if args.pre_layout is None else args.pre_layout
    return [(dev, corner, temp) for dev in devices for corner in corners for temp in temps], pre_layout


def main(args):
    if args.at is not None or args.plot:
        from chrsize import lut_views

        return lut_views.main(args)
    runs, pre_layout = requested(args)
    listed = lengths(args.l)
    if not NARROWEST - TOLERANCE <= args.finger_width <= WIDEST + TOLERANCE:
        raise LutError(f"finger width {args.finger_width:g} um is outside the model's {NARROWEST:g} to {WIDEST:g} um")
    cores = ngspice.cores()
    jobs = cores if args.jobs is None else args.jobs
    if not 1 <= jobs <= cores:
        raise LutError(f"--jobs {jobs} must lie between 1 and the {cores} cores this process may run on")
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


def load(dev, corner="mos_tt", temp=27, rf=False, folder="build/lut", pre_layout=1, finger_width=5.0):
    if dev not in DEVICES:
        raise LutError(f"unknown device {dev}: choose from {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise LutError(f"unknown corner {corner}: choose from {', '.join(CORNERS)}")
    path = Path(folder) / table_name(dev, corner, temp, finger_width, rf, pre_layout)
    make = command(dev, corner, temp, finger_width, rf, pre_layout, folder)
    if not path.is_file():
        raise LutError(f"LUT {path} not found: make it with {make}")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise LutError(f"LUT {path} is not readable ({error}): make it again with {make}") from None
    table = Table(arrays, str(path))
    expected = {"dev": dev, "corner": corner, "temp": float(temp), "rf": bool(rf), "finger_width": float(finger_width),
                "ng": FINGERS}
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


def in_log_length(low, high, fraction):
    # a power of L between two lengths where both values are positive, and a straight line elsewhere
    low, high = np.asarray(low, float), np.asarray(high, float)
    with np.errstate(divide="ignore", invalid="ignore"):
        positive = (low > 0) & (high > 0)
        power = np.exp(np.log(np.where(positive, low, 1.0)) * (1 - fraction)
                       + np.log(np.where(positive, high, 1.0)) * fraction)
    return np.where(positive, power, low + fraction * (high - low))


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

    def neighbours(self, l):
        # the swept lengths on either side of l, or l itself where it was swept
        axis = self.axes["l"]
        l = float(l)
        if not math.isfinite(l) or l < axis[0] - TOLERANCE or l > axis[-1] + TOLERANCE:
            raise LutError(f"L {l:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
        near = int(np.argmin(np.abs(axis - l)))
        if abs(axis[near] - l) <= TOLERANCE:
            return near, None, 0.0
        index = int(np.searchsorted(axis, l)) - 1
        short, long = float(axis[index]), float(axis[index + 1])
        if long / short > LENGTH_RATIO + TOLERANCE:
            raise LutError(f"L {l:g} um lies between the swept lengths {short:g} and {long:g} um of {self.source}, "
                           f"{long / short:.3g} times apart, more than the {LENGTH_RATIO:g} that interpolation in L "
                           "is held to: sweep a length between them")
        return index, index + 1, math.log(l / short) / math.log(long / short)

    def swept_curve(self, quantity, vds, index, vsb):
        data = self.array(quantity)
        result = np.zeros(self.axes["vgs"].size)
        for body, body_weight in bracket(self.axes["vsb"], vsb, "VSB"):
            for drain, drain_weight in bracket(self.axes["vds"], vds, "VDS"):
                result = result + body_weight * drain_weight * data[index, body, :, drain]
        return result

    def curve(self, quantity, vds, l, vsb=0.0):
        # between two swept lengths the curves are taken at the same VGS - VTH, with VTH interpolated in
        # log L, and each positive quantity is interpolated in log L as a power of L, which follows
        # ID/W ~ 1/L, Cgg/W ~ L and fT ~ 1/L^2 where linear interpolation in L misses by several percent
        short, long, fraction = self.neighbours(l)
        if long is None:
            return self.swept_curve(quantity, vds, short, vsb)
        vgs = self.axes["vgs"]
        ends = []
        thresholds = [self.swept_curve("vth", vds, index, vsb) for index in (short, long)]
        threshold = thresholds[0] + fraction * (thresholds[1] - thresholds[0])
        for index, own in zip((short, long), thresholds):
            values = self.swept_curve(quantity, vds, index, vsb)
            ends.append(np.interp(np.clip(vgs - threshold + own, vgs[0], vgs[-1]), vgs, values))
        return in_log_length(*ends, fraction)

    def between_lengths(self, quantity, gm_id, l, vds, vsb):
        # at one gm/ID the device sits at nearly the same inversion level at every length, so each swept
        # length is read there and the two values are interpolated in log L
        short, long, fraction = self.neighbours(l)
        ends = []
        for index in (short, long):
            length = float(self.axes["l"][index])
            vgs = self.vgs_at("gm_id", gm_id, vds, length, vsb)
            ends.append((vgs, vgs if quantity == "vgs" else self.lookup(quantity, vgs, vds, length, vsb)))
        (vgs_low, low), (vgs_high, high) = ends
        if quantity == "vgs":
            return vgs_low + fraction * (vgs_high - vgs_low)
        return float(in_log_length(low, high, fraction))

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
        if quantity != "vgs":
            self.array(quantity)
        if self.neighbours(l)[1] is not None:
            return self.between_lengths(quantity, gm_id, l, vds, vsb)
        vgs = self.vgs_at("gm_id", gm_id, vds, l, vsb)
        return vgs if quantity == "vgs" else self.lookup(quantity, vgs, vds, l, vsb)

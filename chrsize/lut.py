import math
import zipfile
from pathlib import Path

import numpy as np

from chrsize import config, ngspice, pdk, solve

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
# kit's MOS model sections
SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
# valid range from cornerMOSlv.lib
SHORTEST = 0.13
LONGEST = 10.0
NARROWEST = 0.15
WIDEST = 10.0
FINGERS = 2
VSB = (0.0, 0.15, 0.3, 0.45)
VGS_STEP = 0.025
VDS_STEP = 0.05
TOP = 1.3
TOLERANCE = 1e-9
# the LNA datasheet's interpolation error was measured on neighbours at most this far apart
LENGTH_RATIO = 2.0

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


def requested(args):
    # a corner is swept at its own temperature unless --temp names others
    devices = choose(args.dev, DEVICES, "device")
    try:
        corners = config.named_corners(args.corners, config.load_limits(args.limits)[0])
    except config.ConfigError as error:
        raise LutError(str(error)) from None
    temps = None if args.temp is None else temperatures(args.temp)
    if args.pre_layout is not None and not args.rf:
        raise LutError("--pre-layout applies to the RF model only, so give it with --rf")
    pre_layout = 1 if args.pre_layout is None else args.pre_layout
    return [(dev, corner["name"], config.kit_corner(corner)["mos"], temp) for dev in devices for corner in corners
            for temp in (temps or [corner["temp"]])], pre_layout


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
    from chrsize import sweep

    sweep.build([(dev, section, temp) for dev, _, section, temp in runs], listed, args.finger_width, args.rf,
                pre_layout, args.out, jobs)
    return 0


def load(dev, corner="mos_tt", temp=27, rf=False, folder="build/lut", pre_layout=1, finger_width=5.0, make=None):
    # corner is a kit section such as mos_tt, and make the command that the messages name
    if make is None:
        make = (f"chrsize lut --dev {dev} --finger-width {finger_width:g} --out {folder}"
                + (f" --rf --pre-layout {pre_layout}" if rf else "") + f" at the corner of {corner} and {temp:g} C")
    if dev not in DEVICES:
        raise LutError(f"unknown device {dev}: choose from {', '.join(DEVICES)}")
    if corner not in SECTIONS:
        raise LutError(f"unknown section {corner}: choose from {', '.join(SECTIONS)}")
    path = Path(folder) / table_name(dev, corner, temp, finger_width, rf, pre_layout)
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
    # stored metadata check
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
    # power law where positive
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
        # swept lengths around l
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
        # one gm/ID holds nearly the same inversion level at every length, so each swept length is read there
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
        # inversion on a rising branch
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

    # lookups past the grid

    def lookup_extended(self, quantity, vgs, vds, l, vsb=0.0):
        # the tables end at VSB 0.45 V, which the source of M3 passes at the fast corner, so the body axis
        # goes on linearly from its last two points
        axis = self.axes["vsb"]
        top = float(axis[-1])
        if vsb <= top or axis.size < 2:
            return self.lookup(quantity, vgs, vds, l, vsb)
        below = float(axis[-2])
        high = self.lookup(quantity, vgs, vds, l, top)
        low = self.lookup(quantity, vgs, vds, l, below)
        return high + (vsb - top) * (high - low) / (top - below)

    def vgs_extended(self, density, vds, l, vsb=0.0):
        # inverse of lookup_extended
        if vsb <= float(self.axes["vsb"][-1]):
            return self.vgs_at("id_w", density, vds, l, vsb)
        top = float(self.axes["vgs"][-1])
        if not (self.lookup_extended("id_w", 0.0, vds, l, vsb) < density
                < self.lookup_extended("id_w", top, vds, l, vsb)):
            raise LutError(f"ID/W {density:g} is outside the table at VDS {vds:g}, L {l:g}, VSB {vsb:g}")
        return solve.bisect(lambda vgs: self.lookup_extended("id_w", vgs, vds, l, vsb) - density, 0.0, top,
                            f"VGS at {density:.3g} A/m")

    def diode_vgs(self, density, l, vsb=0.0):
        # starting at the top of the grid, where any reachable density can be found
        return solve.settle(lambda vgs: self.vgs_extended(density, vgs, l, vsb), 1.3,
                            f"diode voltage at {density:.3g} A/m, L {l} um")

    def diode_at_gm_id(self, gm_id, l):
        return solve.settle(lambda vgs: self.vgs_at("gm_id", gm_id, vgs, l), 0.6,
                            f"diode at gm/ID {gm_id}, L {l} um")

    def guarded_vgs(self, density, vds, l, vsb=0.0):
        # a density off the grid reads as a gate voltage below or far above it, which keeps a search bracketed
        try:
            return self.vgs_extended(density, vds, l, vsb)
        except LutError:
            return 0.0 if density < self.lookup_extended("id_w", 0.0, vds, l, vsb) else 10.0

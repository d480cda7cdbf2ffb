import concurrent.futures
import os
import time
import uuid
from pathlib import Path

import numpy as np

from chrsize import ngspice, pdk, sizes
from chrsize.constants import BOLTZMANN, KELVIN
from chrsize.lut import FINGERS, TOP, VDS_STEP, VGS_STEP, VSB, LutError, grid, table_name

SWEEP = "sweep.raw"

# ac run for RF tables
AC_FREQUENCY = 1e8

AC_VGS_STEP = 0.05

AC_VDS_STEP = 0.1

AC_FOLDER = "ac"

AC_RAW = "ac.raw"

EXCITED = ("g", "d", "s")

# driven terminal, sensed terminal and sign of each capacitance
AC_CAPACITANCES = {"cgg": ("g", "g", 1), "cgd": ("d", "g", -1), "cgs": ("s", "g", -1), "cdb": ("d", "b", -1),
                   "csb": ("s", "b", -1)}

# PSP operating-point values
RAW = ("ids", "gm", "gmb", "gds", "vdss", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cbd", "cjd", "cbs", "cjs", "sid",
       "vth", "rg")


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
    unit = {"kind": dev.removeprefix("sg13_lv_"), "w": FINGERS * finger_width, "ng": FINGERS, "rf": rf}
    # one instance per L and VSB on shared lines in one sweep, about 1.3 s for 16 instances
    # against 1.6 s for an alterparam and reset loop
    count = 0
    for length in lengths:
        for vsb in VSB:
            lines.append(f"vb{count} b{count} 0 {-polarity * vsb:g}")
            lines.append(sizes.instance_line(f"x{count}", ("d", "g", "0", f"b{count}"), unit | {"l": length},
                                             pre_layout if rf else 1))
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
    unit = {"kind": dev.removeprefix("sg13_lv_"), "w": FINGERS * finger_width, "ng": FINGERS, "rf": True}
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
                lines.append(sizes.instance_line(f"x{name}", [f"{pin}{name}" for pin in "dgsb"],
                                                 unit | {"l": length}, pre_layout))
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
    # coarse grid within the fine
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
    # fT from the corrected Cgg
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
    # capacitances with overlap and junction
    cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    cgs = raw["cgs"] + raw["cgsol"]
    cgd = raw["cgd"] + raw["cgdol"]
    cdb = raw["cjd"] + raw["cbd"]
    csb = raw["cjs"] + raw["cbs"]
    ids, gm, gds = raw["ids"], raw["gm"], raw["gds"]
    # ratios only where ID and gm are positive, which leaves out VDS = 0
    valid = (ids > 0) & (gm > 0)
    kelvin = temp + KELVIN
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
    # dc sweep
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
    # axes and metadata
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

import math

from chrsize import config
from chrsize.bias import headroom_misses, headroom_rows, metres, release_report, worst_headroom
from chrsize.network import band_conductance, input_admittance, predict, scale_for_band_conductance
from chrsize.stage import boost, cancellation, capacitance_budget, conductance, window_misses


def bound(row):
    return row["min"] if "min" in row else row["max"]


def format_row(cells, widths):
    return "  ".join(str(cell).rjust(width) if i else str(cell).ljust(width)
                     for i, (cell, width) in enumerate(zip(cells, widths)))


def print_table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    print(format_row(header, widths))
    for row in rows:
        print(format_row(row, widths))


def report(spec, design, points):
    limits = spec["limits"]
    window = spec["sizing"]["input_window"]
    typical = spec["typical"]
    corners = list(spec["corners"])
    tt = points[typical]
    lna = tt["circuit"]
    failures = []
    # prediction columns
    scale_low, scale_high = (scale_for_band_conductance(tt, spec, end) for end in window)
    columns = {typical: predict(tt, spec),
               f"G {window[0] * 1e3:g} mS": predict(tt, spec, scale_low),
               f"G {window[1] * 1e3:g} mS": predict(tt, spec, scale_high)}
    for corner in corners:
        if corner != typical:
            columns[corner] = predict(points[corner], spec)

    def judged(key, value):
        if value is None:
            return "none"
        return f"{value:.2f}" + (" miss" if config.misses(limits[key], value) else "")

    print(f"signal devices at {typical}")
    rows = []
    for name in lna.signal_transistors():
        device, bias = design["devices"][name], tt["devices"][name]
        total = device["w"] * device["m"]
        rows.append([name, device["kind"], str(device["m"]), f"{total:.1f}", f"{device['l']:g}",
                     f"{bias['id'] * 1e3:.3f}", f"{bias['gm'] / bias['id']:.2f}", f"{bias['id'] / metres(total):.1f}",
                     f"{bias['vgs']:.3f}", f"{bias['vds']:.3f}"])
    print_table(["device", "kind", "units", "W (um)", "L (um)", "ID (mA)", "gm/ID (1/V)", "ID/W (A/m)", "VGS (V)",
                 "VDS (V)"], rows)

    print()
    print(f"resistors at {typical} (ohm)")
    print_table(["resistor", "ohm"], [[name, f"{tt['resistors'][name]:.1f}"]
                                      for name in lna if design["devices"][name]["kind"] == "rppd"])

    print()
    print("predicted figures (small-signal model of the schematic form, pre_layout=1, no wiring)")
    rows = []
    for key, label in (("gain_db", "gain at 5.2 GHz (dB)"), ("nf_db", "NF at 5.2 GHz (dB)"),
                       ("s11_db", "S11 worst 2 to 5.8 GHz (dB)"), ("f3db_ghz", "-3 dB edge (GHz)"),
                       ("idd_ma", "supply current (mA)")):
        rows.append([label, f"{bound(limits[key]):g}"] + [judged(key, column[key]) for column in columns.values()])
    rows.append(["input conductance at 5.8 GHz (mS)", ""] + [f"{c['conductance_ms']:.1f}" for c in columns.values()])
    rows.append(["input capacitance at 5.8 GHz (fF)", ""] + [f"{c['capacitance_ff']:.0f}" for c in columns.values()])
    print_table(["figure", "limit"] + list(columns), rows)

    print()
    reserve = spec["sizing"]["reserve"]
    print(f"capacitance budget at the ends of the input-conductance window, {reserve * 1e15:g} fF kept for the layout")
    rows = []
    for value, scale in ((window[0], scale_low), (window[1], scale_high)):
        name = f"G {value * 1e3:g} mS"
        for frequency in spec["conditions"]["band"]:
            budget = capacitance_budget(value, frequency, spec["conditions"]["source"], limits["s11_db"]["max"])
            present = input_admittance(tt, spec, frequency, scale).imag / (2 * math.pi * frequency) + reserve
            rows.append([name, f"{frequency / 1e9:g}", f"{budget * 1e15:.0f}", f"{present * 1e15:.0f}",
                         "ok" if present <= budget else "over"])
            if present > budget:
                failures.append(f"input capacitance {present * 1e15:.0f} fF with the reserve exceeds the "
                                f"{budget * 1e15:.0f} fF budget at {name} and {frequency / 1e9:g} GHz")
    print_table(["window end", "GHz", "budget (fF)", "present (fF)", ""], rows)

    print()
    print(f"excess noise factor at 5.2 GHz, {typical}")
    excess = columns[typical]["excess"]
    rows = [[name, f"{value:.3f}"] for name, value in sorted(excess.items(), key=lambda item: -item[1])]
    rows.append(["total", f"{sum(excess.values()):.3f}"])
    print_table(["source", "excess"], rows)

    print()
    print("operating point")
    rows = []
    for key in ("in", "x", "gb", "z", "out", "vb1", "vb2", "vb3", "vb6", "vb8", "vbp"):
        rows.append([f"V({key}) (V)"] + [f"{points[c]['nodes'][key]:.3f}" for c in corners])
    for key in ("reference", "I6", "I8", "I1", "I2", "I4", "I7"):
        rows.append([f"{key} (mA)"] + [f"{points[c]['currents'][key] * 1e3:.3f}" for c in corners])
    rows.append(["booster gain A"] + [f"{boost(points[c]):.2f}" for c in corners])
    rows.append(["gm3 Rx / (A gm2 Rp)"] + [f"{cancellation(points[c], spec):.2f}" for c in corners])
    rows.append(["input conductance, closed form (mS)"]
                + [f"{conductance(points[c]) * 1e3:.2f}" for c in corners])
    rows.append([f"input conductance at {spec['conditions']['band'][1] / 1e9:g} GHz (mS)"]
                + [f"{band_conductance(points[c], spec) * 1e3:.2f}" for c in corners])
    rows.append(["supply current (mA)"] + [f"{points[c]['idd'] * 1e3:.2f}" for c in corners])
    print_table(["quantity"] + list(corners), rows)

    print()
    margin = spec["sizing"]["headroom"]
    print(f"headroom: VDS against VDsat + {margin:g} V")
    rows = []
    for name in tt["devices"]:
        cells = [name]
        for corner in corners:
            device = points[corner]["devices"][name]
            slack = device["vds"] - device["vdsat"] - margin
            cells.append(f"{device['vds']:.3f}/{device['vdsat'] + margin:.3f}" + ("" if slack >= 0 else " miss"))
        rows.append(cells)
    print_table(["device"] + [f"{c} VDS/need" for c in corners], rows)
    for corner in corners:
        worst = worst_headroom(headroom_rows(points[corner], margin))
        print(f"least headroom at {corner}: {worst['device']} {worst['slack'] * 1e3:+.0f} mV")
    for miss in headroom_misses(points, margin):
        failures.append(f"headroom miss: {miss}")

    # start-up release
    for corner in corners:
        line, failure = release_report(corner, points[corner]["release"])
        print(line)
        failures += [failure] if failure else []

    # input conductance window
    misses = window_misses({c: band_conductance(points[c], spec) for c in corners}, window)
    for corner, value in misses.items():
        failures.append(f"input conductance {value * 1e3:.2f} mS at {corner} and "
                        f"{spec['conditions']['band'][1] / 1e9:g} GHz is outside "
                        f"{window[0] * 1e3:g} to {window[1] * 1e3:g} mS")
    return failures

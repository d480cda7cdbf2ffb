import math

from chrsize.constants import GRID, snap

# rppd sheet resistance (ohm/sq) and cap_cmim area capacitance (F/um2) of cornerRES.lib and cornerCAP.lib
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
AREA = {"typ": 1.5e-15, "wcs": 1.1 * 1.5e-15, "bcs": 0.9 * 1.5e-15}
PERIMETER = 40e-18
NOMINAL_TEMP = 27.0

# the r3_cmc model widens the body by 6 nm in the kit's subcircuit and by 6 nm again itself,
# and charges 35 ohm um at each head with its own temperature coefficient
WIDENING = 0.012
HEAD = 35.0
BODY_TC1 = 170e-6
BODY_TC2 = 0.4e-6
HEAD_TC1 = -950e-6


def check_corner(table, corner):
    if corner not in table:
        raise ValueError(f"unknown passive corner '{corner}': use one of {', '.join(table)}")


def rppd_resistance(w, l, corner="typ", temp=NOMINAL_TEMP, m=1):
    check_corner(SHEET, corner)
    if w <= 0 or l <= 0 or m < 1:
        raise ValueError(f"rppd needs a positive size, got w={w} l={l} m={m}")
    delta = temp - NOMINAL_TEMP
    body = SHEET[corner] * l / (w + WIDENING) * (1 + BODY_TC1 * delta + BODY_TC2 * delta**2)
    heads = 2 * HEAD / w * (1 + HEAD_TC1 * delta)
    return (body + heads) / m


def rppd_length(ohms, w):
    heads = 2 * HEAD / w
    if ohms <= heads:
        raise ValueError(f"{ohms:.1f} ohm is below the {heads:.1f} ohm of the heads of a {w} um rppd")
    length = (ohms - heads) * (w + WIDENING) / SHEET["typ"]
    return max(GRID, snap(length))


def cmim_capacitance(w, l, corner="typ", m=1):
    check_corner(AREA, corner)
    if w <= 0 or l <= 0 or m < 1:
        raise ValueError(f"cap_cmim needs a positive size, got w={w} l={l} m={m}")
    return m * (AREA[corner] * w * l + PERIMETER * 2 * (w + l))


def cmim_side(farads):
    if farads <= 0:
        raise ValueError(f"cap_cmim needs a positive value, got {farads}")
    # square plate: area A s^2 + 4 P s = C
    a, p = AREA["typ"], PERIMETER
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * farads)) / (2 * a)
    return max(GRID, snap(side))

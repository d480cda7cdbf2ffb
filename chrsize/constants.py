BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# the temperature to which a noise figure is referred
REFERENCE_TEMP = 290.0
# the kit's drawing grid in um
GRID = 0.005


def snap(um):
    # the second rounding drops the binary residue of the product, so that layout coordinates compare equal
    return round(round(um / GRID) * GRID, 3)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# noise figure reference temperature
REFERENCE_TEMP = 290.0
# kit drawing grid in um
GRID = 0.005


def snap(um):
    # the second rounding drops the binary residue of the product, so that layout coordinates compare equal
    return round(round(um / GRID) * GRID, 3)

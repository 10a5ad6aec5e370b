"""Cell assemblers."""

from etlay.cells import dly, dlyt, hold, pdly

FAMILIES = {"dly": dly, "dlyt": dlyt, "hold": hold, "pdly": pdly}

# every cell of the library, by family and string parameters
CELLS = {
    "etl_dly2_1": ("dly", {"stages": "2", "drive": "1"}),
    "etl_hold_1": ("hold", {"drive": "1"}),
    "etl_pdly2_1": ("pdly", {"taps": "4", "drive": "1"}),
    "etl_dlyt2_1": ("dlyt", {"stages": "2", "drive": "1"}),
}


def build(name):
    """Return the gdstk cell of a library cell."""
    if name not in CELLS:
        raise ValueError("cell %r is not in the library (known: %s)" % (name, ", ".join(sorted(CELLS))))
    family, parameters = CELLS[name]
    return FAMILIES[family].build(**parameters)


def liberty(name):
    """Return the Liberty description of a library cell."""
    if name not in CELLS:
        raise ValueError("cell %r is not in the library (known: %s)" % (name, ", ".join(sorted(CELLS))))
    family, parameters = CELLS[name]
    return FAMILIES[family].liberty(**parameters)


def summary(name):
    """Return the datasheet's line on a library cell."""
    if name not in CELLS:
        raise ValueError("cell %r is not in the library (known: %s)" % (name, ", ".join(sorted(CELLS))))
    family, parameters = CELLS[name]
    return FAMILIES[family].summary(**parameters)

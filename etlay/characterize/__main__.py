"""Characterise cells at the corners of the limits file."""

import argparse
import sys

from etlay import liberty
from etlay.characterize import cells, kit, run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.characterize",
                                     description="Characterise cells from their extracted netlists.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: all)")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--layouts", default="build/gds")
    args = parser.parse_args(argv)
    try:
        corners = kit.corners(args.limits)
        names = args.corner or sorted(corners)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise kit.CharacterizeError("corner %s is not in %s" % (", ".join(unknown), args.limits))
        for name in names:
            corner = corners[name]
            library = liberty.read(kit.kit_liberty(corner, args.kit))
            template = kit.template(library)
            for cell_name in args.cells:
                cell = cells.describe(cell_name, library, args.extracted, args.layouts)
                run.characterize(cell, corner, template, args.out, args.kit)
    except (kit.CharacterizeError, liberty.LibertyError) as error:
        print("characterize: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

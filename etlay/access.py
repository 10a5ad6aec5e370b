"""Pin access from Metal2."""

import argparse
import sys
from pathlib import Path

from etlay import rules, template

NM = 1000


class AccessError(Exception):
    pass


def nm(value):
    return int(round(value * NM))


def via_pads():
    """Width and height in nm of the Metal1 under a Via1, in both orientations."""
    long_side = nm(rules.V1_a + 2 * rules.V1_c1)
    short_side = nm(rules.V1_a + 2 * rules.V1_c)
    return (long_side, short_side), (short_side, long_side)


def _rectangles(pin):
    result = []
    for x0, y0, x1, y1 in pin:
        box = (nm(x0), nm(y0), nm(x1), nm(y1))
        if box[2] <= box[0] or box[3] <= box[1]:
            raise AccessError("pin rectangle %s has no area" % ((x0, y0, x1, y1),))
        result.append(box)
    if not result:
        raise AccessError("pin has no rectangle")
    return result


def _covered(boxes, x0, x1):
    """The y spans over which x0 to x1 lies wholly inside the union of the boxes."""
    heights = sorted({b[1] for b in boxes} | {b[3] for b in boxes})
    spans = []
    for low, high in zip(heights, heights[1:]):
        pieces = sorted((b[0], b[2]) for b in boxes if b[1] <= low and b[3] >= high)
        reach = x0
        for a, b in pieces:
            if a <= reach:
                reach = max(reach, b)
        if reach < x1:
            continue
        if spans and spans[-1][1] == low:
            spans[-1][1] = high
        else:
            spans.append([low, high])
    return spans


def lands(boxes, x):
    """Whether a Via1 centred on x, in either orientation, lands inside the pin."""
    for width, height in via_pads():
        spans = _covered(boxes, x - width // 2, x + width - width // 2)
        if not any(high - low >= height for low, high in spans):
            return False
    return True


def placements(width):
    """Local x in nm of the Metal2 tracks over a cell, for every offset of the tracks and both ways.

    A row may start anywhere on the layout grid, so the tracks can fall at any grid offset from a cell's
    origin. A flipped cell sees the tracks mirrored about its own middle.
    """
    pitch, extent, step = nm(template.METAL2_PITCH), nm(width), nm(rules.grid)
    result = []
    for offset in range(0, pitch, step):
        tracks = list(range(offset, extent + 1, pitch))
        result.append((offset, "N", tracks))
        result.append((offset, "FN", sorted(extent - x for x in tracks)))
    return result


def missed(pin, width):
    """The placements at which no Metal2 track lands a Via1 on the pin, as (offset in nm, orientation)."""
    boxes = _rectangles(pin)
    return [(offset, orientation) for offset, orientation, tracks in placements(width)
            if not any(lands(boxes, x) for x in tracks)]


def describe(places):
    """Name the first few missed placements and count them all."""
    total = 2 * (nm(template.METAL2_PITCH) // nm(rules.grid))
    names = ["tracks at %.3f um %s" % (offset / NM, orientation) for offset, orientation in places[:3]]
    return "%s (%d of %d placements)" % (", ".join(names), len(places), total)


def fault(pin, width):
    """Say why a pin lacks access at some placement, or return None."""
    places = missed(pin, width)
    if not places:
        return None
    return "no Metal2 track lands a Via1 with %s" % describe(places)


def read_lef(path):
    """Width and the Metal1 pin rectangles by pin of a one-macro LEF."""
    path = Path(path)
    if not path.is_file():
        raise AccessError("LEF %s does not exist" % path)
    width, pins, pin, layer = None, {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        try:
            if words[0] == "SIZE":
                width = float(words[1])
            elif words[0] == "PIN":
                pin, layer = words[1], None
                pins[pin] = []
            elif words[0] == "END" and pin is not None and words[1:] == [pin]:
                pin = None
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT" and pin is not None and layer == "Metal1":
                pins[pin].append(tuple(float(word) for word in words[1:5]))
        except (IndexError, ValueError):
            raise AccessError("line %d of %s cannot be read: %r" % (number, path, line))
    if width is None or not pins:
        raise AccessError("%s holds no SIZE or no PIN" % path)
    return width, pins


def check_lef(path, supplies=("VDD", "VSS")):
    """Return one line for each signal pin of a LEF that a placement leaves without access."""
    width, pins = read_lef(path)
    faults = []
    for name, pin in pins.items():
        if name in supplies:
            continue
        reason = fault(pin, width)
        if reason:
            faults.append("pin %s: %s" % (name, reason))
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.access",
                                     description="Check that a Metal2 track reaches every signal pin at every placement.")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.lef:
        try:
            faults = check_lef(path)
        except AccessError as error:
            print("access: error: %s" % error, file=sys.stderr)
            status = 1
            continue
        for fault in faults:
            print("access: %s: %s" % (path, fault), file=sys.stderr)
        if faults:
            status = 1
        else:
            print("access: %s: every signal pin is reached at every placement" % path)
    return status


if __name__ == "__main__":
    sys.exit(main())

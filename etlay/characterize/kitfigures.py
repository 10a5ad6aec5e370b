"""Committed kit figures against a fresh run."""

from pathlib import Path

from etlay import liberty
from etlay.characterize import run
from etlay.characterize.kit import CharacterizeError

# the kit cells of make kit-figures, as in the Makefile's KIT_CELLS
CELLS = ("sg13g2_buf_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1", "sg13g2_mux4_1")
FOLDER = Path("lib/kit")
# input slew index 2 and load index 2, apart from the entries that the characteriser checks itself
ENTRY = (2, 2)
LIMIT = 0.01
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
INDEX_LIMIT = 1e-5


def path(corner, folder=FOLDER):
    return Path(folder) / ("kit_%s.lib" % corner.label())


def read(corner, folder=FOLDER):
    """The committed Liberty of the kit cells at a corner."""
    file = path(corner, folder)
    try:
        library = liberty.read(file)
    except liberty.LibertyError as error:
        raise CharacterizeError(str(error))
    name = "kit_%s" % corner.label()
    if library.name() != name:
        raise CharacterizeError("%s holds library %s, not %s" % (file, library.name(), name))
    return library


def _close(value, wanted):
    return abs(value - wanted) <= INDEX_LIMIT * abs(wanted)


def committed(library, cell, arc, template, entry=ENTRY):
    """The delays and slews of one arc at one table entry of a committed Liberty, in ns."""
    i, j = entry
    where = "%s arc %s in library %s" % (cell.name, arc.key(), library.name())
    try:
        output = library.one("cell", cell.name).one("pin", cell.output)
        timings = [timing for timing in output.all("timing")
                   if timing.get("related_pin") == arc.related and timing.get("when", "") == arc.when]
        if len(timings) != 1:
            raise CharacterizeError("%s: %d timing groups match, not one" % (where, len(timings)))
        found = {}
        for name in TABLES:
            table = timings[0].one(name)
            slews, loads, rows = table.vector("index_1"), table.vector("index_2"), table.table()
            if (len(slews) != len(template.slews) or len(loads) != len(template.loads) or len(rows) != len(slews)
                    or any(len(row) != len(loads) for row in rows)):
                raise CharacterizeError("%s: %s is not a full %d by %d table"
                                        % (where, name, len(template.slews), len(template.loads)))
            if not (_close(slews[i], template.slews[i]) and _close(loads[j], template.loads[j])):
                raise CharacterizeError("%s: %s has input slew %g ns and load %g pF at entry (%d, %d), not %g and %g"
                                        % (where, name, slews[i], loads[j], i, j, template.slews[i],
                                           template.loads[j]))
            found[name] = rows[i][j]
    except liberty.LibertyError as error:
        raise CharacterizeError("%s: %s" % (where, error))
    return found


def comparisons(simulated, listed, where="the entry"):
    """Each table's simulated and committed figure and their relative difference."""
    rows = []
    for name in TABLES:
        for kind, figures in (("simulated", simulated), ("committed", listed)):
            if name not in figures:
                raise CharacterizeError("%s: the %s figures have no %s" % (where, kind, name))
        if listed[name] <= 0:
            raise CharacterizeError("%s: the committed %s is %g ns" % (where, name, listed[name]))
        rows.append((name, simulated[name], listed[name], simulated[name] / listed[name] - 1))
    return rows


def check(cell, corner, template, library, folder, entry=ENTRY, limit=LIMIT, log=print):
    """Simulate one table entry of every arc of a kit cell and compare it with the committed Liberty.

    Returns the arcs compared and every figure more than limit off.
    """
    i, j = entry
    compared, faults = [], []
    for arc in cell.arcs:
        variants = arc.variants()
        if len(variants) != 1:
            raise CharacterizeError("%s arc %s has %d side states, and its tables keep the slowest"
                                    % (cell.name, arc.key(), len(variants)))

        # read the committed entry first, so that a missing arc fails before any run
        listed = committed(library, cell, arc, template, entry)
        simulated = run.table_entry(cell, variants[0], corner, template, i, j,
                                    Path(folder) / corner.name / cell.name / arc.key())
        compared.append(arc.key())
        where = "%s arc %s at %s" % (cell.name, arc.key(), corner.name)
        for name, ours, theirs, change in comparisons(simulated, listed, where):
            log("kit figures: %s, slew %g ns, load %g pF: %s %.5f ns simulated, %.5f ns committed, %+.2f%%"
                % (where, template.slews[i], template.loads[j], name, ours, theirs, change * 100))
            if abs(change) > limit:
                faults.append("%s: %s is %.5f ns simulated and %.5f ns committed, %+.2f%%"
                              % (where, name, ours, theirs, change * 100))
    return compared, faults

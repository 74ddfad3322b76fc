"""Small SPICE decks shared by the tests."""

from similar_cells import spice

KIT = "ihp-sg13g2"


def operating_point(title, corner, elements, results):
    """A deck that solves one operating point of elements at corner and prints results, each name = expression."""
    setting = spice.CORNERS[corner]
    lines = [f"* {title}", spice.header(KIT, setting["process"], setting["temp"]), *elements, ".control", "op"]
    lines += [f"let {name} = {expression}" for name, expression in results.items()]
    lines += ["print " + " ".join(results), ".endc", ".end", ""]
    return "\n".join(lines)

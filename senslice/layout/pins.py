"""Pin access: Metal1 landings for Via1 on the Metal1/Metal2 track crossings.

The template asks each signal pin to cover at least two crossings of a
Metal1 track (y = 0.42 k) with a Metal2 track (x = 0.24 + 0.48 j), so that a
router reaches it on its grid. lclayout centres vertical wires on gate and
contact columns, which lie halfway between Metal2 tracks, so the finish step
adds short horizontal stubs from a pin to free crossings beside it.
"""

import klayout.db as db

from senslice import slice as template

CROSSINGS_PER_PIN = 2

VIA1_HALF = template.RULES["V1.a"] // 2
LANDING_SIDE = VIA1_HALF + template.RULES["V1.c"]
LANDING_END = VIA1_HALF + template.RULES["V1.c1"]
METAL1_SPACE = template.RULES["M1.b"]
METAL1_WIDTH = template.RULES["M1.a"]
EDGE_KEEP = METAL1_SPACE // 2               # half a space to whatever abuts


def crossings(width: int) -> list:
    xs = range(template.METAL2_OFFSET_X, width, template.METAL2_PITCH_X)
    return [(x, y) for y in template.METAL1_SIGNAL_TRACKS for x in xs]


def landings(x: int, y: int) -> tuple:
    """The two Metal1 landings of a Via1 at (x, y): its end caps across or along."""
    return (db.Box(x - LANDING_END, y - LANDING_SIDE, x + LANDING_END, y + LANDING_SIDE),
            db.Box(x - LANDING_SIDE, y - LANDING_END, x + LANDING_SIDE, y + LANDING_END))


def covered(pin: db.Region, width: int) -> list:
    """The crossings at which the pin's Metal1 holds a whole Via1 landing."""
    return [(x, y) for x, y in crossings(width)
            if any((db.Region(box) - pin).is_empty() for box in landings(x, y))]


def _rule_faults(metal1: db.Region) -> int:
    merged = metal1.merged()
    return merged.space_check(METAL1_SPACE).count() + merged.width_check(METAL1_WIDTH).count()


def _stub(pin: db.Region, x: int, y: int):
    """A horizontal stub from the pin to the landing at (x, y), or None."""
    landing = landings(x, y)[0]
    strip = db.Region(db.Box(-10**6, landing.bottom, 10**6, landing.top))
    reach = (pin & strip)
    if reach.is_empty():
        return None
    # the stub must run over the pin for the landing's full height
    spans = [piece.bbox() for piece in reach.each() if piece.bbox().height() == landing.height()]
    if not spans:
        return None
    nearest = min(spans, key=lambda b: abs(b.center().x - x))
    return db.Box(min(landing.left, nearest.left), landing.bottom, max(landing.right, nearest.right), landing.top)


def add_access(metal1: db.Region, pin: db.Region, width: int, wanted: int = CROSSINGS_PER_PIN) -> list:
    """Stubs that bring the pin to the wanted number of crossings, shortest first.

    A stub is taken only when it keeps M1.b from other nets and from the cell's
    left and right edges, and adds no Metal1 space, notch or width fault.
    """
    pin = pin.merged()
    others = metal1.merged() - pin
    stubs = []
    current = metal1.merged()
    while True:
        reached = set(covered(pin, width))
        if len(reached) >= wanted:
            break
        faults = _rule_faults(current)
        best = None
        for x, y in crossings(width):
            if (x, y) in reached:
                continue
            stub = _stub(pin, x, y)
            if stub is None:
                continue
            if stub.left < EDGE_KEEP or stub.right > width - EDGE_KEEP:
                continue
            if not others.interacting(db.Region(stub.enlarged(METAL1_SPACE - 1, METAL1_SPACE - 1))).is_empty():
                continue
            if _rule_faults(current + db.Region(stub)) > faults:
                continue
            added = (db.Region(stub) - pin).area()
            if best is None or added < best[0]:
                best = (added, stub)
        if best is None:
            break
        stubs.append(best[1])
        pin = (pin + db.Region(best[1])).merged()
        current = (current + db.Region(best[1])).merged()
    return stubs

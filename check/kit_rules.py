#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py   Own measure of LU.b and wide-line space
# ==============================================================================

import argparse
import heapq
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT_TECH   = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "tech")
KIT_LAYERS = os.path.join(KIT_TECH, "sg13g2.lyp")
KIT_RULES  = os.path.join(KIT_TECH, "drc", "rule_decks", "sg13g2_tech_default.json")

TOLERANCE_UM  = 0.001       # latch-up distances, bound to this
SEARCH_FACTOR = 3           # wide-line spaces are searched up to this times the limit
STEP_LIMIT    = 200000      # split steps per latch-up measure
GDS_HEADER    = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYER_NAMES = {
    "activ":       "Activ.drawing",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
    "cont":        "Cont.drawing",
    "ind":         "IND.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal2":      "Metal2.drawing",
    "Metal3":      "Metal3.drawing",
    "Metal4":      "Metal4.drawing",
    "Metal5":      "Metal5.drawing",
    "TopMetal2":   "TopMetal2.drawing",
}

# Each row is one printed figure, the smallest space over its layers. The
# kit's keys give the space, the width bound (key_w) and the run (key_cr).
WIDE_RULES = [
    ("M1.e",      [("Metal1", "M1_e")]),
    ("Mn.e",      [("Metal2", "Mn_e"), ("Metal3", "Mn_e"),
                   ("Metal4", "Mn_e"), ("Metal5", "Mn_e")]),
    ("M1.f/Mn.f", [("Metal1", "M1_f"), ("Metal2", "Mn_f"), ("Metal3", "Mn_f"),
                   ("Metal4", "Mn_f"), ("Metal5", "Mn_f")]),
    ("TM2.bR",    [("TopMetal2", "TM2_bR")]),
]

LATCHUP_KEYS = {"LU.b": "LU_b", "LU.a": "LU_a"}


def read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"can't read layer table {path}: {error}")
    table = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None or source is None:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            table.setdefault(name.strip(), (int(match.group(1)), int(match.group(2))))
    missing = [name for name in LAYER_NAMES.values() if name not in table]
    if missing:
        raise CheckError(f"layer table {path} lacks {', '.join(missing)}")
    return {key: table[name] for key, name in LAYER_NAMES.items()}


def read_rules(path):
    try:
        with open(path, encoding="utf-8") as channel:
            values = json.load(channel)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"can't read rule values {path}: {error}")
    keys = list(LATCHUP_KEYS.values())
    for _, layers in WIDE_RULES:
        for _, key in layers:
            keys += [key, key + "_w", key + "_cr"]
    rules = {}
    for key in keys:
        try:
            rules[key] = float(values[key])
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"rule values {path} lack a number for {key}")
    for rule, layers in WIDE_RULES:
        if len({rules[key] for _, key in layers}) != 1:
            raise CheckError(f"rule values {path} give {rule} more than one space")
    return rules


# ------------------------------------------------------------------------------
# Farthest point of one region from another
# ------------------------------------------------------------------------------

# A target piece is (x0, y0, x1, y1, edges), edges None for a rectangle
def target_pieces(region):
    pieces = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            edges = None
            if not part.is_box():
                points = [(point.x, point.y) for point in part.each_point()]
                edges = list(zip(points, points[1:] + points[:1]))
            pieces.append((box.left, box.bottom, box.right, box.top, edges))
    return pieces


def source_pieces(region):
    pieces = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids():
            pieces.append([(float(point.x), float(point.y)) for point in part.each_point()])
    return pieces


def segment_distance(x, y, start, end):
    (ax, ay), (bx, by) = start, end
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - ax) * dx + (y - ay) * dy) / length))
    return math.hypot(x - ax - t * dx, y - ay - t * dy)


def piece_distance(piece, x, y):
    x0, y0, x1, y1, edges = piece
    dx = max(x0 - x, 0.0, x - x1)
    dy = max(y0 - y, 0.0, y - y1)
    if edges is None:
        return math.hypot(dx, dy)
    if dx == 0.0 and dy == 0.0:
        crosses = [(bx - ax) * (y - ay) - (by - ay) * (x - ax) for (ax, ay), (bx, by) in edges]
        if all(cross >= 0 for cross in crosses) or all(cross <= 0 for cross in crosses):
            return 0.0
    return min(segment_distance(x, y, start, end) for start, end in edges)


def box_gap(points, piece):
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    dx = max(piece[0] - max(xs), 0.0, min(xs) - piece[2])
    dy = max(piece[1] - max(ys), 0.0, min(ys) - piece[3])
    return math.hypot(dx, dy)


# Distance to a convex piece is convex, so its largest value over a convex
# polygon lies on a vertex. The least of those maxima bounds the polygon.
def evaluate(points, candidates, targets):
    bound = math.inf
    nearest = [math.inf] * len(points)
    for index in candidates:
        piece = targets[index]
        far = 0.0
        for k, (x, y) in enumerate(points):
            distance = piece_distance(piece, x, y)
            far = max(far, distance)
            if distance < nearest[k]:
                nearest[k] = distance
        bound = min(bound, far)
    k = max(range(len(points)), key=nearest.__getitem__)
    kept = [index for index in candidates if box_gap(points, targets[index]) <= bound]
    return bound, nearest[k], points[k], kept


def clip(points, axis, value, below):
    result = []
    for k, start in enumerate(points):
        end = points[(k + 1) % len(points)]
        start_in = start[axis] <= value if below else start[axis] >= value
        end_in = end[axis] <= value if below else end[axis] >= value
        if start_in:
            result.append(start)
        if start_in != end_in:
            t = (value - start[axis]) / (end[axis] - start[axis])
            cut = [start[0] + t * (end[0] - start[0]), start[1] + t * (end[1] - start[1])]
            cut[axis] = value
            result.append(tuple(cut))
    unique = []
    for point in result:
        if not unique or point != unique[-1]:
            unique.append(point)
    if len(unique) > 1 and unique[0] == unique[-1]:
        unique.pop()
    return unique if len(unique) >= 3 else None


# Best-first split of the source pieces, until no piece left can beat the
# farthest point found by more than the tolerance
def farthest(sources, targets, tolerance):
    if not targets:
        return math.inf, None
    heap = []
    best, where = -1.0, None
    order = 0

    def push(points, result):
        nonlocal best, where, order
        bound, value, point, kept = result
        if value > best:
            best, where = value, point
        if bound > best + tolerance:
            order += 1
            heapq.heappush(heap, (-bound, order, points, kept))

    everything = list(range(len(targets)))
    for points in sources:
        push(points, evaluate(points, everything, targets))

    steps = 0
    while heap:
        bound, _, points, candidates = heapq.heappop(heap)
        if -bound <= best + tolerance:
            break
        steps += 1
        if steps > STEP_LIMIT:
            raise CheckError(f"latch-up distance not bound within {STEP_LIMIT} split steps")

        # Split across the axis that lowers the children's bound most
        choices = []
        for axis in (0, 1):
            low = min(point[axis] for point in points)
            high = max(point[axis] for point in points)
            if high - low <= 0:
                continue
            middle = (low + high) / 2
            children = [(child, evaluate(child, candidates, targets))
                        for child in (clip(points, axis, middle, True),
                                      clip(points, axis, middle, False)) if child]
            worst = max((result[0] for _, result in children), default=0.0)
            choices.append((worst, low - high, children))
        if choices:
            for child, result in min(choices, key=lambda choice: choice[:2])[2]:
                push(child, result)
    return best, where


# ------------------------------------------------------------------------------
# Measures of one cell
# ------------------------------------------------------------------------------

class Cell:
    def __init__(self, path, layers):
        if not os.path.isfile(path):
            raise CheckError("no such file")
        with open(path, "rb") as channel:
            if channel.read(4) != GDS_HEADER:
                raise CheckError("not a GDS stream (no HEADER record)")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise CheckError(f"can't read GDS: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = " ".join(top.name for top in tops)
            raise CheckError(f"{len(tops)} top cells, expected one ({names})" if tops
                             else "no top cell")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.regions = {}
        for key, pair in layers.items():
            index = self.layout.find_layer(*pair)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[key] = region.merged()

    def dbu_of(self, microns):
        return int(round(microns / self.dbu))


def latchup(cell, rules):
    regions = cell.regions
    activ, psd, nwell, cont = (regions[key] for key in ("activ", "psd", "nwell", "cont"))
    nactiv = activ - (psd + regions["nsd_block"])
    pactiv = activ & psd
    chip = db.Region(cell.top.bbox())
    pwell = chip - regions["pwell_block"] - nwell
    tolerance = TOLERANCE_UM / cell.dbu
    results = []

    # A tap holding no Cont is not counted as a tie, because it is not
    # connected and holds no well or substrate potential. The kit's deck
    # counts every tap, so this is stricter and still fails all it fails.
    nplus = nactiv & pwell
    ptaps = (pactiv & pwell).overlapping(cont)
    if nplus.is_empty():
        results.append(("LU.b", None, "no N+ active outside N-well", None))
    else:
        distance, where = farthest(source_pieces(nplus), target_pieces(ptaps), tolerance)
        results.append(("LU.b", distance, "no ptap holding Cont" if where is None else "N+", where))

    # LU.a ties must lie in the same N-well as the P+ they serve
    pplus = pactiv & nwell
    ntaps = (nactiv & nwell).overlapping(cont)
    if pplus.is_empty():
        results.append(("LU.a", None, "no P+ active in N-well", None))
    else:
        worst, worst_where = -1.0, None
        for well in nwell.each():
            well_region = db.Region(well)
            sources = source_pieces(pplus & well_region)
            if not sources:
                continue
            distance, where = farthest(sources, target_pieces(ntaps & well_region), tolerance)
            if where is None:
                worst, worst_where = math.inf, None
                break
            if distance > worst:
                worst, worst_where = distance, where
        results.append(("LU.a", worst, "no ntap holding Cont in its N-well"
                        if worst_where is None else "P+", worst_where))
    return results


def wide_space(cell, rules, layer, key):
    metal = cell.regions[layer]
    source = metal - cell.regions["ind"] if layer == "TopMetal2" else metal
    half = cell.dbu_of(rules[key + "_w"] / 2)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return None
    search = cell.dbu_of(rules[key] * SEARCH_FACTOR)
    run = cell.dbu_of(rules[key + "_cr"]) + 1

    # Projection pairs only edges that face each other over a common run,
    # which is all that the rule covers, and measures them square across.
    # The separation of the layer from its own wide part skips two lines
    # that are both wide, so the wide part's own space is measured too.
    pairs = metal.separation_check(wide, search, metrics=db.Region.Projection, min_projection=run)
    pairs += wide.space_check(search, metrics=db.Region.Projection, min_projection=run)
    return min(pairs.each(), key=lambda pair: pair.distance(), default=None)


# ------------------------------------------------------------------------------
# Table rows
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:g}"


def point_text(cell, point):
    return f"({point[0] * cell.dbu:.3f}, {point[1] * cell.dbu:.3f})"


def measure(cell, rules):
    rows, notes = [], []

    for rule, distance, what, where in latchup(cell, rules):
        limit = rules[LATCHUP_KEYS[rule]]
        limit_text = f"<= {number(limit)} um"
        if distance is None:
            rows.append((cell.name, rule, f"n/a, {what}", limit_text, "n/a"))
        elif where is None:
            rows.append((cell.name, rule, what, limit_text, "fail"))
        else:
            figure = round(distance * cell.dbu, 3)
            verdict = "fail" if figure > limit else "pass"
            rows.append((cell.name, rule, f"{figure:.3f} um", limit_text, verdict))
            if verdict == "fail":
                notes.append(f"{cell.name}: {rule} {figure:.3f} um at {what} point "
                             f"{point_text(cell, where)}")

    for rule, layers in WIDE_RULES:
        limit = rules[layers[0][1]]
        nearest, nearest_layer = None, None
        for layer, key in layers:
            pair = wide_space(cell, rules, layer, key)
            if pair is not None and (nearest is None or pair.distance() < nearest.distance()):
                nearest, nearest_layer = pair, layer
        limit_text = f">= {number(limit)} um"
        if nearest is None:
            rows.append((cell.name, rule, f"none within {number(limit * SEARCH_FACTOR)} um",
                         limit_text, "pass"))
            continue
        space = nearest.distance()
        verdict = "fail" if space < cell.dbu_of(limit) else "pass"
        figure = f"{space * cell.dbu:.3f} um"
        if len(layers) > 1:
            figure += f" ({nearest_layer})"
        rows.append((cell.name, rule, figure, limit_text, verdict))
        if verdict == "fail":
            centre = nearest.bbox().center()
            notes.append(f"{cell.name}: {rule} {figure} at {point_text(cell, (centre.x, centre.y))}")
    return rows, notes


def print_table(rows):
    header = ("cell", "rule", "figure", "limit", "verdict")
    widths = [max(len(row[k]) for row in rows + [header]) for k in range(len(header))]
    for row in [header] + rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b, LU.a and wide-line space of GDS cells.")
    parser.add_argument("gds", nargs="+", help="GDS file with one top cell")
    parser.add_argument("--layers", default=KIT_LAYERS, help="KLayout layer table (.lyp)")
    parser.add_argument("--rules", default=KIT_RULES, help="kit DRC rule values (.json)")
    arguments = parser.parse_args()

    try:
        layers = read_layers(arguments.layers)
        rules = read_rules(arguments.rules)
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    rows, notes, errors = [], [], 0
    for path in arguments.gds:
        try:
            cell = Cell(path, layers)
            cell_rows, cell_notes = measure(cell, rules)
        except Exception as error:
            rows.append((os.path.basename(path), "-", "not measured", "", "error"))
            print(f"kit_rules: {path}: {error}", file=sys.stderr)
            errors += 1
            continue
        rows += cell_rows
        notes += cell_notes

    print_table(rows)
    failures = sum(row[4] == "fail" for row in rows)
    for note in notes:
        print(note)
    print(f"kit_rules: {len(arguments.gds)} files, violations {failures}, errors {errors}")
    return 1 if failures or errors else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

# SKY130 GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "res": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
CONDUCTORS = ["tap", "licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4"]

TAP_LIMIT = 5.0        # um, farthest point of a gate from a tap of its type
CUT_JOIN = 0.1         # um, cuts closer than twice this are one group
TILE = 5.0             # um, tiles of the empty area
NEIGHBOUR = 1.5        # um, spacing within which a foreign wire counts as a neighbour
OUT_SEARCH = 5.0       # um, reach of the search for out beside an input
SUPPLIES = ("vdd", "vss")


class Layout:
    def __init__(self, path, cell_name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.dbu = self.layout.dbu
        if cell_name is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise ValueError(f"{path} has {len(tops)} top cells; name one with --cell")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(cell_name)
            if self.top is None:
                raise ValueError(f"{path} has no cell {cell_name}")
        self.regions = {name: self.region(*layer) for name, layer in LAYERS.items()}
        for name in ("diff", "poly"):
            if self.regions[name].is_empty():
                raise ValueError(f"{path} has no {name} in cell {self.top.name}")
        self.extract()

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(index))

    def um(self, value):
        return int(round(value / self.dbu))

    # NETS
    # A flat extraction of the conductors, named by every label of the cell and
    # its children. Source and drain are cut from the gate and resistor bodies
    # from their poly, so that no device joins its terminals.
    def extract(self):
        r = self.regions
        conductors = {name: r[name] for name in CONDUCTORS}
        conductors["diff"] = r["diff"] - r["poly"]
        conductors["poly"] = r["poly"] - r["res"]
        conductors["nwell"] = r["nwell"]
        self.l2n = db.LayoutToNetlist(self.top.name, self.dbu)
        self.conductors = conductors
        for name, region in conductors.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(conductors[lower], conductors[upper])
        self.l2n.connect(conductors["diff"], conductors["licon"])
        self.l2n.connect(conductors["poly"], conductors["licon"])
        self.l2n.connect(conductors["nwell"], conductors["tap"])
        for name, layer in LABELS.items():
            texts = self.texts(*layer)
            self.l2n.register(texts, "label_" + name)
            self.l2n.connect(conductors[name], texts)
        self.l2n.extract_netlist()

    def net_at(self, layer, point):
        net = self.l2n.probe_net(self.conductors[layer], point)
        if net is None:
            return "?"
        return net.name or net.expanded_name()

    def net_of(self, layer, polygon):
        return self.net_at(layer, inside_point(polygon))

    # The innermost cell other than a device that holds a point, and the
    # point in that cell's frame. Where the boxes of two blocks overlap, the
    # smaller box holds the point.
    def block_at(self, point):
        cell = self.top
        trans = db.ICplxTrans()
        while True:
            local = trans.inverted() * point
            holders = [instance for instance in cell.each_inst()
                       if not instance.cell.name.startswith("sky130_fd_pr__") and instance.bbox().contains(local)]
            if not holders:
                break
            instance = min(holders, key=lambda holder: holder.bbox().area())
            trans = trans * instance.cplx_trans
            cell = instance.cell
        local = trans.inverted() * point
        return cell.name, (local.x * self.dbu, local.y * self.dbu)


def inside_point(polygon):
    # the centre of the polygon's first trapezoid, which lies inside it
    region = db.Region(polygon)
    for piece in region.decompose_trapezoids():
        return piece.bbox().center()
    return polygon.bbox().center()


def groups(cuts, join):
    return cuts.sized(join).merged().sized(-join)


def array_shape(cuts, dbu):
    xs = sorted({round(c.bbox().center().x * dbu, 3) for c in cuts.each()})
    ys = sorted({round(c.bbox().center().y * dbu, 3) for c in cuts.each()})
    return len(xs), len(ys)


# RISERS
def risers(lay):
    r = lay.regions
    join = lay.um(CUT_JOIN)
    m3 = r["m3"]
    pads = list(groups(r["via2"], join).each())
    rows = []
    for shape in r["m4"].each():
        region = db.Region(shape)
        sites = [site for site in groups(r["via3"] & region, join).each()]
        ends = []
        for site in sorted(sites, key=lambda s: (s.bbox().center().y, s.bbox().center().x)):
            cuts = r["via3"] & db.Region(site)
            nx, ny = array_shape(cuts, lay.dbu)
            landing = m3.interacting(db.Region(site))
            under = [g for g in pads if not (db.Region(g) & landing).is_empty()]
            under_cuts = [(r["via2"] & db.Region(g)).count() for g in under]
            centre = site.bbox().center()
            ends.append({"y": centre.y * lay.dbu, "x": centre.x * lay.dbu, "cuts": cuts.count(),
                         "array": (nx, ny), "via2": under_cuts})
        box = shape.bbox()
        rows.append({"net": lay.net_of("m4", shape), "x": box.center().x * lay.dbu,
                     "y0": box.bottom * lay.dbu, "y1": box.top * lay.dbu,
                     "width": min(box.width(), box.height()) * lay.dbu, "ends": ends})
    rows.sort(key=lambda row: (row["net"], row["x"], row["y0"]))
    return rows


def via2_groups(lay):
    r = lay.regions
    rows = []
    for group in groups(r["via2"], lay.um(CUT_JOIN)).each():
        cuts = r["via2"] & db.Region(group)
        centre = group.bbox().center()
        block, local = lay.block_at(centre)
        rows.append({"net": lay.net_of("via2", next(cuts.each())), "cuts": cuts.count(), "x": centre.x * lay.dbu, "y": centre.y * lay.dbu,
                     "block": block, "local": local})
    rows.sort(key=lambda row: (row["cuts"], row["block"], row["x"], row["y"]))
    return rows


# GATES AND TAPS
# The distance of a gate from the taps is that of its farthest point. The gate
# is searched on a grid of COARSE um, then at FINE um around the best points of
# that grid.
COARSE = 0.1
FINE = 0.01
REFINED = 20


def edges_of(region, dbu):
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for polygon in region.each() for e in polygon.each_edge()]
    return np.array(edges, dtype=float).reshape(-1, 4) * dbu


def distances(points, edges):
    if len(edges) == 0:
        return np.full(len(points), math.inf)
    ax, ay, bx, by = (edges[:, k][None, :] for k in range(4))
    px = points[:, 0:1]
    py = points[:, 1:2]
    dx = bx - ax
    dy = by - ay
    t = np.clip(((px - ax) * dx + (py - ay) * dy) / np.maximum(dx * dx + dy * dy, 1e-12), 0.0, 1.0)
    return np.hypot(px - (ax + t * dx), py - (ay + t * dy)).min(axis=1)


def grid(x0, y0, x1, y1, step):
    xs = np.append(np.arange(x0, x1, step), x1)
    ys = np.append(np.arange(y0, y1, step), y1)
    return np.array(np.meshgrid(xs, ys)).reshape(2, -1).T


def farthest_point(polygon, edges, dbu):
    box = polygon.bbox()
    x0, y0, x1, y1 = (v * dbu for v in (box.left, box.bottom, box.right, box.top))
    if len(edges) == 0:
        return math.inf, ((x0 + x1) / 2, (y0 + y1) / 2)

    # only the edges that can be nearest to some point of the gate
    centre = np.array([[(x0 + x1) / 2, (y0 + y1) / 2]])
    reach = distances(centre, edges)[0] + math.hypot(x1 - x0, y1 - y0)
    ex0 = np.minimum(edges[:, 0], edges[:, 2])
    ex1 = np.maximum(edges[:, 0], edges[:, 2])
    ey0 = np.minimum(edges[:, 1], edges[:, 3])
    ey1 = np.maximum(edges[:, 1], edges[:, 3])
    near = (ex1 >= x0 - reach) & (ex0 <= x1 + reach) & (ey1 >= y0 - reach) & (ey0 <= y1 + reach)
    edges = edges[near]

    def inside(points):
        if polygon.is_box():
            return points
        keep = [polygon.inside(db.Point(int(round(x / dbu)), int(round(y / dbu)))) for x, y in points]
        return points[np.array(keep, dtype=bool)]

    points = inside(grid(x0, y0, x1, y1, COARSE))
    far = distances(points, edges)
    order = np.argsort(-far)[:REFINED]
    candidates = points[order[far[order] >= far.max() - COARSE]]
    best = (-1.0, None)
    for cx, cy in candidates:
        fine = grid(max(x0, cx - COARSE), max(y0, cy - COARSE), min(x1, cx + COARSE), min(y1, cy + COARSE), FINE)
        fine = inside(fine)
        if len(fine) == 0:
            continue
        values = distances(fine, edges)
        k = int(np.argmax(values))
        if values[k] > best[0]:
            best = (float(values[k]), (float(fine[k][0]), float(fine[k][1])))
    return best


def taps(lay):
    r = lay.regions
    contacted = r["tap"].interacting(r["licon"])
    ptap = (contacted & r["psdm"]) - r["nwell"]
    ntap = contacted & r["nsdm"] & r["nwell"]
    keep = lambda region, net: db.Region([p for p in region.each() if lay.net_of("tap", p) == net])
    return {"nfet": keep(ptap, "vss"), "pfet": keep(ntap, "vdd")}


def gate_distances(lay):
    r = lay.regions
    gates = r["poly"] & r["diff"]
    by_type = {"nfet": gates - r["nwell"], "pfet": gates & r["nwell"]}
    tap_regions = taps(lay)
    result = {}
    for kind, region in by_type.items():
        edges = edges_of(tap_regions[kind], lay.dbu)
        rows = []
        for gate in region.each():
            distance, where = farthest_point(gate, edges, lay.dbu)
            centre = gate.bbox().center()
            block, local = lay.block_at(centre)
            rows.append({"distance": distance, "x": centre.x * lay.dbu, "y": centre.y * lay.dbu,
                         "block": block, "local": local,
                         "size": (gate.bbox().width() * lay.dbu, gate.bbox().height() * lay.dbu)})
        rows.sort(key=lambda row: -row["distance"])
        result[kind] = rows
    return result


# TAP RINGS
# Contacts are the mcon groups over a tap. A ring's gaps are the lengths of its
# centre line left between them, each piece of centre line measured as half
# its perimeter less its width.
def tap_rings(lay):
    r = lay.regions
    contact_groups = groups(r["mcon"], lay.um(CUT_JOIN))
    rows = []
    for polygon in r["tap"].each():
        if polygon.holes() == 0:
            continue
        region = db.Region(polygon)
        width = min_width(region, lay)
        thin = lay.um(0.01)
        centre = region.sized(-(lay.um(width) // 2 - thin))
        contacts = contact_groups.interacting(region) & region.sized(lay.um(0.1))
        pieces = centre - contacts
        gaps = sorted(((piece.perimeter() / 2 - 2 * thin) * lay.dbu for piece in pieces.each()),
                      reverse=True)
        box = polygon.bbox()
        block, local = lay.block_at(inside_point(polygon))
        kind = "ntap" if (region & r["nsdm"]).area() > (region & r["psdm"]).area() else "ptap"
        rows.append({"block": block, "kind": kind, "net": lay.net_of("tap", polygon),
                     "box": (box.left * lay.dbu, box.bottom * lay.dbu, box.right * lay.dbu, box.top * lay.dbu),
                     "contacts": contacts.count(), "gap": gaps[0] if gaps else 0.0})
    rows.sort(key=lambda row: (row["block"], row["box"][1], row["box"][0]))
    return rows


def min_width(region, lay):
    # the narrowest side of the ring's rectangles
    sides = [min(piece.bbox().width(), piece.bbox().height()) for piece in region.decompose_convex()]
    return min(sides) * lay.dbu


# BOUNDING BOXES AND EMPTY AREA
def boxes(lay):
    rows = [(lay.top.name, lay.top.dbbox())]
    seen = {lay.top.name}

    def walk(cell):
        for instance in cell.each_inst():
            child = instance.cell
            if child.name.startswith("sky130_fd_pr__") or child.name in seen:
                continue
            seen.add(child.name)
            rows.append((child.name, child.dbbox()))
            walk(child)

    walk(lay.top)
    return rows


def empty_area(lay):
    r = lay.regions
    drawn = r["diff"] + r["tap"] + r["poly"] + r["li"] + r["m1"]
    box = lay.top.bbox()
    tile = lay.um(TILE)
    total = empty = 0
    for x in range(box.left, box.right, tile):
        for y in range(box.bottom, box.top, tile):
            cell = db.Box(x, y, min(x + tile, box.right), min(y + tile, box.top))
            total += 1
            if (drawn & db.Region(cell)).is_empty():
                empty += 1
    rings = db.Region([db.Polygon(list(p.each_point_hull())) for p in r["tap"].each() if p.holes() > 0]).merged()
    outside = (db.Region(box) - rings).area() * lay.dbu ** 2
    return {"tiles": total, "empty": empty, "outside": outside, "area": box.area() * lay.dbu ** 2}


# INPUT WIRES
def wiring(lay, nets):
    rows = []
    for net in nets:
        for layer in ("m2", "m3", "m4"):
            shapes = net_region(lay, layer, net)
            if shapes.is_empty():
                continue
            best = None
            closest_out = None
            out = net_region(lay, layer, "out")
            if not out.is_empty():
                pairs = shapes.separation_check(out, lay.um(OUT_SEARCH), False, db.Metrics.Euclidian)
                if not pairs.is_empty():
                    closest_out = min(pair.distance() for pair in pairs.each()) * lay.dbu
            for other, region in foreign(lay, layer, net):
                pairs = shapes.separation_check(region, lay.um(NEIGHBOUR), False, db.Metrics.Euclidian)
                if pairs.is_empty():
                    continue
                run = sum(pair.first.length() for pair in pairs.each()) * lay.dbu
                gap = min(pair.distance() for pair in pairs.each()) * lay.dbu
                if best is None or run > best[1]:
                    best = (other, run, gap)
            rows.append({"net": net, "layer": layer, "area": shapes.area() * lay.dbu ** 2,
                         "length": wire_length(shapes, lay), "neighbour": best, "out": closest_out})
    return rows


# A net is found by its whole name first, then by one of its labels, because a
# block's port label can name a net of the cell above it (ni carries the inp
# labels of stage 1 and the feedback block).
def find_net(lay, name):
    nets = list(lay.l2n.netlist().circuit_by_name(lay.top.name).each_net())
    for net in nets:
        if (net.name or "") == name:
            return net
    for net in nets:
        if name in (net.name or "").split(","):
            return net
    return None


def net_region(lay, layer, name):
    net = find_net(lay, name)
    if net is None:
        return db.Region()
    return lay.l2n.shapes_of_net(net, lay.conductors[layer], True).merged()


def foreign(lay, layer, name):
    own = find_net(lay, name)
    circuit = lay.l2n.netlist().circuit_by_name(lay.top.name)
    for net in circuit.each_net():
        if own is not None and net.cluster_id == own.cluster_id:
            continue
        region = lay.l2n.shapes_of_net(net, lay.conductors[layer], True)
        if not region.is_empty():
            yield net.name or net.expanded_name(), region


def wire_length(region, lay):
    # the longer sides of the wire's convex pieces, added up
    total = 0.0
    for piece in region.decompose_convex():
        box = piece.bbox()
        total += max(box.width(), box.height())
    return total * lay.dbu


# REPORT
def report(path, cell_name, source):
    lay = Layout(path, cell_name)
    lines = [f"Generated by doc/layout_counts.py from {source}, cell {lay.top.name}.",
             "Do not edit. Rerun the script after make layout.", ""]

    lines += ["BOUNDING BOXES", f"{'cell':<20} {'width um':>9} {'height um':>10} {'area um2':>10}"]
    for name, box in boxes(lay):
        lines.append(f"{name:<20} {box.width():9.2f} {box.height():10.2f} {box.width() * box.height():10.1f}")

    empty = empty_area(lay)
    lines += ["", "EMPTY AREA",
              f"{TILE:g} um tiles with no diffusion, tap, poly, li or metal1: {empty['empty']} of {empty['tiles']}"
              f" ({100.0 * empty['empty'] / empty['tiles']:.1f}%)",
              f"outside every tap ring: {empty['outside']:.1f} of {empty['area']:.1f} um2"
              f" ({100.0 * empty['outside'] / empty['area']:.1f}%)"]

    rows = risers(lay)
    count = sum(max(1, len(row["ends"]) - 1) for row in rows)
    cuts = sum(end["cuts"] for row in rows for end in row["ends"])
    lines += ["", "RISERS",
              f"{count} risers on {len(rows)} metal4 shapes, {cuts} via3 cuts",
              f"{'net':<12} {'x um':>8} {'y0 um':>8} {'y1 um':>8} {'width':>6}  via3 cuts at each end (via2 cuts under it)"]
    for row in rows:
        ends = "  ".join(f"{end['array'][0]}x{end['array'][1]} ({'+'.join(map(str, end['via2'])) or '-'})"
                         for end in row["ends"])
        lines.append(f"{row['net']:<12} {row['x']:8.2f} {row['y0']:8.2f} {row['y1']:8.2f} {row['width']:6.2f}  {ends}")
    signal_pads = [end for row in rows if row["net"] not in SUPPLIES + ("out",)
                   for end in row["ends"] if end["via2"]]
    single = [end for end in signal_pads if min(end["via2"]) < 2]
    lines.append(f"signal riser ends with via2 under them: {len(signal_pads)}, {len(single)} with a single cut")

    groups_rows = via2_groups(lay)
    histogram = {}
    for row in groups_rows:
        histogram[row["cuts"]] = histogram.get(row["cuts"], 0) + 1
    lines += ["", "VIA2 GROUPS",
              f"{len(groups_rows)} groups, {sum(row['cuts'] for row in groups_rows)} cuts",
              "cuts a group: " + ", ".join(f"{k}: {v}" for k, v in sorted(histogram.items()))]
    singles = [row for row in groups_rows if row["cuts"] < 2]
    lines.append(f"single cuts: {len(singles)}")
    for row in singles:
        lines.append(f"  {row['net']:<12} at {row['x']:.3f}, {row['y']:.3f} ({row['block']} {row['local'][0]:.3f}, {row['local'][1]:.3f})")

    lines += ["", "GATES AND TAPS",
              f"farthest point of each gate from a tap of its type (nfet: p-tap on vss, pfet: n-tap on vdd), limit {TAP_LIMIT:g} um"]
    for kind, gates in gate_distances(lay).items():
        over = [row for row in gates if row["distance"] > TAP_LIMIT]
        if not gates:
            lines.append(f"{kind}: no gates")
            continue
        worst = gates[0]
        lines.append(f"{kind}: {len(gates)} gates, {len(over)} over {TAP_LIMIT:g} um, largest {worst['distance']:.2f} um"
                     f" at {worst['x']:.2f}, {worst['y']:.2f} ({worst['block']} {worst['local'][0]:.2f}, {worst['local'][1]:.2f},"
                     f" {worst['size'][0]:.2f} x {worst['size'][1]:.2f} um)")
        for row in over:
            lines.append(f"  {row['distance']:.2f} um at {row['x']:.2f}, {row['y']:.2f} ({row['block']} {row['local'][0]:.2f}, {row['local'][1]:.2f})")

    lines += ["", "TAP RINGS",
              "largest gap between mcon groups along each ring's centre line",
              f"{'block':<16} {'kind':<5} {'net':<5} {'bounding box um':<36} {'contacts':>8} {'gap um':>7}"]
    for row in tap_rings(lay):
        box = "{:.2f} {:.2f} {:.2f} {:.2f}".format(*row["box"])
        lines.append(f"{row['block']:<16} {row['kind']:<5} {row['net']:<5} {box:<36} {row['contacts']:8d} {row['gap']:7.2f}")

    lines += ["", "INPUT WIRES",
              f"metal of each input, its foreign neighbour with the longest run within {NEIGHBOUR:g} um,"
              " and its least spacing to out on the same layer",
              f"{'net':<5} {'layer':<5} {'area um2':>9} {'length um':>10} {'out um':>7}  neighbour"]
    for row in wiring(lay, ("inp", "ni", "inn")):
        neighbour = "-" if row["neighbour"] is None else \
            f"{row['neighbour'][0]}, {row['neighbour'][1]:.2f} um at {row['neighbour'][2]:.2f} um"
        out = f">{OUT_SEARCH:g}" if row["out"] is None else f"{row['out']:.2f}"
        lines.append(f"{row['net']:<5} {row['layer']:<5} {row['area']:9.2f} {row['length']:10.2f} {out:>7}  {neighbour}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Counts of the drawn layout, read from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    parser.add_argument("--out", help="file to write (default: standard output)")
    args = parser.parse_args(argv)
    path = Path(args.gds)
    if not path.is_file():
        print(f"layout_counts.py: {path} does not exist", file=sys.stderr)
        return 1
    try:
        text = report(path, args.cell, path.name)
    except (ValueError, RuntimeError) as error:
        print(f"layout_counts.py: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

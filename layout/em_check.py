#!/usr/bin/env python3
"""Electromigration check of the core's pair wiring: em_check.py GDS [--cell NAME]."""

import argparse
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Limits of the kit's technology LEF (sky130_fd_sc_hd__nom.tlef, layer sections), given there
# for a 90 C junction: average mA a cut, and average and rms mA per um of metal width. The LEF
# has no figure for licon or li1, so those are counted and not judged.
CUT_MA = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
METAL_MA_PER_UM = {"met1": (2.8, 6.1), "met2": (2.8, 6.1), "met3": (6.8, 14.9),
                   "met4": (6.8, 14.9), "met5": (10.17, 22.34)}
DERATE = 0.5    # the 90 C figures halved for a 125 C junction, as the design review takes them

# Pair currents in mA a device, the largest over 3 ns windows of the vco bench's locked deck (run
# mode, and its start point for boost) and boost deck at ss_125C_1v71 on the extracted core, with
# the drains and tank pins probed (run layout-em-sshot). The pin current is the tank's whole current
# through one tank pin. The bus's average is the drains' average, since nothing else on the tank
# nodes draws DC.
CURRENTS = {
    "run": {"drain_avg": 1.827, "drain_rms": 3.451, "drain_peak": 8.342, "pin_rms": 14.626, "pin_peak": 22.499},
    "boost": {"drain_avg": 3.150, "drain_rms": 6.030, "drain_peak": 15.007, "pin_rms": 17.353, "pin_peak": 27.490},
}

STACK = ["mcon", "via1", "via2", "via3"]
STRIP_METALS = ["met1", "met2", "met3"]


class PathError(Exception):
    """A high-current path that the check cannot find in the layout."""


class Nets:
    """Connectivity of the layout from diffusion to metal 5, with nets named by the port labels."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.dbu = layout.dbu
        raw = {name: self.l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}

        # diffusion split by the gates, poly split by resistor bodies, via3 split by the MIM plates
        self.layers = dict(raw)
        derived = {"sd": raw["diff"] - raw["poly"], "wire_poly": raw["poly"] - raw["polyres"],
                   "via3_plain": raw["via3"] - raw["capm"], "via3_plate": raw["via3"] & raw["capm"]}
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.layers[name] = region

        layers = self.layers
        for name in ("sd", "tap", "wire_poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
                     "met3", "via3_plain", "via3_plate", "capm", "met4", "via4", "met5"):
            self.l2n.connect(layers[name])
        for low, cut, high in (("sd", "licon", "li"), ("tap", "licon", "li"), ("wire_poly", "licon", "li"),
                               ("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"),
                               ("met3", "via3_plain", "met4"), ("capm", "via3_plate", "met4"),
                               ("met4", "via4", "met5")):
            self.l2n.connect(layers[low], layers[cut])
            self.l2n.connect(layers[cut], layers[high])
        for metal, spec in LABELS.items():
            text = self.l2n.make_text_layer(layout.layer(*spec), metal + "_label")
            self.l2n.connect(layers[metal], text)

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)

    def shapes(self, net_name, layer):
        net = self.circuit.net_by_name(net_name)
        if net is None:
            raise PathError(f"no net {net_name} in the layout (no label on its metal)")
        if layer == "via3":
            both = self.l2n.shapes_of_net(net, self.layers["via3_plain"], True)
            return both + self.l2n.shapes_of_net(net, self.layers["via3_plate"], True)
        return self.l2n.shapes_of_net(net, self.layers[layer], True)


def narrowest(region, dbu):
    """Narrowest width of a region in any direction, in um."""
    region = region.merged()
    if region.is_empty():
        raise PathError("no metal on the path")
    low, high = 0, max(min(box.width(), box.height()) for box in (p.bbox() for p in region.each())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if region.width_check(middle, False, db.Metrics.Projection).is_empty():
            low = middle
        else:
            high = middle
    return low * dbu


def count(region):
    return region.merged().count()


def column(strip, reach):
    """The box over one strip, up the whole height of the diffusion, where its stack sits."""
    box = strip.bbox()
    return db.Region(db.Box(box.left - 20, reach.bottom - 500, box.right + 20, reach.top + 500))


def fingers_beside(gates, strips):
    """The most fingers that any one strip serves."""
    return max(gates.interacting(db.Region(strip)).count() for strip in strips.each())


def find_pair(nets, tank):
    """The drain strips on TANK, the diffusion that holds them, the fingers beside them and the most
    fingers that one drain strip serves."""
    drains = nets.shapes(tank, "sd").merged()
    if drains.is_empty():
        raise PathError(f"no drain diffusion on {tank}")
    diff = nets.layers["diff"].interacting(drains)
    gates = (diff & nets.layers["poly"]).merged()
    return drains, diff, gates.interacting(drains).count(), fingers_beside(gates, drains)


def cut_rows(path, strips, nets, net, reach, share_ma, extra):
    """One row a cut layer of the per-strip stacks, judged on its weakest strip."""
    rows = []
    for layer in ["licon"] + STACK:
        cuts = nets.shapes(net, layer)
        weakest = min(count(cuts & column(strip, reach)) for strip in strips.each())
        if weakest == 0:
            raise PathError(f"{path}: a strip has no {layer}")
        limit = weakest * CUT_MA[layer] * DERATE if layer in CUT_MA else None
        rows.append((path, f"{layer}, fewest a strip", weakest, limit, share_ma["avg"], "avg"))
    for metal in STRIP_METALS:
        wires = nets.shapes(net, metal)
        width = min(narrowest(wires & column(strip, reach), nets.dbu) for strip in strips.each())
        average, rms = METAL_MA_PER_UM[metal]
        rows.append((path, f"{metal} strip, um", width, width * average * DERATE, share_ma["avg"], "avg"))
        rows.append((path, f"{metal} strip, um", width, width * rms * DERATE, share_ma["rms"], "rms"))
    return rows + extra


def check(layout, currents, cell_name=None):
    """Rows of (path, item, count or width, limit in mA, current in mA, kind)."""
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise PathError(f"no cell {cell_name}")
    nets = Nets(layout, cell)
    worst = {key: max(mode[key] for mode in currents.values()) for key in next(iter(currents.values()))}
    rows = []

    sides = []
    for tank in ("tank_p", "tank_n"):
        drains, diff, fingers, served = find_pair(nets, tank)
        reach = diff.bbox()
        per_strip = {"avg": worst["drain_avg"] * served / fingers, "rms": worst["drain_rms"] * served / fingers}

        # tank bus, via4 onto the drains' met4 collector, the collector itself
        via3 = nets.shapes(tank, "via3") & diff.sized(500)
        collector = nets.shapes(tank, "met4").merged().interacting(via3)
        if collector.is_empty():
            raise PathError(f"{tank}: no met4 over the drains")
        via4 = count(nets.shapes(tank, "via4").interacting(collector))
        if via4 == 0:
            raise PathError(f"{tank}: no via4 between the bus and the drains' met4")
        bus = nets.shapes(tank, "met5").merged().interacting(nets.shapes(tank, "via4").interacting(collector))
        if bus.is_empty():
            raise PathError(f"{tank}: no met5 bus over the drains' met4")
        extra = []
        for metal, region, keys in (("met5", bus, ("drain_avg", "pin_rms")),
                                    ("met4", collector, ("drain_avg", "drain_rms"))):
            width = narrowest(region, nets.dbu)
            average, rms = METAL_MA_PER_UM[metal]
            extra.append((f"{tank} pin to drains", f"{metal}, um", width, width * average * DERATE,
                          worst[keys[0]], "avg"))
            extra.append((f"{tank} pin to drains", f"{metal}, um", width, width * rms * DERATE,
                          worst[keys[1]], "rms"))
        extra.append((f"{tank} pin to drains", "via4", via4, via4 * CUT_MA["via4"] * DERATE,
                      worst["drain_avg"], "avg"))
        rows += cut_rows(f"{tank} drain strips", drains, nets, tank, reach, per_strip, extra)
        sides.append((diff, fingers))

    # A drain strip cut off from its bus takes its fingers out of the count, so every gate of the
    # pair's diffusion must sit beside a drain of one side.
    diff = (sides[0][0] + sides[1][0]).merged()
    gates = (diff & nets.layers["poly"]).merged()
    if gates.count() != sides[0][1] + sides[1][1]:
        raise PathError(f"{gates.count()} fingers in the pair, {sides[0][1]} beside tank_p drains "
                        f"and {sides[1][1]} beside tank_n drains")

    # sources: every strip of the pair's diffusion on vss, each carrying the fingers beside it
    fingers = max(sides[0][1], sides[1][1])
    sources = nets.shapes("vss", "sd").merged().interacting(diff)
    if sources.is_empty():
        raise PathError("no source diffusion of the pair on vss")
    served = fingers_beside(gates, sources)
    per_strip = {"avg": worst["drain_avg"] * served / fingers, "rms": worst["drain_rms"] * served / fingers}
    reach = diff.bbox()
    via3 = nets.shapes("vss", "via3") & diff.sized(500)
    strap = nets.shapes("vss", "met4").merged().interacting(via3)
    if strap.is_empty():
        raise PathError("no met4 strap over the pair's sources")
    width = narrowest(strap, nets.dbu)
    average, rms = METAL_MA_PER_UM["met4"]
    extra = [("sources to vss", "met4 strap, um", width, width * average * DERATE, 2 * worst["drain_avg"], "avg"),
             ("sources to vss", "met4 strap, um", width, width * rms * DERATE, 2 * worst["drain_rms"], "rms")]
    rows += cut_rows("source strips", sources, nets, "vss", reach, per_strip, extra)
    return rows


def report(rows):
    """Print the table; returns the number of rows over their limit."""
    over = 0
    print(f"{'path':<24} {'item':<22} {'count/um':>9} {'limit mA':>9} {'mA':>8} kind  verdict")
    for path, item, amount, limit, current, kind in rows:
        if limit is None:
            verdict = "no kit limit"
            limit_text = "-"
        else:
            verdict = "ok" if current <= limit else "OVER"
            over += current > limit
            limit_text = f"{limit:.3f}"
        amount_text = f"{amount:.3f}" if isinstance(amount, float) else str(amount)
        print(f"{path:<24} {item:<22} {amount_text:>9} {limit_text:>9} {current:8.3f} {kind:<5} {verdict}")
    return over


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="vco_core")
    options = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(options.gds)
        rows = check(layout, CURRENTS, options.cell)
    except (PathError, RuntimeError) as error:
        print(f"em check failed: {error}", file=sys.stderr)
        return 1
    for mode, figures in CURRENTS.items():
        print(f"{mode}: drain {figures['drain_avg']} mA average, {figures['drain_rms']} mA rms, "
              f"{figures['drain_peak']} mA peak; tank pin {figures['pin_rms']} mA rms, {figures['pin_peak']} mA peak")
    over = report(rows)
    print(f"em check: {len(rows)} rows, {over} over the limit")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())

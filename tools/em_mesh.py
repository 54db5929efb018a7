"""Current density in drawn wiring: the nets of a GDS cell as resistive meshes of square tiles and vias."""
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

# KIT LAYERS (GDS layer numbers, datatype 0 drawn, 25 text)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
VIAS = {"Via1": (19, "Metal1", "Metal2"), "Via2": (29, "Metal2", "Metal3"), "Via3": (49, "Metal3", "Metal4"),
        "Via4": (66, "Metal4", "Metal5"), "TopVia1": (125, "Metal5", "TopMetal1")}
TEXT = 25

# LIMITS
# Half of the kit's maximum current densities (11 years at 105 C), the project's rating at 125 C.
# A narrow line is judged per micrometre too, which is stricter than the kit's floor for it.
PER_UM = {"Metal1": 0.5, "Metal2": 1.0, "Metal3": 1.0, "Metal4": 1.0, "Metal5": 1.0, "TopMetal1": 7.5}  # mA/um
# A tile's current per width is averaged over the metal tiles within SMOOTH tiles of it (0.3 um
# square at the 0.1 um pitch), so that a square inner corner's point singularity, which grows
# without bound as the tiles shrink, does not stand in for a line's width.
SMOOTH = 1
PER_VIA = {"Via1": 0.2, "Via2": 0.2, "Via3": 0.2, "Via4": 0.2, "TopVia1": 0.7}  # mA

# A port stands for the wire that continues its strap: the labelled metal within PORT_RADIUS um of
# the label is held at one potential.
PORT_RADIUS = 2.0

# CELLS
# Only these kit cells are wiring; the metal of any other cell instance belongs to its device.
WIRING_CELLS = ("via_stack",)
TOUCH = 50           # dbu
ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


class LayoutError(RuntimeError):
    """A net, port or device that the check expects is missing from the layout."""


def resistances(path=ITF):
    """Sheet resistance of each metal (ohm/sq) and resistance of each via (ohm), from the kit's ITF."""
    text = Path(path).read_text()
    sheet = {m.group(1): float(m.group(2)) for m in re.finditer(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.eE+-]+)", text)}
    cut = {m.group(1): float(m.group(2)) for m in re.finditer(r"VIA\s+(\w+)\s*\{[^}]*RPV=([\d.eE+-]+)", text)}
    missing = [name for name in METALS if name not in sheet] + [name for name in VIAS if name not in cut]
    if missing:
        raise LayoutError(f"no resistance for {', '.join(missing)} in {path}")
    return {name: sheet[name] for name in METALS}, {name: cut[name] for name in VIAS}


def base_name(cell_name):
    return cell_name.split("$")[0]


# READING THE LAYOUT
@dataclass
class Terminal:
    device: str          # instance name, e.g. npn13G2_3
    pin: str             # C, B or E
    layer: str
    region: db.Region    # the device's own terminal metal, in top-cell coordinates
    net: str = ""


@dataclass
class Device:
    name: str
    kind: str
    nx: int
    terminals: dict = field(default_factory=dict)


@dataclass
class Net:
    name: str
    metal: dict          # layer name -> merged Region of wiring
    vias: dict           # via name -> Region of cuts
    labels: list         # (layer name, x, y) in um


@dataclass
class Core:
    dbu: float
    nets: dict
    devices: list


def _flat_region(layout, top, layer_number, skip):
    iterator = top.begin_shapes_rec(layout.layer(layer_number, 0))
    if skip:
        iterator.unselect_cells(skip)
    return db.Region(iterator)


def _npn_terminals(layout, cell, trans, name):
    """The C, B and E metal of one npn13G2 instance: each pin shape (Metal1 or Metal2, datatype 2)
    named by the letter inside it on the device's text layer."""
    letters = []
    nx = 0
    for shape in cell.shapes(layout.layer(63, 0)).each():
        if shape.is_text():
            text = shape.text.string
            if text in ("C", "B", "E"):
                letters.append((text, shape.text.trans.disp))
            found = re.match(r"Ae=(\d+)\*", text)
            if found:
                nx = int(found.group(1))
    terminals = {}
    for layer_name, number in (("Metal1", 8), ("Metal2", 10)):
        metal = db.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged()
        for pin in db.Region(cell.begin_shapes_rec(layout.layer(number, 2))).merged().each():
            inside = [letter for letter, point in letters if pin.inside(point)]
            if len(inside) != 1:
                continue
            # grown a little, so that wiring which only abuts the bar still meets it
            region = metal.interacting(db.Region(pin)).transformed(trans).sized(TOUCH)
            terminals[inside[0]] = Terminal(name, inside[0], layer_name, region)
    if set(terminals) != {"C", "B", "E"} or nx < 1:
        raise LayoutError(f"{name}: could not find its C, B and E metal or its emitter count")
    return nx, terminals


def read_core(path, cell_name="stack_core"):
    """The wiring of cell_name by net (named by its labels) and its npn13G2 devices with the net of
    each terminal. Device cells' own metal is not wiring: it is where a terminal's current enters."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell_name)
    if top is None:
        raise LayoutError(f"no cell {cell_name} in {path}")
    skip = [c.cell_index() for c in layout.each_cell()
            if c.cell_index() != top.cell_index() and base_name(c.name) not in WIRING_CELLS]
    devices = []
    for index, inst in enumerate(top.each_inst()):
        child = inst.cell
        if base_name(child.name) != "npn13G2":
            continue
        name = f"npn13G2_{index}"
        nx, terminals = _npn_terminals(layout, child, inst.trans, name)
        devices.append(Device(name, "npn13G2", nx, terminals))

    # one flat cell of wiring and labels, then its nets
    flat = db.Layout()
    flat.dbu = layout.dbu
    wiring = flat.create_cell("wiring")
    for number in list(METALS.values()) + [v[0] for v in VIAS.values()]:
        wiring.shapes(flat.layer(number, 0)).insert(_flat_region(layout, top, number, skip))
    for number in METALS.values():
        target = wiring.shapes(flat.layer(number, TEXT))
        for shape in top.shapes(layout.layer(number, TEXT)).each():
            if shape.is_text():
                target.insert(shape.text)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, wiring, []))
    metal = {name: l2n.make_layer(flat.layer(number, 0), name) for name, number in METALS.items()}
    cuts = {name: l2n.make_layer(flat.layer(v[0], 0), name) for name, v in VIAS.items()}
    texts = {name: l2n.make_text_layer(flat.layer(number, TEXT), name + "_text") for name, number in METALS.items()}
    for name in METALS:
        l2n.connect(metal[name])
        l2n.connect(metal[name], texts[name])
    for name, (_, low, high) in VIAS.items():
        l2n.connect(cuts[name])
        l2n.connect(metal[low], cuts[name])
        l2n.connect(cuts[name], metal[high])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("wiring")

    labels = {}
    for name, number in METALS.items():
        for shape in wiring.shapes(flat.layer(number, TEXT)).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((name, shape.text.x * flat.dbu, shape.text.y * flat.dbu))
    nets = {}
    for net in circuit.each_net():
        if not net.name or net.name.startswith("$"):
            continue
        names = net.name.split(",")
        regions = {n: l2n.shapes_of_net(net, metal[n], True).merged() for n in METALS}
        vias = {n: l2n.shapes_of_net(net, cuts[n], True) for n in VIAS}
        found = Net(names[0], {n: r for n, r in regions.items() if not r.is_empty()},
                    {n: r for n, r in vias.items() if not r.is_empty()},
                    [label for n in names for label in labels.get(n, [])])
        for n in names:
            if n in nets:
                raise LayoutError(f"net {n} is drawn in pieces that do not touch")
            nets[n] = found

    # the net of each device terminal: the wiring that overlaps its metal on the same layer
    for device in devices:
        for terminal in device.terminals.values():
            touching = [n for n, net in nets.items() if terminal.layer in net.metal
                        and not (net.metal[terminal.layer] & terminal.region).is_empty()]
            touching = sorted(set(nets[n].name for n in touching))
            if len(touching) != 1:
                raise LayoutError(f"{device.name} {terminal.pin}: touches {touching or 'no labelled net'}")
            terminal.net = touching[0]
    return Core(flat.dbu, nets, devices)


def check_nets(core, wanted, ports=()):
    """Fails unless every wanted net is drawn and named, and every port has a label on its metal."""
    missing = sorted(set(wanted) - set(core.nets))
    if missing:
        raise LayoutError(f"nets not found in the layout: {' '.join(missing)}")
    unlabelled = [port for port in ports if not core.nets[port].labels]
    if unlabelled:
        raise LayoutError(f"ports without a label: {' '.join(unlabelled)}")


# THE MESH
@dataclass
class Result:
    net: str
    worst: dict          # layer or via name -> (ratio, x, y)
    via_counts: dict     # via name -> count
    terminal_mv: dict    # terminal key -> mean potential against the port (mV)
    port_ma: float       # current that leaves at the reference
    nodes: int


def _local_mean(values, present, half):
    """Mean of values over the metal tiles within half tiles each way of every tile."""
    total = np.zeros_like(values)
    count = np.zeros_like(values)
    ny, nx = values.shape
    for dy in range(-half, half + 1):
        for dx in range(-half, half + 1):
            ys = slice(max(dy, 0), ny + min(dy, 0))
            xs = slice(max(dx, 0), nx + min(dx, 0))
            yt = slice(max(-dy, 0), ny + min(-dy, 0))
            xt = slice(max(-dx, 0), nx + min(-dx, 0))
            total[yt, xt] += np.where(present[ys, xs], values[ys, xs], 0.0)
            count[yt, xt] += present[ys, xs]
    return np.where(present, total / np.maximum(count, 1), 0.0)


class _Grid:
    """Tiles of one layer's region: a tile is metal when at least half of it is covered."""

    def __init__(self, region, pitch, origin, shape, dbu):
        step = round(pitch / dbu)
        area = region.rasterize(db.Point(*origin), db.Vector(step, step), db.Vector(step, step), shape[0], shape[1])
        self.fill = np.array(area, dtype=float) / (step * step)     # [row (y), column (x)]
        self.present = self.fill >= 0.5
        self.index = -np.ones(self.present.shape, dtype=np.int64)


def solve_net(net, injections, pitch=0.1, dbu=0.001, port_radius=PORT_RADIUS, sheet=None, cut=None, reference=None):
    """Currents in one net's wiring.

    injections: (key, layer, Region, mA) for each device terminal, positive into the net, spread
    over the net's tiles on that layer that overlap the terminal's metal. The net's labels are its
    port: the tiles of the labelled layer within port_radius of a label are held at 0 V. A net with
    no label is referred to one tile at the middle of the terminal named by reference.
    """
    if sheet is None or cut is None:
        sheet, cut = resistances()
    layers = [name for name in METALS if name in net.metal]
    box = db.Region()
    for name in layers:
        box += net.metal[name]
    bbox = box.bbox()
    step = round(pitch / dbu)
    origin = (bbox.left - step, bbox.bottom - step)
    shape = (bbox.width() // step + 3, bbox.height() // step + 3)
    grids = {name: _Grid(net.metal[name], pitch, origin, shape, dbu) for name in layers}

    # NODES
    count = 0
    for name in layers:
        grid = grids[name]
        n = int(grid.present.sum())
        grid.index[grid.present] = np.arange(count, count + n)
        count += n
    rows, cols, values = [], [], []

    def couple(a, b, g):
        a, b, g = np.atleast_1d(a), np.atleast_1d(b), np.broadcast_to(np.atleast_1d(g), np.shape(np.atleast_1d(a))).astype(float)
        rows.extend([a, b, a, b])
        cols.extend([a, b, b, a])
        values.extend([g, g, -g, -g])

    # LATERAL CONDUCTANCE (square tiles: one over the sheet resistance)
    for name in layers:
        grid, g = grids[name], 1.0 / sheet[name]
        idx = grid.index
        for a, b in ((idx[:, :-1], idx[:, 1:]), (idx[:-1, :], idx[1:, :])):
            both = (a >= 0) & (b >= 0)
            couple(a[both], b[both], g)

    def tiles_under(poly_box, grid):
        """Tiles under a box, with the share of the box each covers."""
        x0 = (poly_box.left - origin[0]) / step
        x1 = (poly_box.right - origin[0]) / step
        y0 = (poly_box.bottom - origin[1]) / step
        y1 = (poly_box.top - origin[1]) / step
        found = []
        for iy in range(int(math.floor(y0)), int(math.ceil(y1))):
            for ix in range(int(math.floor(x0)), int(math.ceil(x1))):
                share = (min(x1, ix + 1) - max(x0, ix)) * (min(y1, iy + 1) - max(y0, iy))
                if share > 0 and 0 <= iy < grid.index.shape[0] and 0 <= ix < grid.index.shape[1]:
                    found.append((iy, ix, share))
        total = sum(s for _, _, s in found)
        return [(iy, ix, s / total) for iy, ix, s in found] if total else []

    def nearest(grid, iy, ix):
        """The nearest metal tile, within two tiles."""
        best = None
        for dy in range(-2, 3):
            for dx in range(-2, 3):
                y, x = iy + dy, ix + dx
                if 0 <= y < grid.index.shape[0] and 0 <= x < grid.index.shape[1] and grid.index[y, x] >= 0:
                    d = dx * dx + dy * dy
                    if best is None or d < best[0]:
                        best = (d, grid.index[y, x])
        return None if best is None else int(best[1])

    # VIAS: each cut's conductance shared among the tiles it covers, on both of its metals
    via_links = {}
    via_counts = {}
    for name, region in net.vias.items():
        _, low, high = VIAS[name]
        links = []
        for polygon in region.each():
            pb = polygon.bbox()
            parts = []
            for iy, ix, share in tiles_under(pb, grids.get(low) or grids[high]):
                a = nearest(grids[low], iy, ix) if low in grids else None
                b = nearest(grids[high], iy, ix) if high in grids else None
                if a is not None and b is not None:
                    parts.append((a, b, share / cut[name]))
                    couple(a, b, share / cut[name])
            if parts:                        # a cut with no metal of the net on one side carries nothing
                links.append((parts, pb.center()))
        via_links[name] = links
        via_counts[name] = len(links)

    matrix = sparse.csr_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(cols))), shape=(count, count))
    current = np.zeros(count)

    # TERMINALS
    places = {}
    for key, layer, region, ma in injections:
        if layer not in grids:
            raise LayoutError(f"{net.name}: {key} on {layer}, where the net has no wiring")
        grid = grids[layer]
        overlap = region & net.metal[layer]
        tiles = []
        for polygon in overlap.each():
            for iy, ix, _ in tiles_under(polygon.bbox(), grid):
                node = grid.index[iy, ix]
                if node >= 0:
                    tiles.append(int(node))
        tiles = sorted(set(tiles))
        if not tiles:
            raise LayoutError(f"{net.name}: {key} meets no tile of the net's {layer}")
        current[tiles] += ma / len(tiles)
        places[key] = tiles

    # REFERENCE
    fixed = []
    for layer, x, y in net.labels:
        grid = grids.get(layer)
        if grid is None:
            continue
        ys, xs = np.nonzero(grid.index >= 0)
        cx = (origin[0] + (xs + 0.5) * step) * dbu
        cy = (origin[1] + (ys + 0.5) * step) * dbu
        near = (cx - x) ** 2 + (cy - y) ** 2 <= port_radius ** 2
        fixed += [int(n) for n in grid.index[ys[near], xs[near]]]
    if not fixed:
        if reference is None or reference not in places:
            raise LayoutError(f"{net.name}: no port tile near its label and no reference terminal")
        tiles = places[reference]
        fixed = [tiles[len(tiles) // 2]]
    fixed = np.array(sorted(set(fixed)))

    # pieces of metal cut off from the reference (a raster gap or a dead end) carry no current
    _, component = csgraph.connected_components(matrix, directed=False)
    live = np.isin(component, component[fixed])
    stranded = (~live) & (np.abs(current) > 0)
    if stranded.any():
        raise LayoutError(f"{net.name}: a terminal's tiles are not joined to the port in the mesh")

    free = np.nonzero(live & ~np.isin(np.arange(count), fixed))[0]
    voltage = np.zeros(count)
    if len(free):
        sub = matrix[free][:, free].tocsc()
        voltage[free] = linalg.spsolve(sub, current[free])
    port_ma = float(-(matrix @ voltage)[fixed].sum() + current[fixed].sum())

    # CURRENT PER WIDTH: the mean of the flows through a tile's two opposite edges
    worst = {}
    for name in layers:
        grid, g = grids[name], 1.0 / sheet[name]
        idx = grid.index
        v = np.where(idx >= 0, voltage[np.maximum(idx, 0)], 0.0)
        flow_x = np.zeros((idx.shape[0], idx.shape[1] + 1))
        flow_y = np.zeros((idx.shape[0] + 1, idx.shape[1]))
        both_x = (idx[:, :-1] >= 0) & (idx[:, 1:] >= 0)
        both_y = (idx[:-1, :] >= 0) & (idx[1:, :] >= 0)
        flow_x[:, 1:-1] = np.where(both_x, (v[:, :-1] - v[:, 1:]) * g, 0.0)
        flow_y[1:-1, :] = np.where(both_y, (v[:-1, :] - v[1:, :]) * g, 0.0)
        jx = (flow_x[:, :-1] + flow_x[:, 1:]) / 2 / pitch
        jy = (flow_y[:-1, :] + flow_y[1:, :]) / 2 / pitch
        density = np.where(idx >= 0, np.hypot(jx, jy), 0.0)
        ratio = _local_mean(density, idx >= 0, SMOOTH) / PER_UM[name]
        iy, ix = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
        worst[name] = (float(ratio[iy, ix]), (origin[0] + (ix + 0.5) * step) * dbu, (origin[1] + (iy + 0.5) * step) * dbu)
    for name, links in via_links.items():
        best = (0.0, 0.0, 0.0)
        for parts, centre in links:
            amps = abs(sum(g * (voltage[a] - voltage[b]) for a, b, g in parts))
            if amps / PER_VIA[name] > best[0]:
                best = (amps / PER_VIA[name], centre.x * dbu, centre.y * dbu)
        worst[name] = best

    terminal_mv = {key: float(voltage[tiles].mean()) for key, tiles in places.items()}
    return Result(net.name, worst, via_counts, terminal_mv, port_ma, count)

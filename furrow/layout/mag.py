# ----------------------------------------------------------------------------
# mag.py: Magic .mag text from drawn shapes
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from . import rules

TIMESTAMP = 1766102400

# Magic planes: a contact tile stands alone in every plane it joins
PLANE_ORDER = [
    "nwell", "pwell",
    "scnmos", "scpmoshvt", "scpmos", "nmoslvt",
    "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont",
    "locali", "viali", "metal1",
]


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def gap(self, other):
        """Spacing as Magic measures it: the larger of the x and y gaps."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return max(dx, dy)

    def contains(self, other):
        return (self.x0 <= other.x0 and other.x1 <= self.x1
                and self.y0 <= other.y0 and other.y1 <= self.y1)

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


@dataclass(frozen=True)
class Label:
    layer: str
    rect: Rect
    text: str
    port: int = 0
    use: str = ""
    direction: str = ""


def _raster(shapes):
    xs = sorted({v for _, r in shapes for v in (r.x0, r.x1)})
    ys = sorted({v for _, r in shapes for v in (r.y0, r.y1)})
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    grid = {}
    for kind, rect in shapes:
        for i in range(xi[rect.x0], xi[rect.x1]):
            for j in range(yi[rect.y0], yi[rect.y1]):
                grid.setdefault((i, j), set()).add(kind)
    return xs, ys, grid


def _strips(xs, ys, cells):
    """Maximal horizontal strips, then merged upward where equal."""
    rows = {}
    for (i, j) in sorted(cells, key=lambda c: (c[1], c[0])):
        run = rows.setdefault(j, [])
        if run and run[-1][1] == i:
            run[-1][1] = i + 1
        else:
            run.append([i, i + 1])
    rects = []
    open_runs = {}
    for j in range(len(ys)):
        current = {tuple(run) for run in rows.get(j, [])}
        for run in list(open_runs):
            if run not in current:
                start = open_runs.pop(run)
                rects.append(Rect(xs[run[0]], ys[start], xs[run[1]], ys[j]))
        for run in sorted(current):
            open_runs.setdefault(run, j)
    return rects


def compose(drawn):
    """Drawn layers to Magic types; drawn is a list of (layer, Rect, extra)."""
    by_plane = {"active": [], "li": [], "met1": [], "well": []}
    for layer, rect, extra in drawn:
        if layer in ("ndiff", "pdiff", "poly", "licon", "gate"):
            kind = (layer, extra) if layer == "gate" else layer
            by_plane["active"].append((kind, rect))
        elif layer in ("li", "mcon"):
            by_plane["li"].append((layer, rect))
        elif layer == "met1":
            by_plane["met1"].append((layer, rect))
        elif layer in ("nwell", "pwell"):
            by_plane["well"].append((layer, rect))
        else:
            raise ValueError(f"no plane for layer {layer}")
    if by_plane["li"]:
        by_plane["li"].extend(("mcon_m1", r) for k, r in list(by_plane["li"]) if k == "mcon")

    typed = {}

    def put(kind, xs, ys, cell):
        typed.setdefault(kind, []).append(cell)

    contact_cells = {}
    if by_plane["active"]:
        xs, ys, grid = _raster(by_plane["active"])
        cells = {}
        for cell, kinds in grid.items():
            if "licon" in kinds:
                if "ndiff" in kinds:
                    kind = "ndiffc"
                elif "pdiff" in kinds:
                    kind = "pdiffc"
                elif "poly" in kinds:
                    kind = "polycont"
                else:
                    raise ValueError("licon on neither diffusion nor poly")
            else:
                gates = sorted(k[1] for k in kinds if isinstance(k, tuple))
                if gates:
                    kind = gates[0]
                elif "ndiff" in kinds:
                    kind = "ndiff"
                elif "pdiff" in kinds:
                    kind = "pdiff"
                else:
                    kind = "poly"
            cells.setdefault(kind, set()).add(cell)
        for kind, group in cells.items():
            typed[kind] = _strips(xs, ys, group)
            if kind in ("ndiffc", "pdiffc", "polycont"):
                contact_cells[kind] = typed[kind]

    contacts = [r for group in contact_cells.values() for r in group]
    li_shapes = [(k, r) for k, r in by_plane["li"] if k in ("li", "mcon")]
    li_shapes += [("licon", r) for r in contacts]
    if li_shapes:
        xs, ys, grid = _raster(li_shapes)
        li_cells, via_cells = set(), set()
        for cell, kinds in grid.items():
            if "licon" in kinds:
                if "mcon" in kinds:
                    via_cells.add(cell)
                continue
            if "mcon" in kinds:
                via_cells.add(cell)
            elif "li" in kinds:
                li_cells.add(cell)
        typed["locali"] = _strips(xs, ys, li_cells)
        typed["viali"] = _strips(xs, ys, via_cells)

    vias = typed.get("viali", [])
    m1 = [("met1", r) for _, r in by_plane["met1"]] + [("via", r) for r in vias]
    if by_plane["met1"]:
        xs, ys, grid = _raster(m1)
        typed["metal1"] = _strips(xs, ys, {c for c, k in grid.items() if "via" not in k})

    for layer in ("nwell", "pwell"):
        group = [("w", r) for k, r in by_plane["well"] if k == layer]
        if group:
            xs, ys, grid = _raster(group)
            typed[layer] = _strips(xs, ys, set(grid))
    return typed


def write(drawn, labels, width, properties=None):
    typed = compose(drawn)
    unknown = set(typed) - set(PLANE_ORDER)
    if unknown:
        raise ValueError(f"types outside the writer's list: {sorted(unknown)}")
    out = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {TIMESTAMP}"]
    for kind in PLANE_ORDER:
        rects = sorted(typed.get(kind, []), key=lambda r: (r.y0, r.x0, r.y1, r.x1))
        if not rects:
            continue
        out.append(f"<< {kind} >>")
        out.extend(f"rect {r.x0} {r.y0} {r.x1} {r.y1}" for r in rects)
    out.append("<< labels >>")
    for label in sorted(labels, key=lambda l: (l.port or 999, l.text, l.rect.y0, l.rect.x0)):
        r = label.rect
        if label.port:
            out.append(f"flabel {label.layer} s {r.x0} {r.y0} {r.x1} {r.y1} 0 FreeSans 200 0 0 0 {label.text}")
            out.append(f"port {label.port} nsew {label.use} {label.direction}".rstrip())
        else:
            out.append(f"rlabel {label.layer} s {r.x0} {r.y0} {r.x1} {r.y1} 0 {label.text}")
    out.append("<< properties >>")
    out.append(f"string FIXED_BBOX 0 0 {width} {rules.HEIGHT}")
    for key, value in (properties or {}).items():
        out.append(f"string {key} {value}")
    out.append("<< end >>")
    return "\n".join(out) + "\n"

"""rppd resistor"""

from dataclasses import dataclass

import klayout.db as kdb

from bagstrand import netlist, tech as techmodule
from bagstrand.primitives import ring as ringmodule
from bagstrand.primitives.mos import Rules, contact_row, draw_tie
from bagstrand.primitives.parameters import ParameterError, check_length
from bagstrand.shapes import Cell, Drawing, name_text, nm, snap_down, snap_up

RINGS = ("none", "substrate")
MAX_SEGMENTS = 40


def minimum_width(tech):
    return tech.rule("Rppd_a")


def minimum_length(tech):
    """Shortest salicide block over the body"""
    return tech.rule("Rppd_e")


def cell_name(w, l, segments):
    return f"resistor_w{name_text(w)}_l{name_text(l)}_s{segments}"


def _check(w, l, segments, tech):
    if not isinstance(segments, int) or isinstance(segments, bool) or not 1 <= segments <= MAX_SEGMENTS:
        raise ParameterError(f"segments = {segments!r} is out of range: a whole number from 1 to {MAX_SEGMENTS}")
    check_length("w", w, minimum_width(tech), tech, limit=" for rppd (Rppd.a)")
    check_length("l", l, minimum_length(tech), tech, limit=" for rppd (Rppd.e)")


def _check_ring(ring, ring_width):
    if ring == "nwell":
        raise ParameterError("ring 'nwell' is refused: the rppd lies on field oxide over the p substrate, "
                             "which an n-well ring does not tie; use 'substrate'")
    if ring not in RINGS:
        raise ParameterError(f"ring {ring!r} is unknown: use one of {', '.join(RINGS)}")
    if ring == "none" and ring_width is not None:
        raise ParameterError(f"ring_width = {ring_width!r} is given without a ring")


class _Rules:
    """Rule values of the resistor cell, in nm"""

    def __init__(self, tech):
        def r(name):
            return nm(tech.rule(name))

        self.grid = nm(tech.grid)
        self.cont = r("Cnt_a")
        self.cont_space = r("Cnt_b")
        self.activ_cont = r("Cnt_c")
        self.poly_cont = r("Cnt_d")
        self.poly_space = r("Gat_b")
        self.block_cont = r("Rppd_c")
        self.block_over = r("Sal_c")
        self.tgo_activ = r("TGO_a")
        self.psd_activ = r("pSD_c1")
        self.m1_width = r("M1_a")
        self.m1_endcap = r("M1_c1")
        self.m1_space = r("M1_e")
        self.via = r("V1_a")
        self.m2_area = round(tech.rule("Mn_d") * 1e6)

        # Let pSD and EXTBlock share one box around the poly that also holds the salicide block
        self.enclosure = max(r("Rppd_b"), r("Rppd_d"), self.block_over)
        self.implant_space = max(r("pSD_b"), r("EXTB_c"))

        # The settings hold no Metal2 endcap on Via1, and the deck fixes it at the Metal1 endcap value
        self.via_landing = self.via // 2 + r("V1_c1")

        # Keep half of each spacing inside the boundary
        self.half_activ = r("Act_b") // 2
        self.half_poly = snap_up(r("Gat_b") / 2, self.grid)
        self.half_psd = snap_up(r("pSD_b") / 2, self.grid)
        self.half_extblock = snap_up(r("EXTB_b") / 2, self.grid)
        self.half_block = snap_up(r("Sal_b") / 2, self.grid)
        self.half_m1 = snap_up(r("M1_e") / 2, self.grid)
        self.half_m2 = snap_up(r("Mn_e") / 2, self.grid)

        # Derive the head and the strip space
        self.head = self.poly_cont + self.cont + self.block_cont
        self.bar_inset = self.poly_cont - self.m1_endcap
        self.strip_space = max(self.poly_space, self.m1_space - 2 * self.bar_inset,
                               self.cont_space - 2 * self.poly_cont)
        self.rail = self.cont + 2 * self.activ_cont


@dataclass
class Terminal:
    """A pin stub on Metal2 from the via on a head to a grid point"""
    name: str
    via: kdb.Point
    pin: kdb.Point
    stub: kdb.Box


@dataclass
class Plan:
    """Resistor geometry in nm, before drawing"""
    width: int
    height: int
    strip_left: list
    strip_width: int
    poly_bottom: int
    body_bottom: int
    body_top: int
    poly_top: int
    contact_y: dict
    rail_y: int
    tap_margin: int
    joins: dict
    terminals: list
    body_pin_x: int


def _joins(segments):
    """Strip pairs joined at each end, counting the left dummy as strip 0"""
    pairs = {"bottom": [], "top": []}
    for strip in range(1, segments):
        pairs["top" if strip % 2 else "bottom"].append((strip, strip + 1))
    return pairs


def _stub(name, x, y, end, rules, grid_x, grid_y):
    """Metal2 from a via at (x, y) out to the grid point beyond the head"""
    column = x // grid_x * grid_x if name == "PLUS" else snap_up(x, grid_x)
    row = snap_down(y, grid_y) if end == "bottom" else snap_up(y, grid_y)
    half = rules.via_landing
    left, right = min(x, column) - half, max(x, column) + half
    bottom, top = min(y, row) - half, max(y, row) + half

    # Grow toward the body to the least Metal2 area
    short = snap_up(rules.m2_area / (right - left), rules.grid) - (top - bottom)
    if short > 0 and end == "bottom":
        top += short
    elif short > 0:
        bottom -= short
    return Terminal(name, kdb.Point(x, y), kdb.Point(column, row), kdb.Box(left, bottom, right, top))


def plan(w, l, segments, tech):
    """Place strips, heads, tie and pins of a resistor of segments strips w by l um"""
    rules = _Rules(tech)
    grid_x, grid_y = nm(tech.grid_x), nm(tech.grid_y)
    width, length = nm(w), nm(l)
    strips = segments + 2

    # Stack the tie, the heads and the bodies from the bottom
    tap_margin = max(rules.half_activ, rules.tgo_activ, rules.half_psd + rules.psd_activ)
    rail_y = snap_up(tap_margin + rules.rail / 2, grid_y)
    rail_top = rail_y + rules.rail // 2
    poly_bottom = snap_up(max(rail_top + rules.psd_activ + rules.implant_space + rules.enclosure,
                              rail_top + rules.m1_space - rules.bar_inset), rules.grid)
    body_bottom = poly_bottom + rules.head
    body_top = body_bottom + length
    poly_top = body_top + rules.head
    half_cont = rules.cont // 2
    contact_y = {"bottom": poly_bottom + rules.poly_cont + half_cont, "top": poly_top - rules.poly_cont - half_cont}

    # Spread the strips across the width
    row = strips * width + (strips - 1) * rules.strip_space
    margin = max(rules.half_block + rules.block_over, rules.half_psd + rules.enclosure,
                 rules.half_extblock + rules.enclosure, rules.half_poly)
    cell_width = snap_up(row + 2 * margin, grid_x)
    first = snap_down((cell_width - row) / 2, rules.grid)
    strip_left = [first + index * (width + rules.strip_space) for index in range(strips)]

    # Lead PLUS and MINUS out on Metal2 from the free heads of the end strips
    middle = snap_down(width / 2, rules.grid)
    minus_end = "top" if segments % 2 else "bottom"
    terminals = [_stub("PLUS", strip_left[1] + middle, contact_y["bottom"], "bottom", rules, grid_x, grid_y),
                 _stub("MINUS", strip_left[segments] + middle, contact_y[minus_end], minus_end, rules, grid_x,
                       grid_y)]

    # Close the top above the implant, the head bars and the stubs
    bar_top = contact_y["top"] + half_cont + rules.m1_endcap
    top = max(poly_top + rules.enclosure + max(rules.half_psd, rules.half_extblock),
              bar_top + rules.half_m1, max(terminal.stub.top for terminal in terminals) + rules.half_m2)
    height = snap_up(top, grid_y)

    body_pin_x = max(grid_x, min(cell_width - grid_x, (cell_width // 2 + grid_x // 2) // grid_x * grid_x))
    return Plan(cell_width, height, strip_left, width, poly_bottom, body_bottom, body_top, poly_top, contact_y,
                rail_y, tap_margin, _joins(segments), terminals, body_pin_x)


def resistor(w, l, segments, ring="none", *, ring_width=None, tech=None):
    """rppd strips in series, with a dummy strip at each end, in a substrate ring if asked"""
    tech = tech or techmodule.load()
    _check(w, l, segments, tech)
    _check_ring(ring, ring_width)
    device = _device(w, l, segments, tech)
    if ring == "none":
        return device

    # Label the ring B, since it ties the same substrate as the strip tie
    return ringmodule.ringed(device, ring, ring_width, "B", tech=tech)


def _device(w, l, segments, tech):
    """The strips, the dummies and the substrate tie, without a ring"""
    rules = _Rules(tech)
    geometry = plan(w, l, segments, tech)
    name = cell_name(w, l, segments)
    draw = Drawing(name, tech)
    width, height = geometry.width, geometry.height
    strip_width = geometry.strip_width
    first, last = geometry.strip_left[0], geometry.strip_left[-1] + strip_width

    # Draw the boundary, the thick oxide and the resistor marks
    draw.box("boundary", 0, 0, width, height)
    draw.box("thickgateox", 0, 0, width, height)
    grow = rules.enclosure
    for layer in ("psd", "extblock"):
        draw.box(layer, first - grow, geometry.poly_bottom - grow, last + grow, geometry.poly_top + grow)
    draw.box("salblock", first - rules.block_over, geometry.body_bottom, last + rules.block_over, geometry.body_top)

    # Draw each strip, its body on PolyRes and its heads on GatPoly
    half_cont = rules.cont // 2
    for left in geometry.strip_left:
        right = left + strip_width
        draw.box("polyres", left, geometry.body_bottom, right, geometry.body_top)
        draw.box("gatpoly", left, geometry.poly_bottom, right, geometry.body_bottom)
        draw.box("gatpoly", left, geometry.body_top, right, geometry.poly_top)
        for y in geometry.contact_y.values():
            for x in contact_row(left + rules.poly_cont, right - rules.poly_cont, rules.cont, rules.cont_space,
                                  rules.grid):
                draw.box("cont", x, y - half_cont, x + rules.cont, y + half_cont)

    # Join the strips at alternate ends and tie the dummy heads out to the risers
    bar_half = half_cont + rules.m1_endcap
    riser_left = (rules.half_m1, rules.half_m1 + rules.m1_width)
    riser_right = (width - rules.half_m1 - rules.m1_width, width - rules.half_m1)
    dummies = (0, len(geometry.strip_left) - 1)
    for end, y in geometry.contact_y.items():
        joined = {strip for pair in geometry.joins[end] for strip in pair}
        spans = list(geometry.joins[end])
        spans += [(strip, strip) for strip in range(len(geometry.strip_left)) if strip not in joined]
        for start, stop in spans:
            left = geometry.strip_left[start] + rules.bar_inset
            right = geometry.strip_left[stop] + strip_width - rules.bar_inset
            if start == dummies[0]:
                left = riser_left[0]
            if stop == dummies[1]:
                right = riser_right[1]
            draw.box("metal1", left, y - bar_half, right, y + bar_half)
    rail_bottom = geometry.rail_y - rules.rail // 2
    bar_top = geometry.contact_y["top"] + bar_half
    for left, right in (riser_left, riser_right):
        draw.box("metal1", left, rail_bottom, right, bar_top)

    # Lead PLUS and MINUS out through Via1 to Metal2 pins
    for terminal in geometry.terminals:
        half_via = rules.via // 2
        via = terminal.via
        draw.box("via1", via.x - half_via, via.y - half_via, via.x + half_via, via.y + half_via)
        stub = terminal.stub
        draw.box("metal2", stub.left, stub.bottom, stub.right, stub.top)
        draw.pin(terminal.name, "metal2", terminal.pin.x, terminal.pin.y, half_cont, half_cont)

    draw_tie(draw, True, width, geometry.tap_margin, geometry.rail_y, Rules(tech))
    draw.pin("B", "metal1", geometry.body_pin_x, geometry.rail_y, half_cont, half_cont)

    ports = ["PLUS", "MINUS", "B"]
    spice = netlist.resistor_subckt(name, w, l, segments)
    params = {"w": w, "l": l, "segments": segments}
    return Cell(draw.layout, draw.cell, ports, draw.pins, kdb.Box(0, 0, width, height), spice, params, ("B",))

#==================================================================================================
# test_rules.py  layout rules script on small drawn layouts
#==================================================================================================
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)


#==================================================================================================
# Drawing
#==================================================================================================
class Drawing:
    def __init__(self, top="eu_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(metal[0], 25)).insert(db.DText(text, x, y))

    def contact(self, x, y):
        self.box(rules.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(rules.METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via1(self, x, y):
        self.box(rules.VIA1, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(rules.METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(rules.METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def write(self, path):
        self.layout.write(str(path))
        return path


SD = 1.0


def finger(drawing, kind, x, y, width, length, gate_to=None, source_to=None, drain_to=None):
    """One finger at (x, y): source diffusion, gate, drain diffusion, left to right. gate_to,
    source_to and drain_to are the heights of the Metal1 (or Metal2) buses that each reaches."""
    right = x + 2 * SD + length
    drawing.box(rules.ACTIV, x, y, right, y + width)
    drawing.box(rules.GATPOLY, x + SD, y - 0.3, x + SD + length, y + width + 0.3)
    drawing.box(rules.THICKGATEOX, x - 0.5, y - 0.5, right + 0.5, y + width + 0.5)
    if kind == "pmos":
        drawing.box(rules.PSD, x - 0.2, y - 0.2, right + 0.2, y + width + 0.2)
        drawing.box(rules.NWELL, x - 1, y - 1, right + 1, y + width + 1)
    if gate_to is not None:
        gate_x = x + SD + length / 2
        top = max(gate_to, y + width + 0.3)
        bottom = min(gate_to, y - 0.3)
        drawing.box(rules.GATPOLY, gate_x - 0.3, bottom - 0.3, gate_x + 0.3, top + 0.3)
        drawing.contact(gate_x, gate_to)
    for column, bus in ((x + SD / 2, source_to), (right - SD / 2, drain_to)):
        if bus is None:
            continue
        drawing.contact(column, y + 0.5)
        drawing.box(rules.METAL1, column - 0.2, min(bus, y + 0.5), column + 0.2, max(bus, y + 0.5))


def bus(drawing, metal, name, y, x1, x2):
    drawing.box(metal, x1, y - 0.3, x2, y + 0.3)
    if name:
        drawing.label(metal, name, x1 + 0.5, y)


#==================================================================================================
# LU.b
#==================================================================================================
def tie(drawing, x1, y1, x2, y2):
    drawing.box(rules.ACTIV, x1, y1, x2, y2)
    drawing.box(rules.PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


# the bound that the lu_b row holds
LU_B_UM = 20.0


def lub(drawing):
    return rules.lub_max_um(drawing.layout, drawing.top)


@pytest.mark.parametrize("reach", [19.9, 20.1])
def test_lub_straight(reach):
    drawing = Drawing()
    tie(drawing, 0, 0, 1, 10)
    drawing.box(rules.ACTIV, 5, 0, 1 + reach, 10)
    figure = lub(drawing)
    assert figure == pytest.approx(reach, abs=0.005)
    assert (figure <= LU_B_UM) == (reach < 20)


@pytest.mark.parametrize("reach", [19.9, 20.1])
def test_lub_diagonal_is_euclidean(reach):
    drawing = Drawing()
    tie(drawing, 0, 0, 1, 1)
    corner = 1 + reach / math.sqrt(2)
    drawing.box(rules.ACTIV, corner - 2, corner - 2, corner, corner)
    figure = lub(drawing)
    assert figure == pytest.approx(reach, abs=0.005)
    assert (figure <= LU_B_UM) == (reach < 20)


def test_lub_nearest_tie_counts():
    drawing = Drawing()
    tie(drawing, 0, 0, 1, 10)
    tie(drawing, 30, 0, 31, 10)
    drawing.box(rules.ACTIV, 5, 0, 26, 10)
    assert lub(drawing) == pytest.approx(14.5, abs=0.005)


@pytest.mark.parametrize("reaches", [(12, 18), (18, 12)])
def test_lub_takes_the_farthest(reaches):
    drawing = Drawing()
    tie(drawing, 0, 0, 1, 10)
    drawing.box(rules.ACTIV, 5, 0, 1 + reaches[0], 10)
    drawing.box(rules.ACTIV, -reaches[1], 0, -4, 10)
    assert lub(drawing) == pytest.approx(18, abs=0.005)


def test_lub_ignores_nplus_in_nwell_and_counts_nsd():
    drawing = Drawing()
    tie(drawing, 0, 0, 1, 10)
    drawing.box(rules.ACTIV, 5, 0, 13, 10)
    drawing.box(rules.NSD, 4.8, -0.2, 13.2, 10.2)
    drawing.box(rules.ACTIV, 60, 0, 70, 10)
    drawing.box(rules.NWELL, 59, -1, 71, 11)
    assert lub(drawing) == pytest.approx(12.0, abs=0.005)


def test_lub_tie_in_nwell_is_no_tie():
    drawing = Drawing()
    drawing.box(rules.ACTIV, 5, 0, 10, 10)
    tie(drawing, 0, 0, 1, 10)
    drawing.box(rules.NWELL, -1, -1, 2, 11)
    with pytest.raises(rules.RulesError):
        lub(drawing)


#==================================================================================================
# Wide-line spacing
#==================================================================================================
# rule name, metal, width, run and space at the bound, neighbour's width
SPACING = [
    ("m1_wide_space", rules.METAL1, 0.30, 1.0, 0.22, 0.2),
    ("m1_wide10_space", rules.METAL1, 10.0, 10.0, 0.60, 0.2),
    ("m25_wide_space", rules.METAL2, 0.39, 1.0, 0.24, 0.25),
    ("m25_wide_space", rules.METAL3, 0.39, 1.0, 0.24, 0.25),
    ("m25_wide_space", rules.METAL4, 0.39, 1.0, 0.24, 0.25),
    ("m25_wide_space", rules.METAL5, 0.39, 1.0, 0.24, 0.25),
    ("m25_wide10_space", rules.METAL2, 10.0, 10.0, 0.60, 0.25),
    ("m25_wide10_space", rules.METAL5, 10.0, 10.0, 0.60, 0.25),
    ("tm2_wide_space", rules.TOPMETAL2, 5.0, 50.0, 5.0, 2.0),
]


def count(name, drawing):
    for rule, metals, width, run, space in rules.WIDE_SPACE_RULES:
        if rule == name:
            return rules.wide_space_count(drawing.layout, drawing.top, metals, width, run, space)
    raise KeyError(name)


def wide_and_neighbour(metal, width, run, space, neighbour, sides=1):
    drawing = Drawing()
    drawing.box(metal, 0, 0, width, run + 10)
    drawing.box(metal, width + space, 5, width + space + neighbour, 5 + run)
    if sides == 2:
        drawing.box(metal, -space - neighbour, 5, -space, 5 + run)
    return drawing


@pytest.mark.parametrize("name, metal, width, run, space, neighbour", SPACING)
def test_spacing_bounds(name, metal, width, run, space, neighbour):
    step = 0.01
    wider, longer, closer = width + step, run + step, space - step
    assert count(name, wide_and_neighbour(metal, wider, longer, closer, neighbour)) == 1
    assert count(name, wide_and_neighbour(metal, wider, longer, space + step, neighbour)) == 0
    assert count(name, wide_and_neighbour(metal, width - step, longer, closer, neighbour)) == 0
    assert count(name, wide_and_neighbour(metal, wider, run - step, closer, neighbour)) == 0


@pytest.mark.parametrize("name, metal, width, run, space, neighbour", SPACING[:1] + SPACING[-1:])
def test_spacing_counts_each_violation(name, metal, width, run, space, neighbour):
    drawing = wide_and_neighbour(metal, width + 0.01, run + 0.01, space - 0.01, neighbour, sides=2)
    assert count(name, drawing) == 2


def test_spacing_two_wide_lines():
    drawing = wide_and_neighbour(rules.METAL1, 0.31, 1.01, 0.21, 0.31)
    assert count("m1_wide_space", drawing) == 1


@pytest.mark.parametrize("overlap, expected", [(1.01, 1), (0.99, 0)])
def test_spacing_run_is_the_overlap(overlap, expected):
    drawing = Drawing()
    drawing.box(rules.METAL1, 0, 0, 0.31, 3)
    drawing.box(rules.METAL1, 0.52, overlap - 3, 0.72, overlap)
    assert count("m1_wide_space", drawing) == expected


def test_spacing_other_layers_ignored():
    drawing = wide_and_neighbour(rules.METAL2, 0.31, 1.01, 0.21, 0.2)
    assert count("m1_wide_space", drawing) == 0


#==================================================================================================
# Centroids
#==================================================================================================
def pitch(length):
    return 2 * SD + length + 1


def pair_row(drawing, pattern, kind, width, length, y, names):
    """A row of fingers whose gates reach the bus above (A) or below (B), by the pattern's letters.
    D is a dummy with its terminals strapped together."""
    step = pitch(length)
    top_bus, bottom_bus, strap = y + width + 2, y - 2, y + width + 1
    for k, letter in enumerate(pattern):
        x = k * step
        if letter == "A":
            finger(drawing, kind, x, y, width, length, gate_to=top_bus)
        elif letter == "B":
            finger(drawing, kind, x, y, width, length, gate_to=bottom_bus)
        else:
            finger(drawing, kind, x, y, width, length, gate_to=strap, source_to=strap, drain_to=strap)
            drawing.box(rules.METAL1, x + SD / 2 - 0.2, strap - 0.2, x + 1.5 * SD + length + 0.2, strap + 0.2)
    bus(drawing, rules.METAL1, names[0], top_bus, -1, len(pattern) * step)
    bus(drawing, rules.METAL1, names[1], bottom_bus, -1, len(pattern) * step)


def mirror_row(drawing, pattern, kind, width, length, y, source, drains=("", "")):
    """A row of fingers with a shared gate (a poly line above the row), a source bus below and
    drains on Metal2 buses above, by the pattern's letters (C: a third drain net, D: a dummy)."""
    step = pitch(length)
    source_bus = y - 2
    gate_line = y + width + 1
    drain_buses = {"A": y + width + 3, "B": y + width + 5, "C": y + width + 7}
    drawing.box(rules.GATPOLY, 0, gate_line - 0.3, len(pattern) * step, gate_line + 0.3)
    for k, letter in enumerate(pattern):
        x = k * step
        if letter == "D":
            finger(drawing, kind, x, y, width, length, gate_to=source_bus, source_to=source_bus,
                   drain_to=source_bus)
            continue
        finger(drawing, kind, x, y, width, length, source_to=source_bus, drain_to=drain_buses[letter])
        drawing.box(rules.GATPOLY, x + SD, y + width, x + SD + length, gate_line + 0.3)
        drawing.via1(x + 1.5 * SD + length, drain_buses[letter])
    bus(drawing, rules.METAL1, source, source_bus, -1, len(pattern) * step)
    for letter, name in zip("ABC", list(drains) + [""]):
        if letter in pattern:
            bus(drawing, rules.METAL2, name, drain_buses[letter], -1, len(pattern) * step)


P_PATTERN = "DABBABAABD"
P_SLIPPED = "DBABABAABD"


def core(p_pattern=P_PATTERN, mirror_pattern="DABBAABBAD", replica=("AB", 10)):
    """The five matched groups as rows of fingers, and a substrate tie."""
    drawing = Drawing()
    pair_row(drawing, p_pattern, "pmos", 10, 4, 0, ("inp", "inn"))
    pair_row(drawing, replica[0], "pmos", replica[1], 4, 30, ("vmid", "vtrim"))
    pair_row(drawing, "ABBA", "nmos", 11, 7, 60, ("inp", "inn"))
    mirror_row(drawing, mirror_pattern, "nmos", 9, 6, 90, "vss")
    mirror_row(drawing, "ABBAABBA", "pmos", 50, 5, 130, "vdd", ("pl", "pr"))
    tie(drawing, -5, 55, -4, 115)
    return drawing


def centroids(drawing):
    return rules.centroid_distances(drawing.layout, drawing.top)


def test_centroids_common_centroid_patterns():
    figures = centroids(core())
    assert figures["centroid_p_pair_um"] == pytest.approx(0, abs=1e-3)
    assert figures["centroid_n_pair_um"] == pytest.approx(0, abs=1e-3)
    assert figures["centroid_folding_mirror_um"] == pytest.approx(0, abs=1e-3)
    assert figures["centroid_top_sources_um"] == pytest.approx(0, abs=1e-3)
    assert figures["centroid_replica_pair_um"] == pytest.approx(pitch(4), abs=1e-3)


def test_centroids_exchanged_fingers():
    # ABBA BAAB with fingers 1 and 2 exchanged: each side moves by a quarter pitch
    figures = centroids(core(p_pattern=P_SLIPPED))
    assert figures["centroid_p_pair_um"] == pytest.approx(pitch(4) / 2, abs=1e-3)
    assert figures["centroid_n_pair_um"] == pytest.approx(0, abs=1e-3)


def test_centroids_exchanged_mirror_fingers():
    figures = centroids(core(mirror_pattern="DBABAABBAD"))
    assert figures["centroid_folding_mirror_um"] == pytest.approx(pitch(6) / 2, abs=1e-3)
    assert figures["centroid_p_pair_um"] == pytest.approx(0, abs=1e-3)


def test_centroids_need_every_group():
    drawing = Drawing()
    pair_row(drawing, P_PATTERN, "pmos", 10, 4, 0, ("inp", "inn"))
    with pytest.raises(rules.RulesError, match="replica_pair"):
        centroids(drawing)


def test_centroids_need_two_drain_nets():
    with pytest.raises(rules.RulesError, match="folding_mirror"):
        centroids(core(mirror_pattern="DABCAABBAD"))


def test_centroids_need_top_cell_labels():
    # the same labels, moved into a subcell, name no net
    drawing = core()
    inner = drawing.layout.create_cell("pair")
    label_layer = drawing.layout.layer(rules.METAL1[0], 25)
    for shape in list(drawing.top.shapes(label_layer).each()):
        inner.shapes(label_layer).insert(shape)
    drawing.top.shapes(label_layer).clear()
    drawing.top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    with pytest.raises(rules.RulesError, match="p_pair"):
        centroids(drawing)


NETLIST = """* the groups of core() as a netlist, with m, ng, continuations and a subcircuit
.subckt eu_core inp inn vmid vtrim vdd vss
xp1 da inp tail tail sg13_hv_pmos w=10u l=4u m={p_inp}
xp2 db inn tail tail sg13_hv_pmos w=40u l=4u ng=4
xd1 tail tail tail tail sg13_hv_pmos w=10u l=4u
xr1 dr1 vmid rt rt sg13_hv_pmos w=10u l=4u
xr2 dr2 vtrim rt rt sg13_hv_pmos w=10u l=4u
xn1 pr inp nt vss sg13_hv_nmos w=22u l=7u ng=2
xn2 pl inn nt vss sg13_hv_nmos w=11u l=7u
+ m=2
xmirror vss nb tl tr mirror
xs1 pl vbp vdd vdd sg13_hv_pmos w=50u l=5u m=4
xs2 pr vbp vdd vdd sg13_hv_pmos w=50u l=5u m=4
.ends eu_core
.subckt mirror vss g a b
xa a g vss vss sg13_hv_nmos w=9u l=6u m=4
xb b g vss vss sg13_hv_nmos w=36u l=6u ng=4
xc vss vss vss vss sg13_hv_nmos w=9u l=6u
.ends mirror
"""


@pytest.mark.parametrize("p_inp, agrees", [(4, True), (5, False)])
def test_centroids_agree_with_the_netlist(tmp_path, p_inp, agrees):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.format(p_inp=p_inp))
    drawing = core()
    if agrees:
        assert centroids_with(drawing, netlist)["centroid_p_pair_um"] == pytest.approx(0, abs=1e-3)
    else:
        with pytest.raises(rules.RulesError, match="p_pair"):
            centroids_with(drawing, netlist)


def test_centroids_replica_in_split_fingers(tmp_path):
    # two 5u fingers a side drawn ABBA against one 10u device a side in the netlist
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.format(p_inp=4))
    figures = centroids_with(core(replica=("ABBA", 5)), netlist)
    assert figures["centroid_replica_pair_um"] == pytest.approx(0, abs=1e-3)
    figures = centroids_with(core(replica=("AABB", 5)), netlist)
    assert figures["centroid_replica_pair_um"] == pytest.approx(2 * pitch(4), abs=1e-3)


def centroids_with(drawing, netlist):
    return rules.centroid_distances(drawing.layout, drawing.top, netlist)


#==================================================================================================
# Mirror-symmetric groups
#==================================================================================================
def crossed_pair(drawing, kind, x_left, x_right, y, nets, mirrored=False):
    """Two fingers, each gate on the other's drain (Metal2 buses at y + 10 and y + 12): nets are the
    two drain names; the left finger's drain is nets[0]. mirrored draws the right finger with its
    drain on the left, as a mirror image of the left one."""
    length, width = (0.45, 2) if kind == "nmos" else (0.4, 2)
    buses = {nets[0]: y + 10, nets[1]: y + 12}
    for x, drain, gate in ((x_left, nets[0], nets[1]), (x_right, nets[1], nets[0])):
        flip = mirrored and x == x_right
        drain_x = x + SD / 2 if flip else x + 1.5 * SD + length
        # the gate's riser no wider than the gate, so that L stays the drawn one
        if flip:
            finger(drawing, kind, x, y, width, length, source_to=buses[drain], drain_to=y - 2)
        else:
            finger(drawing, kind, x, y, width, length, source_to=y - 2, drain_to=buses[drain])
        gate_x, riser_top = x + SD + length / 2, buses[gate] - 1.5
        drawing.box(rules.GATPOLY, x + SD, y + width, x + SD + length, riser_top + 0.3)
        drawing.contact(gate_x, riser_top)
        drawing.box(rules.METAL1, gate_x - 0.2, riser_top, gate_x + 0.2, buses[gate])
        drawing.via1(gate_x, buses[gate])
        drawing.via1(drain_x, buses[drain])
    for name, bus_y in buses.items():
        bus(drawing, rules.METAL2, name, bus_y, min(x_left, x_right) - 1, max(x_left, x_right) + 4)
    bus(drawing, rules.METAL1, "", y - 2, min(x_left, x_right) - 1, max(x_left, x_right) + 4)


def comparator(latch_shift=0.0, pair_shift=0.0, mirrored=False):
    """An input pair mirrored about x = 10.5 and two cross-coupled latch pairs; latch_shift moves the
    nmos latch's right finger, pair_shift the inn finger up."""
    drawing = Drawing("eu_comp")
    for x, y, name in ((5, 0, "inp"), (13, pair_shift, "inn")):
        finger(drawing, "nmos", x, y, 6, 1, gate_to=y - 3, source_to=y + 8, drain_to=y + 9)
        bus(drawing, rules.METAL1, name, y - 3, x - 1, x + 4)
    # the pair's gates lie at x = 6.5 and 14.5, so the axis is x = 10.5
    crossed_pair(drawing, "nmos", 6.5, 12.05 + latch_shift, 20, ("o1", "o2"), mirrored)
    crossed_pair(drawing, "pmos", 6.5, 12.1, 40, ("p1", "p2"))
    tie(drawing, 0, -5, 1, 30)
    return drawing


def mirror(drawing):
    return rules.mirror_distances(drawing.layout, drawing.top)["mirror_comp_um"]


@pytest.mark.parametrize("mirrored", [False, True])
def test_mirror_symmetric_comparator(mirrored):
    # a mirrored finger's diffusions may be named the other way round by the extraction
    assert mirror(comparator(mirrored=mirrored)) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("shift", [0.5, -1.0])
def test_mirror_moved_latch_finger(shift):
    assert mirror(comparator(latch_shift=shift)) == pytest.approx(abs(shift), abs=1e-3)


def test_mirror_pair_off_level():
    assert mirror(comparator(pair_shift=0.7)) == pytest.approx(0.7, abs=1e-3)


def test_mirror_needs_a_cross_coupled_pair():
    drawing = Drawing("eu_comp")
    for x, name in ((5, "inp"), (13, "inn")):
        finger(drawing, "nmos", x, 0, 6, 1, gate_to=-3, source_to=8, drain_to=9)
        bus(drawing, rules.METAL1, name, -3, x - 1, x + 4)
    with pytest.raises(rules.RulesError, match="latch_nmos"):
        mirror(drawing)


COMP_NETLIST = """* the devices of comparator()
.subckt eu_comp inp inn vss
xm1 x1 inp t vss sg13_hv_nmos w=6u l=1u
xm2 x2 inn t vss sg13_hv_nmos w=6u l=1u
xm3 o1 o2 x1 vss sg13_hv_nmos w=2u l=0.45u
xm4 o2 o1 x2 vss sg13_hv_nmos w=2u l=0.45u
xm5 p1 p2 vdd vdd sg13_hv_pmos w=2u l=0.4u
xm6 p2 p1 vdd vdd sg13_hv_pmos w=2u l=0.4u
{extra}
.ends eu_comp
"""


# a device of the netlist that the GDS lacks, outside every group
@pytest.mark.parametrize("extra, agrees", [("", True), ("xm7 y q vss vss sg13_hv_nmos w=1u l=0.45u", False)])
def test_command_checks_the_netlist_devices(tmp_path, extra, agrees):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COMP_NETLIST.format(extra=extra))
    code, figures, error = run(comparator().write(tmp_path / "eu_comp.gds"), netlist=netlist)
    if agrees:
        assert code == 0 and figures["mirror_comp_um"] == pytest.approx(0, abs=1e-3)
    else:
        assert code != 0 and not figures and "hv nmos" in error


def test_command_fails_on_a_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COMP_NETLIST.format(extra="").replace("eu_comp", "eu_other"))
    code, figures, error = run(comparator().write(tmp_path / "eu_comp.gds"), netlist=netlist)
    assert code != 0 and not figures and "no subcircuit eu_comp" in error


def test_mirror_only_for_listed_cells():
    assert rules.mirror_distances(core().layout, core().top) == {}


#==================================================================================================
# Resistor arrays
#==================================================================================================
UNIT_PITCH = 4.0
UNIT_LENGTH = 14.0


def resistor_row(drawing, units, buses):
    """Vertical rppd units side by side, left to right: units is a list of (bottom net, top net).
    Each head reaches its net's Metal2 bus (below the row for bottom heads, above for top heads)
    through its own Metal1 column; buses maps a net to its bus's y."""
    for k, (bottom, top) in enumerate(units):
        x = k * UNIT_PITCH
        drawing.box(rules.POLYRES, x, 0, x + 2, UNIT_LENGTH)
        drawing.box(rules.PSD, x - 0.2, -0.6, x + 2.2, UNIT_LENGTH + 0.6)
        # each end's column at its own x, so that a column passing the other head touches nothing
        for net, y0, y1, xc in ((bottom, -0.43, 0, x + 0.5), (top, UNIT_LENGTH, UNIT_LENGTH + 0.43, x + 1.5)):
            drawing.box(rules.GATPOLY, x, y0, x + 2, y1)
            yc = (y0 + y1) / 2
            drawing.box(rules.CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
            yb = buses[net]
            drawing.box(rules.METAL1, xc - 0.2, min(yb, yc) - 0.2, xc + 0.2, max(yb, yc) + 0.2)
            drawing.via1(xc, yb)
    for net, yb in buses.items():
        bus(drawing, rules.METAL2, net if not net.startswith("_") else "", yb, -2, len(units) * UNIT_PITCH + 2)


def switch(drawing, x, y, drain_y):
    finger(drawing, "nmos", x, y, 2, 0.45, gate_to=y - 3, source_to=y - 1.5, drain_to=drain_y)
    drawing.via1(x + 1.5 * SD + 0.45, drain_y)


# the three MSB legs of a ladder: leg k is s_k - m_k - n_k (units a, b), series units n_(k-1) - n_k;
# n7 is vlad, n4 the end of the walk
LADDER_UNITS = {
    "d": ("_vss", "_vss"),
    "7a": ("_s7", "_m7"), "7b": ("_m7", "vlad"), "7s": ("_n6", "vlad"),
    "6a": ("_s6", "_m6"), "6b": ("_m6", "_n6"), "6s": ("_n5", "_n6"),
    "5a": ("_s5", "_m5"), "5b": ("_m5", "_n5"), "5s": ("_n4", "_n5"),
}
LADDER_CENTRED = ["d", "6s", "5a", "6a", "7a", "7s", "7b", "6b", "5b", "5s", "d"]


def ladder(order=LADDER_CENTRED, one_unit_leg=False):
    drawing = Drawing("eu_ladder")
    units = [LADDER_UNITS[name] for name in order]
    if one_unit_leg:
        units = [("_s6", "_n6") if name == "6a" else ("_x", "_x") if name == "6b" else LADDER_UNITS[name]
                 for name in order]
    nets = sorted({net for unit in units for net in unit})
    buses = {net: (-3 - 1.5 * k if net.startswith(("_s", "_n4", "_vss", "_x")) else UNIT_LENGTH + 3 + 1.5 * k)
             for k, net in enumerate(nets)}
    resistor_row(drawing, units, buses)
    for k, net in enumerate(("_s7", "_s6", "_s5")):
        switch(drawing, 10 * k, -40, buses[net])
    tie(drawing, -10, -45, -9, 40)
    return drawing


def resistors(drawing):
    return rules.resistor_figures(drawing.layout, drawing.top)


def test_ladder_legs_about_the_centre():
    assert resistors(ladder())["centroid_msb_legs_um"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("order, moved", [
    # 7a and 6a exchanged: legs 7 and 6 each half a pitch off
    (["d", "6s", "5a", "7a", "6a", "7s", "7b", "6b", "5b", "5s", "d"], 0.5),
    # 7a and 5s exchanged: leg 7 two and a half pitches off
    (["d", "6s", "5a", "6a", "5s", "7s", "7b", "6b", "5b", "7a", "d"], 2.5),
])
def test_ladder_leg_moved_off_the_centre(order, moved):
    assert resistors(ladder(order))["centroid_msb_legs_um"] == pytest.approx(moved * UNIT_PITCH, abs=1e-3)


def test_ladder_one_unit_leg_still_walked():
    # a leg of one unit ends on its switch as well; its centroid is that unit's, two pitches off
    figure = resistors(ladder(one_unit_leg=True))["centroid_msb_legs_um"]
    assert figure == pytest.approx(2 * UNIT_PITCH, abs=1e-3)


def test_ladder_needs_vlad():
    drawing = ladder()
    label_layer = drawing.layout.layer(rules.METAL2[0], 25)
    for shape in list(drawing.top.shapes(label_layer).each()):
        if shape.text_string == "vlad":
            drawing.top.shapes(label_layer).erase(shape)
    with pytest.raises(rules.RulesError, match="vlad"):
        resistors(drawing)


def divider(order, foot=False):
    """A divider chain vref - a - vmid - vtrim - b - vss of units named by order's letters:
    U upper (vref to vmid), T the dV unit, L lower (vtrim to vss), D a dummy on vss. With foot, the
    chain ends on the drain of a switch in place of vss."""
    drawing = Drawing("eu_middiv")
    upper = [f"_u{k}" for k in range(order.count("U") + 1)]
    lower = [f"_l{k}" for k in range(order.count("L") + 1)]
    upper[0], upper[-1], lower[0], lower[-1] = "vref", "vmid", "vtrim", "_foot" if foot else "vss"
    units, u, l = [], 0, 0
    for letter in order:
        if letter == "U":
            units.append((upper[u], upper[u + 1]))
            u += 1
        elif letter == "L":
            units.append((lower[l], lower[l + 1]))
            l += 1
        elif letter == "T":
            units.append(("vmid", "vtrim"))
        else:
            units.append(("vss", "vss"))
    nets = sorted({net for unit in units for net in unit})
    buses = {net: UNIT_LENGTH + 3 + 1.5 * k for k, net in enumerate(nets)}
    resistor_row(drawing, units, buses)
    if foot:
        # right of the row, its drain column clear of every unit's
        switch(drawing, len(units) * UNIT_PITCH - 1.95, -40, buses["_foot"])
    return drawing


@pytest.mark.parametrize("order, halves, unit", [
    ("DUULTLUUD", 0.0, 0.0),
    ("DUUULTLLD", 3.5 * UNIT_PITCH, 1.0 * UNIT_PITCH),
    ("DUULLTUUD", 0.0, 1.0 * UNIT_PITCH),
])
def test_divider_centroids(order, halves, unit):
    figures = resistors(divider(order))
    assert figures["centroid_divider_halves_um"] == pytest.approx(halves, abs=1e-3)
    assert figures["centroid_dv_unit_um"] == pytest.approx(unit, abs=1e-3)


def test_divider_chain_ends_on_its_switch():
    figures = resistors(divider("DUULTLUUD", foot=True))
    assert figures["centroid_divider_halves_um"] == pytest.approx(0, abs=1e-3)
    assert figures["centroid_dv_unit_um"] == pytest.approx(0, abs=1e-3)


def test_divider_needs_a_dv_unit():
    with pytest.raises(rules.RulesError, match="eu_middiv"):
        resistors(divider("DUULLUUD"))


def test_resistors_only_for_listed_cells():
    assert resistors(core()) == {}


#==================================================================================================
# Command
#==================================================================================================
def run(*args, netlist=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                            text=True, cwd=ROOT, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


def test_command_prints_every_figure(tmp_path):
    code, figures, _ = run(core(p_pattern=P_SLIPPED).write(tmp_path / "eu_core.gds"))
    assert code == 0
    names = {"lub_max_um", "centroid_p_pair_um", "centroid_replica_pair_um", "centroid_n_pair_um",
             "centroid_folding_mirror_um", "centroid_top_sources_um"}
    names |= {rule[0] for rule in rules.WIDE_SPACE_RULES}
    assert set(figures) == names
    assert figures["centroid_p_pair_um"] == pytest.approx(pitch(4) / 2, abs=1e-3)


def test_command_fails_without_gds(tmp_path):
    code, figures, error = run(tmp_path / "eu_core.gds")
    assert code != 0 and not figures and "no GDS" in error


def test_command_fails_on_garbled_gds(tmp_path):
    path = tmp_path / "eu_core.gds"
    path.write_bytes(bytes(range(256)) * 4)
    code, figures, _ = run(path)
    assert code != 0 and not figures


def test_command_fails_without_top_cell(tmp_path):
    code, figures, error = run(core().write(tmp_path / "other.gds"))
    assert code != 0 and not figures and "no cell other" in error


def test_command_reads_signoff_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.format(p_inp=3))
    code, figures, error = run(core().write(tmp_path / "eu_core.gds"), netlist=netlist)
    assert code != 0 and not figures and "p_pair" in error


def test_command_fails_on_missing_group(tmp_path):
    drawing = Drawing()
    tie(drawing, 0, 0, 1, 10)
    code, figures, _ = run(drawing.write(tmp_path / "eu_core.gds"))
    assert code != 0 and not figures


@pytest.mark.parametrize("text", [None, "* no subcircuit\\nr1 a b 1k\\n"])
def test_centroids_fail_on_missing_or_foreign_netlist(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(rules.RulesError):
        centroids_with(core(), netlist)

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from katrf import kit  # noqa: E402
from katrf.draw import cut_positions  # noqa: E402
from katrf.straps import METALS  # noqa: E402
from katrf.switch_pair import Currents, SwitchPair  # noqa: E402

import cmcd_pa  # noqa: E402

F = 2.4e9
OMEGA = 2 * math.pi * F
CHOKE_NH = 1.7
ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")


def layers():
    """Thickness in um of each ITF layer, top down."""
    found = re.findall(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{\s*THICKNESS=([0-9.]+)", ITF.read_text(), re.M)
    return [(kind, name, float(value)) for kind, name, value in found]


def span(bottom, top):
    """Height in um from the foot of one metal to the top of another.

    In an ITF file a conductor sits at the foot of the dielectric listed just above it.
    """
    stack = layers()
    index = {name: n for n, (kind, name, _) in enumerate(stack) if kind == "CONDUCTOR"}
    above = [value for kind, name, value in stack[index[top]:index[bottom]] if kind == "DIELECTRIC"]
    return sum(above) + stack[index[top]][2]


def parallel_sheet(names):
    return 1 / sum(1 / (METALS[name].sheet_mohm * 1e-3) for name in names)


def strip_nh(length_um, width_um, thick_um):
    """Partial self-inductance of a flat strip: 2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l), cm and nH."""
    l, wt = length_um * 1e-4, (width_um + thick_um) * 1e-4
    return 2 * l * (math.log(2 * l / wt) + 0.5 + 0.2235 * wt / l)


def mutual_nh(length_um, distance_um):
    """Mutual inductance of two parallel filaments side by side: 2 l (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l)."""
    l, d = length_um * 1e-4, distance_um * 1e-4
    return 2 * l * (math.log(l / d + math.sqrt(1 + (l / d) ** 2)) - math.sqrt(1 + (d / l) ** 2) + d / l)


def show(name, value, unit):
    print(f"{name:<44} {value:10.4g} {unit}")


# drain bus of the switch pair
pair = SwitchPair(kind="nmos", fingers=120, finger_width=5.0, gate_contacts="both", bus_width=10.0,
                  max_gate_bus_width=8.0, currents=Currents(40.0, 40.0, 16.0))
pair.draw(kit.new_layout())
bus_layers = ("TopMetal1", "Metal5", "Metal4")
bus_width = pair.plan["drain_bus"]
bus_length = pair.geometry["bus_right"] - pair.geometry["bus_left"]
bus_thick = span("Metal4", "TopMetal1")
bus_sheet = parallel_sheet(bus_layers)
bus_r = bus_sheet * bus_length / bus_width
bus_l = strip_nh(bus_length, bus_width, bus_thick)
half_l = strip_nh(bus_length / 2, bus_width, bus_thick)

print("drain bus, TopMetal1 + Metal5 + Metal4")
show("width", bus_width, "um")
show("length", bus_length, "um")
show("stack height, Metal4 foot to TopMetal1 top", bus_thick, "um")
show("sheet of the three in parallel", bus_sheet * 1e3, "mohm/sq")
show("R end to end", bus_r * 1e3, "mohm")
# each half R/2 carries I/2, drawn evenly: (R/2)/3 a half, the halves in parallel
show("R fed at the middle, even draw (R/12)", bus_r / 12 * 1e3, "mohm")
show("R fed at the middle, drawn at both ends (R/4)", bus_r / 4 * 1e3, "mohm")
show("L end to end", bus_l * 1e3, "pH")
# a half's L weighted as its R, halves in parallel, their mutual left out
show("L fed at the middle, even draw (L_half/6)", half_l / 6 * 1e3, "pH")
show("reactance of that at 2.4 GHz", OMEGA * half_l / 6 * 1e-9 * 1e3, "mohm")

# tank: two 20 um units flipped onto the drain buses, bottom buses joined across the gap
tank = cmcd_pa.TANK
tank.draw(kit.new_layout())
plan, geometry = tank.plan, tank.geometry
half_c = tank.capacitance_ff() * 1e-15
tank_c = half_c / 2
plate_width = plan["strap"][1] - plan["strap"][0]
sheet_width = plan["width"]
# the current runs from the top bus over the plates to the middle of the bottom bus
leg = geometry["top_bus"][1] - (geometry["bottom_bus"][0] + geometry["bottom_bus"][1]) / 2
spacing = plan["width"] + tank.gap
leg_thick = span("Metal5", "TopMetal1")
link_layers = plan["bottom_layers"]
link_thick = span(link_layers[0], link_layers[-1])
link_width = plan["bottom_bus"]
link_sheet = parallel_sheet(link_layers)
# bounds: the bus from half centre to half centre, or the gap alone with the sheets ideal
link_r_high = link_sheet * spacing / link_width
link_r_low = link_sheet * tank.gap / link_width
leg_l = strip_nh(leg, plate_width, leg_thick)
link_l = strip_nh(spacing, link_width, link_thick)
legs_m = mutual_nh(leg, spacing)
loop_l = 2 * leg_l + link_l - 2 * legs_m
# plates fed from one edge and drained evenly through the dielectric show a third of their R
top_r = METALS["TopMetal1"].sheet_mohm * 1e-3 * tank.l / plate_width / 3
bottom_r = METALS["Metal5"].sheet_mohm * 1e-3 * tank.l / sheet_width / 3
strap_r = [2 * (top_r + bottom_r) + link for link in (link_r_low, link_r_high)]
tuning_c = 1 / (OMEGA ** 2 * 2 * CHOKE_NH * 1e-9)
c_rise = 1 / (1 - OMEGA ** 2 * loop_l * 1e-9 * tank_c) - 1
tank_x = 1 / (OMEGA * tank_c)
choke_x = OMEGA * 2 * CHOKE_NH * 1e-9

print()
print("tank loop, outp - half A - ctm - half B - outn")
show("capacitance of a half", half_c * 1e12, "pF")
show("capacitance across the tank", tank_c * 1e12, "pF")
show("C across the drains that tunes 3.4 nH", tuning_c * 1e12, "pF")
show("leg length, top bus to bottom bus middle", leg, "um")
show("leg width (top plate strap)", plate_width, "um")
show("leg spacing, centre to centre", spacing, "um")
show("L of a leg", leg_l * 1e3, "pH")
show("L of the bottom bus link", link_l * 1e3, "pH")
show("M of the legs, as filaments", legs_m * 1e3, "pH")
show("loop L = 2 L_leg + L_link - 2 M", loop_l * 1e3, "pH")
show("share of the chokes' 3.4 nH", 100 * loop_l / (2 * CHOKE_NH), "%")
show("tank reactance at 2.4 GHz", tank_x, "ohm")
show("loop reactance at 2.4 GHz", OMEGA * loop_l * 1e-9, "ohm")
# series L raises the tank's apparent C by 1 / (1 - w^2 L C) - 1
show("rise of apparent tank C", 100 * c_rise, "%")
show("shift of the drains' tuning", -50 * c_rise * tank_c / tuning_c, "%")
show("self-resonance of tank C with loop L", 1e-9 / (2 * math.pi * math.sqrt(loop_l * 1e-9 * tank_c)), "GHz")
show("R of a top plate, a third", top_r * 1e3, "mohm")
show("R of a bottom plate, a third", bottom_r * 1e3, "mohm")
show("R of the link, gap alone", link_r_low * 1e3, "mohm")
show("R of the link, centre to centre", link_r_high * 1e3, "mohm")
for name, value in zip(("low", "high"), strap_r):
    show(f"series R of the straps, {name}", value * 1e3, "mohm")
    show("  Q of tank C with it alone", tank_x / value, "")
    show("  as R across the drains (Q X_C)", tank_x ** 2 / value * 1e-3, "kohm")
show("chokes' R across the drains at Q = 10", 10 * choke_x, "ohm")

# vss: the spine from the middle of the source bus to the top side's middle pin, and the frame
core = kit.new_layout()
cmcd_pa.draw(core)
source_low, source_high = pair.geometry["source_bus"]
drain_low = pair.geometry["drain_bus"][0]
landing_height = drain_low - kit.rule("TM1_b") - source_low
size, space, enclosure, _ = kit.cut_rules("TopVia2", array=True)
landing_cuts = len(cut_positions(0, cmcd_pa.SPINE, size, space, enclosure)) * \
    len(cut_positions(0, landing_height, size, space, enclosure))
# via6 of the kit's Magic extraction rules, 1100 mohm a cut
topvia2_ohm = 1.1
top = core.top_cell().dbbox().top
spine_length = top - cmcd_pa.FRAME / 2 - (source_low + landing_height / 2)
spine_r = METALS["TopMetal2"].sheet_mohm * 1e-3 * spine_length / cmcd_pa.SPINE
frame_sheet = parallel_sheet(("TopMetal1", "TopMetal2"))
frame_width = cmcd_pa.FRAME + cmcd_pa.OUTER_RING_WIDTH
box = core.top_cell().dbbox()
# top middle to a bottom pin at x = 80 round either side, the ports' gaps in TopMetal2 left out
near = box.width() / 2 + box.height() + (box.width() / 2 - 80)
far = box.width() / 2 + box.height() + (box.width() / 2 + 80)
frame_r = 1 / sum(1 / (frame_sheet * length / frame_width) for length in (near, far))

print()
print("vss, source bus to the top side's middle pin, and the frame")
show("spine landing, TopVia2 cuts", landing_cuts, "")
show("R of the landing's cuts", topvia2_ohm / landing_cuts * 1e3, "mohm")
show("spine length, landing middle to pin middle", spine_length, "um")
show("R of the spine, TopMetal2", spine_r * 1e3, "mohm")
show("source bus middle to top middle pin", (topvia2_ohm / landing_cuts + spine_r) * 1e3, "mohm")
show("frame width, TopMetal1 and TopMetal2", frame_width, "um")
show("frame sheet, the two in parallel", frame_sheet * 1e3, "mohm/sq")
show("top middle pin to bottom pin at x = 80", frame_r * 1e3, "mohm")

import math
import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

METALS = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
LEVELS = ["li", "met1", "met2", "met3", "met4"]
LABEL_TYPE = 5

# Cut between a level and the next: layer, size, spacing, enclosure by both metals
CUTS = {
    "li": (MCON, 0.17, 0.19, 0.06),
    "met1": (VIA1, 0.15, 0.17, 0.085),
    "met2": (VIA2, 0.20, 0.20, 0.085),
    "met3": (VIA3, 0.20, 0.20, 0.09),
}

# MOS RULES
SD = 0.29
# Poly contacts sit 0.235 from the diffusion, which p+ diffusion needs (licon.9 with psdm.5a)
GATE_CONTACT = 0.235
GATE_BAR_TOP = 0.805
ENDCAP = 0.13
FINGER_MAX = 6.0
BAR = 0.6
BAR_PITCH = 0.9
RING = 0.29
RING_CLEARANCE = 0.6
RING_INNER_MIN = 4.6
IMPLANT = 0.125
NWELL_MARGIN = 0.3
DUMMY_GAP = 0.27
LVTN_MARGIN = 0.18

# RESISTOR RULES
RES_HEAD = 2.08
RES_SLOT = 0.19
RES_SLOT_PITCH = 0.71
RES_SPACE = 0.48
RES_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
STRAP = 0.4
STRAP_PITCH = 0.6
STRAP_OFFSET = 0.45

# MIM RULES
CAP_M3_MARGIN = 0.2
CAP_M4_INSET = 0.195
CAP_CONTACT = 1.3
CAP_M3_REACH = 0.36
CAP_VIA_PITCH = 0.4

WIRE = 0.5
PAD = 0.6
TRACK = 0.6
TRACK_PITCH = 1.2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut_count(span, size, space):
    return max(0, int((span - size) / (size + space) + 1e-6) + 1)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    nx = cut_count(x1 - x0, size, space)
    ny = cut_count(y1 - y0, size, space)
    if nx == 0 or ny == 0:
        raise ValueError(f"no room for a {size} um cut in {x1 - x0:.3f} x {y1 - y0:.3f}")
    pitch = size + space
    left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, x0, y0, x1, y1, bottom, top):
    low = LEVELS.index(bottom)
    high = LEVELS.index(top)
    for level in LEVELS[low:high + 1]:
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in LEVELS[low:high]:
        layer, size, space, margin = CUTS[level]
        cuts(cell, layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def label(cell, level, text, x, y):
    layer = METALS[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


# NETLIST
def subcircuit(name):
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        lines = path.read_text().splitlines()
        for start, line in enumerate(lines):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                break
        else:
            continue
        devices = {}
        for line in lines[start + 1:]:
            line = line.split(";")[0].strip()
            if line.lower().startswith(".ends"):
                return devices
            if not line.upper().startswith("X"):
                continue
            words = line.split()
            model_at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", " ".join(words[model_at + 1:])))
            devices[words[0]] = {
                "nets": words[1:model_at],
                "model": words[model_at].removeprefix("sky130_fd_pr__"),
                "w": float(params["w"]) if "w" in params else None,
                "l": float(params["l"]),
            }
    raise KeyError(f"subcircuit {name} not found in circuits/")


def chain(netlist, pattern, start):
    """Series units whose names match pattern, followed from net start: (instance, net in, net out)."""
    left = {name for name in netlist if re.fullmatch(pattern, name)}
    steps = []
    net = start
    while left:
        name = next((name for name in sorted(left) if net in netlist[name]["nets"][:2]), None)
        if name is None:
            raise ValueError(f"{pattern}: no unit continues the chain at {net}")
        a, b = netlist[name]["nets"][:2]
        following = b if a == net else a
        steps.append((name, net, following))
        net = following
        left.remove(name)
    return steps


# DEVICE PRIMITIVES
class Device:
    """A drawn device: its cell, its pins and its box.

    metal lists what wiring must keep clear of beyond the pins, as (terminal whose net it carries,
    level, x0, y0, x1, y1).
    """

    def __init__(self, cell, pins, box, metal=()):
        self.cell = cell
        self.pins = pins
        self.box = box
        self.metal = list(metal)

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


class Placed:
    def __init__(self, device, dx, dy):
        self.device = device
        self.dx = dx
        self.dy = dy

    def pin(self, name):
        level, x0, y0, x1, y1 = self.device.pins[name]
        return level, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy

    def metal(self):
        shapes = [(terminal, *pin) for terminal, pin in self.device.pins.items()] + self.device.metal
        return [(terminal, level, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)
                for terminal, level, x0, y0, x1, y1 in shapes]

    @property
    def box(self):
        x0, y0, x1, y1 = self.device.box
        return x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy


def place(parent, device, x, y):
    """Place a device with its box's lower-left corner at (x, y)."""
    dx = snap(x - device.box[0])
    dy = snap(y - device.box[1])
    parent.add(gdstk.Reference(device.cell, (dx, dy)))
    return Placed(device, dx, dy)


def turn(name, device):
    """The device turned a quarter to the left, (x, y) to (-y, x)."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device.cell, rotation=math.pi / 2))

    def turned(x0, y0, x1, y1):
        return -y1, x0, -y0, x1

    pins = {pin: (level, *turned(*box)) for pin, (level, *box) in device.pins.items()}
    metal = [(terminal, level, *turned(*box)) for terminal, level, *box in device.metal]
    return Device(cell, pins, turned(*device.box), metal)


def ring(cell, x0, y0, x1, y1, implant):
    # Cuts keep 0.12 from the ring's outer corners (licon.7) and clear of each other where sides meet
    sides = [
        (x0 - RING, y0 - RING, x1 + RING, y0, 0.06, 0.0),
        (x0 - RING, y1, x1 + RING, y1 + RING, 0.06, 0.0),
        (x0 - RING, y0, x0, y1, 0.0, 0.15),
        (x1, y0, x1 + RING, y1, 0.0, 0.15),
    ]
    for sx0, sy0, sx1, sy1, end_x, end_y in sides:
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, LI, sx0, sy0, sx1, sy1)
        rect(cell, MET1, sx0, sy0, sx1, sy1)
        region = (sx0 + 0.06 + end_x, sy0 + 0.06 + end_y, sx1 - 0.06 - end_x, sy1 - 0.06 - end_y)
        cuts(cell, LICON, *region, 0.17, 0.17)
        cuts(cell, MCON, *region, 0.17, 0.19)
    outer = (x0 - RING - IMPLANT, y0 - RING - IMPLANT, x1 + RING + IMPLANT, y1 + RING + IMPLANT)
    inner = (x0 + IMPLANT, y0 + IMPLANT, x1 - IMPLANT, y1 - IMPLANT)
    rect(cell, implant, outer[0], outer[1], outer[2], inner[1])
    rect(cell, implant, outer[0], inner[3], outer[2], outer[3])
    rect(cell, implant, outer[0], inner[1], inner[0], inner[3])
    rect(cell, implant, inner[2], inner[1], outer[2], inner[3])
    return outer


def mos_array(name, model, l, wf, pattern, split=False, dummies=True):
    """Interleaved MOS devices on one diffusion in one guard ring, one letter of pattern per finger.

    Gates are vertical and fingers of equal width. Runs of a letter begin and end on source columns,
    so all devices share the source. Pins: s and d<letter> (met2 bars across the fingers), g (met1 bar
    over the gate heads) or, split, g<first> above and g<second> below, and b (met1 on the lower side
    of the ring). Dummies sit on their own diffusion at both ends, every terminal tied to the ring.
    """
    nf = len(pattern)
    letters = sorted(set(pattern), key=pattern.index)
    for j in range(1, nf):
        if pattern[j] != pattern[j - 1] and j % 2:
            raise ValueError(f"{name}: a run of {pattern[j - 1]} ends on a drain column")
    if split and len(letters) != 2:
        raise ValueError(f"{name}: split gates need exactly two devices")
    wf = snap(wf)
    bar = BAR
    bars = 1 + len(letters)
    if wf < bars * BAR_PITCH:
        raise ValueError(f"{name}: finger width {wf} is too small for {bars} source and drain bars")
    pitch = snap(l + SD)
    width = snap(nf * l + (nf + 1) * SD)
    cell = gdstk.Cell(name)
    is_p = model.startswith("pfet")
    rect(cell, DIFF, 0, 0, width, wf)

    # Gates, the second device's from below when split
    below = {letters[1]} if split else set()
    contact_top = wf + GATE_CONTACT
    contact_bottom = -GATE_CONTACT - 0.17
    runs = []
    for j, letter in enumerate(pattern):
        x = SD + j * pitch
        if letter in below:
            rect(cell, POLY, x, contact_bottom - 0.08, x + l, wf + ENDCAP)
        else:
            rect(cell, POLY, x, -ENDCAP, x + l, contact_top + 0.25)
        if runs and runs[-1][0] == letter:
            runs[-1][2] = x + l
        else:
            runs.append([letter, x, x + l])
    heads = {}
    for letter, x0, x1 in runs:
        contact = contact_bottom if letter in below else contact_top
        if letter in below:
            rect(cell, POLY, x0, contact - 0.08, x1, contact + 0.22)
        else:
            rect(cell, POLY, x0, contact - 0.05, x1, contact + 0.25)
        cuts(cell, LICON, x0 + 0.08, contact, x1 - 0.08, contact + 0.17, 0.17, 0.17)
        span = heads.setdefault(letter if split else "", [x0, x1])
        span[0], span[1] = min(span[0], x0), max(span[1], x1)
    pins = {}
    for letter, (x0, x1) in heads.items():
        if letter in below:
            contact = contact_bottom
            metal = (-GATE_BAR_TOP, contact + 0.2)
        else:
            contact = contact_top
            metal = (contact - 0.03, wf + GATE_BAR_TOP)
        rect(cell, NPC, x0 - 0.02, contact - 0.1, x1 + 0.02, contact + 0.27)
        rect(cell, LI, x0, contact, x1, contact + 0.17)
        cuts(cell, MCON, x0 + 0.06, contact, x1 - 0.06, contact + 0.17, 0.17, 0.19)
        rect(cell, MET1, x0, metal[0], x1, metal[1])
        pins["g" + letter] = ("met1", x0, metal[0], x1, metal[1])

    # Source and drain columns
    levels = [snap(wf * (i + 0.5) / bars - bar / 2) for i in range(bars)]
    for i in range(nf + 1):
        x = i * pitch
        cuts(cell, LICON, x + 0.06, 0.09, x + 0.23, wf - 0.09, 0.17, 0.17)
        rect(cell, LI, x + 0.06, 0, x + 0.23, wf)
        cuts(cell, MCON, x + 0.06, 0.1, x + 0.23, wf - 0.1, 0.17, 0.19)
        rect(cell, MET1, x, 0, x + SD, wf)
        y = levels[0] if i % 2 == 0 else levels[1 + letters.index(pattern[i - 1])]
        cuts(cell, VIA1, x + 0.07, y + 0.085, x + 0.22, y + bar - 0.085, 0.15, 0.17)

    # Straps
    centre = width / 2
    bar_x0 = min(0, centre - 1.35)
    bar_x1 = max(width, centre + 1.35)
    for terminal, y in zip(["s"] + ["d" + letter for letter in letters], levels):
        rect(cell, MET2, bar_x0, y, bar_x1, y + bar)
        pins[terminal] = ("met2", bar_x0, y, bar_x1, y + bar)

    # Dummies
    span = snap(2 * SD + l)
    left, right = (-DUMMY_GAP - span, width + DUMMY_GAP + span) if dummies else (0, width)
    half = max(width / 2 - left + RING_CLEARANCE, RING_INNER_MIN / 2)
    low = -GATE_BAR_TOP if split else -ENDCAP
    inner = (centre - half, low - RING_CLEARANCE, centre + half, wf + GATE_BAR_TOP + RING_CLEARANCE)
    if dummies:
        for x0 in (left, width + DUMMY_GAP):
            rect(cell, DIFF, x0, 0, x0 + span, wf)
            middle = x0 + SD + l / 2
            rect(cell, POLY, x0 + SD, -GATE_CONTACT - 0.22, x0 + SD + l, wf + ENDCAP)
            rect(cell, LICON, middle - 0.085, -GATE_CONTACT - 0.17, middle + 0.085, -GATE_CONTACT)
            rect(cell, NPC, middle - 0.185, -GATE_CONTACT - 0.27, middle + 0.185, -GATE_CONTACT + 0.1)
            rect(cell, LI, middle - 0.165, inner[1], middle + 0.165, -GATE_CONTACT)
            for x in (x0, x0 + SD + l):
                cuts(cell, LICON, x + 0.06, 0.09, x + 0.23, wf - 0.09, 0.17, 0.17)
                rect(cell, LI, x + 0.06, 0, x + 0.23, wf)
                cuts(cell, MCON, x + 0.06, 0.1, x + 0.23, wf - 0.1, 0.17, 0.19)
                rect(cell, MET1, x, inner[1], x + SD, wf)

    # Guard ring and implants
    diff_implant, ring_implant = (PSDM, NSDM) if is_p else (NSDM, PSDM)
    rect(cell, diff_implant, left - IMPLANT, -IMPLANT, right + IMPLANT, wf + IMPLANT)
    if model.endswith("lvt"):
        rect(cell, LVTN, left - LVTN_MARGIN, -LVTN_MARGIN, right + LVTN_MARGIN, wf + LVTN_MARGIN)
    box = ring(cell, *inner, ring_implant)
    if is_p:
        box = (box[0] - NWELL_MARGIN, box[1] - NWELL_MARGIN, box[2] + NWELL_MARGIN, box[3] + NWELL_MARGIN)
        rect(cell, NWELL, *box)
    pins["b"] = ("met1", inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[1])
    return Device(cell, pins, tuple(snap(v) for v in box))


def mos(name, model, w, l, dummies=False):
    """One MOS device of fingers no wider than FINGER_MAX: mos_array with pins g, s, d and b."""
    nf = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    device = mos_array(name, model, l, w / nf, "M" * nf, dummies=dummies)
    device.pins["d"] = device.pins.pop("dM")
    return device


def resistor(name, model, l, units=1, dummies=False):
    """res_high_po bars drawn along x, stacked in y, with the kit generator's heads.

    Pins: a0, b0, a1, b1, ... (met1 heads, a on the left) and, with dummies, dummy0 and dummy1
    (met1 joining both heads of the bottom and of the top bar).
    """
    w = RES_WIDTHS[model.split("_")[-1]]
    length = snap(l + 2 * RES_HEAD)
    cell = gdstk.Cell(name)
    bars = units + (2 if dummies else 0)
    pitch = snap(w + RES_SPACE)
    slots = max(1, int((w - RES_SLOT - 0.16) / RES_SLOT_PITCH + 1e-6) + 1)
    slot_y0 = (w - (slots - 1) * RES_SLOT_PITCH - RES_SLOT) / 2
    head_margin = 0.05 if w < 2 else 0.02
    pins = {}
    for k in range(bars):
        y = k * pitch
        rect(cell, POLY, 0, y, length, y + w)
        rect(cell, POLYRES, RES_HEAD, y, length - RES_HEAD, y + w)
        rect(cell, NPC, -0.095, y - 0.095, length + 0.095, y + w + 0.095)
        for x0, x1 in ((0, RES_HEAD + 0.08), (length - RES_HEAD - 0.08, length)):
            rect(cell, LI, x0, y, x1, y + w)
            cuts(cell, MCON, x0 + 0.06, y + 0.06, x1 - 0.06, y + w - 0.06, 0.17, 0.19)
            rect(cell, MET1, x0 + 0.03, y + head_margin, x1 - 0.03, y + w - head_margin)
        for s in range(slots):
            sy = y + slot_y0 + s * RES_SLOT_PITCH
            rect(cell, LICON, 0.08, sy, RES_HEAD, sy + RES_SLOT)
            rect(cell, LICON, length - RES_HEAD, sy, length - 0.08, sy + RES_SLOT)
        is_dummy = dummies and k in (0, bars - 1)
        if is_dummy:
            rect(cell, MET1, 0.03, y + head_margin, length - 0.03, y + w - head_margin)
            pins[f"dummy{min(k, 1)}"] = ("met1", 0.03, y + head_margin, length - 0.03, y + w - head_margin)
        else:
            unit = k - (1 if dummies else 0)
            pins[f"a{unit}"] = ("met1", 0.03, y + head_margin, RES_HEAD + 0.05, y + w - head_margin)
            pins[f"b{unit}"] = ("met1", length - RES_HEAD - 0.05, y + head_margin, length - 0.03, y + w - head_margin)
    top = (bars - 1) * pitch + w
    rpm_margin = max(0.2, (1.27 - w) / 2)
    rect(cell, RPM, -0.2, -rpm_margin, length + 0.2, top + rpm_margin)
    rect(cell, PSDM, -0.11, -0.11, length + 0.11, top + 0.11)
    box = (-0.2, -rpm_margin, length + 0.2, top + rpm_margin)
    return Device(cell, pins, tuple(snap(v) for v in box))


def resistor_array(name, model, l, nets, dummy_net):
    """Units of one res_high_po bar with a dummy at each end, joined by met2 straps beside the heads.

    nets holds the a and b net of each unit, bottom up. The heads of a net on one side share a strap
    on a track of its own outside the heads, reached by met1 stubs. Pins: <net>.<side>, the net's
    topmost head on that side.
    """
    units = len(nets)
    bars = resistor(f"{name}_bars", model, l, units, dummies=True)
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(bars.cell))
    w = RES_WIDTHS[model.split("_")[-1]]
    pitch = snap(w + RES_SPACE)
    length = snap(l + 2 * RES_HEAD)

    # Heads of each net
    heads = {"a": {}, "b": {}}
    for k, (net_a, net_b) in enumerate(nets):
        heads["a"].setdefault(net_a, []).append(k + 1)
        heads["b"].setdefault(net_b, []).append(k + 1)
    dummy_side = "b" if dummy_net in heads["b"] and dummy_net not in heads["a"] else "a"
    heads[dummy_side].setdefault(dummy_net, []).extend([0, units + 1])

    # Straps, one track each, reused where they do not overlap
    pins = {}
    x0, y0, x1, y1 = bars.box
    for side, groups in heads.items():
        ends = []
        for net, ks in sorted(groups.items(), key=lambda item: min(item[1])):
            ks.sort()
            level, hx0, hy0, hx1, hy1 = bars.pins[f"{side}0"]
            pins[f"{net}.{side}"] = (level, hx0, hy0 + (ks[-1] - 1) * pitch, hx1, hy1 + (ks[-1] - 1) * pitch)
            if len(ks) < 2:
                continue
            track = next((t for t, end in enumerate(ends) if end < ks[0]), len(ends))
            if track == len(ends):
                ends.append(None)
            ends[track] = ks[-1]
            if side == "a":
                x = -STRAP_OFFSET - track * STRAP_PITCH
                stub = (x - STRAP / 2, RES_HEAD / 2)
                x0 = min(x0, x - STRAP / 2 - 0.2)
            else:
                x = length + STRAP_OFFSET + track * STRAP_PITCH
                stub = (length - RES_HEAD / 2, x + STRAP / 2)
                x1 = max(x1, x + STRAP / 2 + 0.2)
            centres = [k * pitch + w / 2 for k in ks]
            rect(cell, MET2, x - STRAP / 2, centres[0] - STRAP / 2, x + STRAP / 2, centres[-1] + STRAP / 2)
            for y in centres:
                rect(cell, MET1, stub[0], y - STRAP / 2, stub[1], y + STRAP / 2)
                stack(cell, x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2, "met1", "met2")
    return Device(cell, pins, tuple(snap(v) for v in (x0, y0, x1, y1)))


def mim(name, w, l):
    """cap_mim_m3_1 with its bottom-plate contact strip on the right.

    Pins: top (met4 plate), bottom (met4 strip over via3 to the met3 plate).
    """
    cell = gdstk.Cell(name)
    strip = w + CAP_CONTACT
    rect(cell, CAPM, 0, 0, w, l)
    rect(cell, MET3, -CAP_M3_MARGIN, -CAP_M3_MARGIN, strip + CAP_M3_REACH, l + CAP_M3_MARGIN)
    rect(cell, MET4, CAP_M4_INSET, CAP_M4_INSET, w - CAP_M4_INSET, l - CAP_M4_INSET)
    cuts(cell, VIA3, 0.3, 0.3, w - 0.3, l - 0.3, 0.2, CAP_VIA_PITCH - 0.2)
    rect(cell, MET4, strip - 0.14, -0.14, strip + 0.34, l + 0.14)
    cuts(cell, VIA3, strip, 0.3, strip + 0.2, l - 0.3, 0.2, CAP_VIA_PITCH - 0.2)
    pins = {
        "top": ("met4", CAP_M4_INSET, CAP_M4_INSET, w - CAP_M4_INSET, l - CAP_M4_INSET),
        "bottom": ("met4", strip - 0.14, -0.14, strip + 0.34, l + 0.14),
    }
    box = (-CAP_M3_MARGIN, -CAP_M3_MARGIN, strip + CAP_M3_REACH, l + CAP_M3_MARGIN)
    return Device(cell, pins, tuple(snap(v) for v in box), [("bottom", "met3", *box)])


# WIRING
SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def clash(a, b):
    """Whether two kept shapes on one level come too near.

    Shapes of two nets keep their spacing; pads of one net may coincide but not overlap in part, where
    their cuts would merge.
    """
    level, net, x0, y0, x1, y1, _ = a
    other_level, other_net, ox0, oy0, ox1, oy1, _ = b
    if other_level != level:
        return False
    space = SPACING[level]
    near = x0 < ox1 + space and ox0 < x1 + space and y0 < oy1 + space and oy0 < y1 + space
    if other_net != net:
        return near
    pads = abs(x1 - x0 - PAD) < 1e-6 and abs(ox1 - ox0 - PAD) < 1e-6
    return near and pads and (x0, y0) != (ox0, oy0)


class Wiring:
    """Channels of horizontal met2 tracks, one per net, reached by vertical drops from pins.

    Drops enter each channel from one side only, so that none crosses another's landing; spines on
    the left, or risers at a chosen x, join a net's tracks in several channels. Tracks of nets that
    are neither ports nor joined run only between their own landings, so that an inner node carries
    no track out to the block's edge. Every drop and the metal of every device is kept with its net,
    so that clear_x() can move a drop off other nets and finish() can name one that still touches.
    """

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.starts = {}
        self.ends = {}
        self.risers = {}
        self.shapes = []
        self.left = None

    def channel(self, nets, top):
        for i, net in enumerate(nets):
            self.tracks.setdefault(net, []).append(snap(top - TRACK / 2 - i * TRACK_PITCH))
        return snap(top - len(nets) * TRACK_PITCH)

    def keep(self, net, levels, x0, y0, x1, y1, where):
        for level in levels:
            self.shapes.append((level, net, snap(x0), snap(y0), snap(x1), snap(y1), where))

    def occupy(self, placed, nets, name):
        """Keep the metal of a placed device, for the terminals whose nets are given."""
        for terminal, level, x0, y0, x1, y1 in placed.metal():
            if terminal in nets:
                self.keep(nets[terminal], [level], x0, y0, x1, y1, f"{name}.{terminal}")

    def route(self, pin, net):
        """A drop's levels, the height of its pad and of the net's track nearest to it."""
        level, _, y0, _, y1 = pin
        wire = "met4" if level == "met4" else "met3"
        pad_y = (y0 + y1) / 2
        return level, wire, pad_y, min(self.tracks[net], key=lambda track: abs(track - pad_y))

    def outline(self, pin, x, net, where):
        """The shapes of a drop at x: its pad on the pin, its wire and its landing."""
        level, wire, pad_y, y = self.route(pin, net)
        shapes = []
        half = PAD / 2
        for metal in LEVELS[LEVELS.index(level):LEVELS.index(wire) + 1]:
            shapes.append((metal, net, *map(snap, (x - half, pad_y - half, x + half, pad_y + half)), where))
        shapes.append((wire, net, *map(snap, (x - WIRE / 2, min(pad_y, y), x + WIRE / 2, max(pad_y, y))), where))
        for metal in LEVELS[3:LEVELS.index(wire) + 1]:
            shapes.append((metal, net, *map(snap, (x - half, y - half, x + half, y + half)), where))
        return shapes

    def clear_x(self, pin, x, net, step=0.25):
        """Nearest x to the one asked, within the pin, where a drop of net clashes with nothing kept."""
        x0, x1 = pin[1], pin[3]
        for k in range(int((x1 - x0 + abs(2 * x - x0 - x1)) / step) + 1):
            candidate = snap(x + (k + 1) // 2 * step * (1 if k % 2 else -1))
            if not x0 <= candidate <= x1:
                continue
            shapes = self.outline(pin, candidate, net, "")
            if not any(clash(shape, other) for shape in shapes for other in self.shapes):
                return candidate
        raise ValueError(f"no clear drop for {net} near x = {x}")

    def land(self, x, y, wire):
        self.starts[y] = min(self.starts.get(y, x), x)
        self.ends[y] = max(self.ends.get(y, x), x)
        stack(self.cell, x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2, "met2", wire)

    def drop(self, pin, x, net, where):
        """Run a vertical wire from a pin, at x, to the net's nearest track: met3, or met4 from a met4 pin."""
        level, wire, pad_y, y = self.route(pin, net)
        stack(self.cell, x - PAD / 2, pad_y - PAD / 2, x + PAD / 2, pad_y + PAD / 2, level, wire)
        rect(self.cell, METALS[wire], x - WIRE / 2, pad_y, x + WIRE / 2, y)
        self.shapes += self.outline(pin, x, net, where)
        self.land(x, y, wire)

    def rise(self, net, x):
        """Join the net's tracks on a met3 riser at x instead of a spine."""
        self.risers[net] = snap(x)

    def join(self, net, x, where):
        heights = self.tracks[net]
        rect(self.cell, MET3, x - WIRE / 2, min(heights), x + WIRE / 2, max(heights))
        self.keep(net, ["met3"], x - WIRE / 2, min(heights), x + WIRE / 2, max(heights), where)
        for y in heights:
            self.land(x, y, "met3")
            self.keep(net, ["met3"], x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2, where)

    def finish(self, x0, ports):
        """Draw the risers, the spines leftwards from x0 and the tracks, then check.

        Returns the spines' left edge, where the ports' tracks start.
        """
        for net, x in self.risers.items():
            self.join(net, x, f"{net} riser")
        joined = [net for net, heights in self.tracks.items() if len(heights) > 1 and net not in self.risers]
        self.left = snap(x0 - len(joined) * 1.0)
        for k, net in enumerate(joined):
            self.join(net, self.left + 0.5 + k * 1.0, f"{net} spine")
        for net, heights in self.tracks.items():
            for y in heights:
                if y not in self.ends:
                    raise ValueError(f"a track of {net} has no drops")
                start = self.left if net in ports or net in joined else self.starts[y] - PAD / 2
                rect(self.cell, MET2, start, y - TRACK / 2, self.ends[y] + PAD / 2, y + TRACK / 2)

        clashes = [f"{a[0]}: {a[6]} ({a[1]}) against {b[6]} ({b[1]})"
                   for i, a in enumerate(self.shapes) for b in self.shapes[i + 1:] if clash(a, b)]
        if clashes:
            raise RuntimeError("drops touch other nets or their own pads in part:\n  " + "\n  ".join(clashes))
        return self.left

    def pin(self, net):
        y = self.tracks[net][0]
        return "met2", self.left, y - TRACK / 2, self.ends[y] + PAD / 2, y + TRACK / 2


# HELPERS
def row(cell, devices, names, x, y, gap):
    placed = {}
    for name in names:
        placed[name] = place(cell, devices[name], x, y)
        x += devices[name].width + gap
    return placed


def connect(wiring, netlist, placed, connections):
    """Drop every terminal of the placed devices to its net, capacitor plates from their lower edges.

    connections gives each instance's nets in the order d g s b, a b or top bottom; a placed name may
    carry a suffix after a dot for a part of a device. The narrowest pins go first, since they have
    the least room to move.
    """
    requests = []
    for name, p in placed.items():
        instance = name.split(".")[0]
        kind = netlist[instance]["model"]
        if kind.startswith(("nfet", "pfet")):
            terminals = dict(zip("dgsb", connections[instance].split()))
            centre = (p.pin("g")[1] + p.pin("g")[3]) / 2
            for k, terminal in enumerate("bsgd"):
                requests.append((p.pin(terminal), centre + (k - 2) * 1.0, terminals[terminal], f"{name}.{terminal}"))
        elif kind.startswith("res_high_po"):
            terminals = dict(zip(("a0", "b0"), connections[instance].split()))
            for terminal, net in terminals.items():
                pin = p.pin(terminal)
                requests.append((pin, (pin[1] + pin[3]) / 2, net, f"{name}.{terminal}"))
        else:
            terminals = dict(zip(("top", "bottom"), connections[instance].split()))
            for terminal, net in terminals.items():
                level, x0, y0, x1, _ = p.pin(terminal)
                requests.append(((level, x0, y0, x1, y0 + PAD), (x0 + x1) / 2, net, f"{name}.{terminal}"))
        wiring.occupy(p, terminals, name)
    for pin, x, net, where in sorted(requests, key=lambda request: request[0][3] - request[0][1]):
        wiring.drop(pin, wiring.clear_x(pin, x, net), net, where)


def spread(counts):
    """Letters in an order that spreads the rarer one evenly over the row, ends and middle alike."""
    (common, many), (rare, few) = sorted(counts.items(), key=lambda item: -item[1])
    total = many + few
    order = [common] * total
    for k in range(few):
        order[round((k + 0.5) * total / few - 0.5)] = rare
    return order


def interleave(chains):
    """Place the units of two series chains on one row of bars and give each bar its a and b nets.

    chains maps a letter to (steps, side the first unit is entered on, True to fill from the top).
    Entries alternate sides along a chain, so that consecutive units meet on one side.
    """
    order = spread({letter: len(steps) for letter, (steps, _, _) in chains.items()})
    nets = [None] * len(order)
    names = [None] * len(order)
    for letter, (steps, side, from_top) in chains.items():
        positions = [k for k, item in enumerate(order) if item == letter]
        if from_top:
            positions.reverse()
        for i, ((name, net_in, net_out), k) in enumerate(zip(steps, positions)):
            entry = side if i % 2 == 0 else {"a": "b", "b": "a"}[side]
            nets[k] = (net_in, net_out) if entry == "a" else (net_out, net_in)
            names[k] = name
    return names, nets


def ratio_fingers(w_major, w_minor, narrowest, unit=2, tolerance=0.005):
    """The fewest finger counts, in units of two, and one finger width, no narrower than narrowest, that
    give two devices their widths within tolerance.

    The finger width splits the error of the count ratio between the two devices.
    """
    for major in range(1, int(w_major / (unit * narrowest)) + 1):
        minor = max(1, round(major * w_minor / w_major))
        width = snap((w_major / major + w_minor / minor) / (2 * unit))
        errors = (abs(major * unit * width - w_major) / w_major, abs(minor * unit * width - w_minor) / w_minor)
        if narrowest <= width <= FINGER_MAX and max(errors) <= tolerance:
            return major, minor, width
    raise ValueError(f"no finger counts keep {w_major}:{w_minor} within {tolerance:.1%}")


# BLOCKS
def bias():
    netlist = subcircuit("bias")
    cell = gdstk.Cell("bias")
    matched = {"XN0", "XNDAC", "XNP", "XNW"}
    devices = {}
    for instance, spec in netlist.items():
        name = f"bias_{instance}"
        if spec["model"].startswith(("nfet", "pfet")):
            devices[instance] = mos(name, spec["model"], spec["w"], spec["l"], dummies=instance in matched)
        elif spec["model"].startswith("res_high_po"):
            devices[instance] = resistor(name, spec["model"], spec["l"])
        else:
            devices[instance] = mim(name, spec["w"], spec["l"])

    # Terminals: d g s b, a b, top bottom
    connections = {
        "XN0": "iref iref diode_source vss",
        "XNDAC": "dac_ref nbias dac_source vss",
        "XNP": "cdiode nbias feed_source vss",
        "XNW": "wdiode nbias weak_source vss",
        "XT0": "ntail ntail vss vss",
        "XP0": "pdiode pdiode vdd vdd",
        "XW0": "wdiode wdiode vdd vdd",
        "XPT": "ntail pbias vdd vdd",
        "XRS": "diode_source vss",
        "XRN": "iref nbias",
        "XRDAC": "dac_source vss",
        "XRE": "feed_source vss",
        "XRP": "pdiode pbias",
        "XRC": "pdiode cdiode",
        "XRPC": "cdiode pcasc",
        "XRNW": "weak_source vss",
        "XRW": "wdiode pweak",
        "XCN": "nbias vss",
        "XCP": "pbias vdd",
        "XCPC": "pcasc vdd",
        "XCW": "pweak vdd",
        "XCT": "ntail vss",
    }

    # Resistor row
    resistors = ["XRE", "XRS", "XRN", "XRDAC", "XRNW", "XRW", "XRP", "XRC", "XRPC"]
    placed = row(cell, devices, resistors, 0, 0, 2.0)
    res_top = max(p.box[3] for p in placed.values())

    # Channels, each entered from one side
    wiring = Wiring(cell)
    res_nets = ["feed_source", "diode_source", "iref", "nbias", "dac_source", "weak_source", "wdiode",
                "pweak", "pdiode", "pbias", "cdiode", "pcasc", "vss"]
    mos_nets = ["vss", "feed_source", "cdiode", "weak_source", "wdiode", "diode_source", "iref", "nbias",
                "dac_ref", "dac_source", "ntail", "pbias", "pdiode", "vdd"]
    cap_nets = ["nbias", "vss", "ntail", "pweak", "pcasc", "pbias", "vdd"]
    top = res_top + 1.5 + len(res_nets) * TRACK_PITCH
    wiring.channel(res_nets, top)
    top += 1.0 + len(mos_nets) * TRACK_PITCH
    wiring.channel(mos_nets, top)

    # Transistor row, the reference diode between its sinks
    transistors = ["XNP", "XNW", "XN0", "XNDAC", "XT0", "XPT", "XW0", "XP0"]
    mos_placed = row(cell, devices, transistors, 0, top + 2.0, 1.5)
    placed.update(mos_placed)
    top = max(p.box[3] for p in mos_placed.values()) + 1.5 + len(cap_nets) * TRACK_PITCH
    wiring.channel(cap_nets, top)

    # Capacitor row
    capacitors = ["XCN", "XCT", "XCW", "XCPC", "XCP"]
    placed.update(row(cell, devices, capacitors, 0, top + 2.0, 3.0))
    unplaced = sorted(set(netlist) - set(placed))
    if unplaced:
        raise ValueError(f"bias: {', '.join(unplaced)} in the schematic but not placed")

    connect(wiring, netlist, placed, connections)
    ports = ["vdd", "vss", "iref", "dac_ref", "nbias", "pbias", "pcasc", "pweak", "ntail"]
    wiring.finish(-1.0, ports)
    return cell, {net: wiring.pin(net) for net in ports}


def tia():
    netlist = subcircuit("tia")
    cell = gdstk.Cell("tia")

    # XIP is drawn as equal parallel instances, which LVS merges
    parts = {"XIP": 3}
    devices = {}
    for instance, spec in netlist.items():
        name = f"tia_{instance}"
        if spec["model"].startswith(("nfet", "pfet")):
            devices[instance] = mos(name, spec["model"], spec["w"] / parts.get(instance, 1), spec["l"])
        elif spec["model"].startswith("res_high_po"):
            devices[instance] = resistor(name, spec["model"], spec["l"])
        else:
            devices[instance] = mim(name, spec["w"], spec["l"])
    for instance, count in parts.items():
        for k in range(count):
            devices[f"{instance}.{k}"] = devices[instance]

    # Terminals: d g s b, a b, top bottom
    connections = {
        "XM1": "tia_out gate in vss",
        "XM2": "gate in vss vss",
        "XI1": "in nbias sink vss",
        "XIP": "feed pbias vdd vdd",
        "XIPC": "tia_out pcasc feed feed",
        "XIB": "gate pweak vdd vdd",
        "XRT": "replica pweak vdd vdd",
        "XM1R": "replica replica stack vss",
        "XM2R": "stack stack vss vss",
        "XMD": "shift shift replica replica",
        "XIK": "shift nbias shift_source vss",
        "XMF": "drive filtered return return",
        "XIF": "drive drive_bias drive_source vss",
        "XMS": "return drive vss vss",
        "XIU": "return pweak vdd vdd",
        "XFP": "drive_bias pweak vdd vdd",
        "XFD": "drive_bias drive_bias diode_source vss",
        "XOC": "vss gate in in",
        "XRI1": "sink vss",
        "XRL": "tia_out vss",
        "XR2": "gate return",
        "XRIK": "shift_source vss",
        "XRF": "shift filtered",
        "XRIF": "drive_source vss",
        "XRFD": "diode_source vss",
        "XC2": "gate vss",
        "XCF": "filtered vss",
    }

    # Current sinks and their source resistors
    sinks = ["XI1", "XRI1", "XIF", "XRIF", "XFD", "XRFD"]
    placed = row(cell, devices, sinks, 0, 0, 1.5)
    top = max(p.box[3] for p in placed.values())

    # Channels
    # Nets reached only from the row above sit at the top of a channel and those only from below at its
    # bottom, so that fewer drops cross; clear_x moves the drops that still would.
    wiring = Wiring(cell)
    sink_nets = ["vss", "nbias", "in", "sink", "drive_source", "shift_source", "drive", "drive_bias", "diode_source"]
    signal_nets = ["in", "drive_bias", "pcasc", "pweak", "gate", "tia_out", "return", "replica", "filtered", "drive",
                   "shift", "stack"]
    top += 1.5 + len(sink_nets) * TRACK_PITCH
    wiring.channel(sink_nets, top)

    # Input pair with its replicas, load, booster resistor and the shift sink
    inputs = ["XM2", "XM2R", "XM1R", "XM1", "XRL", "XR2", "XMS", "XRF", "XIK", "XRIK"]
    row_placed = row(cell, devices, inputs, 0, top + 2.0, 1.5)
    placed.update(row_placed)
    top = max(p.box[3] for p in row_placed.values()) + 1.5 + len(signal_nets) * TRACK_PITCH
    wiring.channel(signal_nets, top)

    # PMOS sources, cascode and return follower
    sources = ["XIB", "XIPC", "XIU", "XMF", "XMD", "XRT", "XIP.0", "XFP", "XOC"]
    row_placed = row(cell, devices, sources, 0, top + 2.0, 1.5)
    placed.update(row_placed)
    supply_nets = ["vss", "vdd", "pbias", "feed"]
    top = max(p.box[3] for p in row_placed.values()) + 1.5 + len(supply_nets) * TRACK_PITCH
    wiring.channel(supply_nets, top)

    # Capacitors, and the other parts of XIP stacked over the first, so that their drops share its columns
    capacitors = ["XC2", "XCF"]
    placed.update(row(cell, devices, capacitors, 0, top + 2.0, 3.0))
    column = max(placed["XIP.0"].box[0], placed["XCF"].box[2] + 3.0)
    placed["XIP.1"] = place(cell, devices["XIP.1"], column, top + 2.0)
    placed["XIP.2"] = place(cell, devices["XIP.2"], column, placed["XIP.1"].box[3] + 1.5)
    unplaced = sorted(set(netlist) - {name.split(".")[0] for name in placed})
    if unplaced:
        raise ValueError(f"tia: {', '.join(unplaced)} in the schematic but not placed")

    connect(wiring, netlist, placed, connections)
    ports = ["vdd", "vss", "in", "tia_out", "nbias", "pbias", "pcasc", "pweak"]
    wiring.finish(-1.0, ports)
    return cell, {net: wiring.pin(net) for net in ports}


def unit_array(netlist, groups, name, what):
    """Interleaved units of one resistor, with a dummy at each end, and their instance names."""
    names, nets = interleave(groups)
    spec = netlist[names[0]]
    if any((netlist[unit]["model"], netlist[unit]["l"]) != (spec["model"], spec["l"]) for unit in names):
        raise ValueError(f"postamp: the {what} units differ")
    return names, resistor_array(name, spec["model"], spec["l"], nets, "vss")


def postamp():
    netlist = subcircuit("postamp")
    cell = gdstk.Cell("postamp")
    devices = {}

    # Input pair, ABBA with halves of an even finger count
    m1, m2 = netlist["XM1"], netlist["XM2"]
    if (m1["model"], m1["w"], m1["l"]) != (m2["model"], m2["w"], m2["l"]):
        raise ValueError("postamp: XM1 and XM2 differ, the common-centroid pair needs equal devices")
    half = 2 * math.ceil(m1["w"] / 2 / FINGER_MAX / 2 - 1e-9)
    pattern = "A" * half + "B" * 2 * half + "A" * half
    devices["pair"] = mos_array("postamp_pair", m1["model"], m1["l"], m1["w"] / (2 * half), pattern, split=True)

    # Folded sources, interleaved in pairs of fingers
    pl, pr = netlist["XPL"], netlist["XPR"]
    if (pl["model"], pl["l"]) != (pr["model"], pr["l"]):
        raise ValueError("postamp: XPL and XPR differ in model or length")
    major, minor, wf = ratio_fingers(pl["w"], pr["w"], 3 * BAR_PITCH)
    pattern = "".join(2 * letter for letter in spread({"L": major, "R": minor}))
    devices["sources"] = mos_array("postamp_sources", pl["model"], pl["l"], wf, pattern)

    # Single transistors
    for instance in ("XTAIL", "XMF", "XIF"):
        spec = netlist[instance]
        devices[instance] = mos(f"postamp_{instance}", spec["model"], spec["w"], spec["l"])

    # Loads, the input-side one in the middle
    loads = {"L": (chain(netlist, r"XRDL\d*", "left"), "b", False),
             "R": (chain(netlist, r"XRDR\d+", "right"), "a", False)}
    load_names, devices["loads"] = unit_array(netlist, loads, "postamp_loads", "load")

    # Feedback divider, turned so that fb faces down and out and vss face up
    divider = {"F": (chain(netlist, r"XRF\d+", "out"), "b", False),
               "G": (chain(netlist, r"XRG\d+", "fb"), "a", True)}
    divider_names, array = unit_array(netlist, divider, "postamp_divider_array", "divider")
    devices["divider"] = turn("postamp_divider", array)

    # Capacitors
    for instance in ("XCL", "XCC"):
        spec = netlist[instance]
        devices[instance] = mim(f"postamp_{instance}", spec["w"], spec["l"])

    placed_names = {"XM1", "XM2", "XPL", "XPR", "XTAIL", "XMF", "XIF", "XCL", "XCC", *load_names, *divider_names}
    unplaced = sorted(set(netlist) - placed_names)
    if unplaced:
        raise ValueError(f"postamp: {', '.join(unplaced)} in the schematic but not placed")

    # Resistor row over a channel for fb
    wiring = Wiring(cell)
    wiring.channel(["fb"], TRACK_PITCH)
    placed = row(cell, devices, ["loads", "divider"], 0, TRACK_PITCH + 1.0, 2.0)
    # Nets rising from the resistors take the lowest tracks, so that no drop from above meets one
    nets = ["inp", "inn", "source", "ntail", "vss", "left", "right", "out"]
    top = max(p.box[3] for p in placed.values()) + 1.5 + len(nets) * TRACK_PITCH
    wiring.channel(nets, top)

    # Transistor rows
    floor = top + 1.5
    placed.update(row(cell, devices, ["pair", "XTAIL"], 0, floor, 2.0))
    nets = ["left", "right", "pbias", "vdd"]
    top = max(p.box[3] for p in placed.values()) + 1.5 + len(nets) * TRACK_PITCH
    wiring.channel(nets, top)
    placed.update(row(cell, devices, ["sources"], 0, top + 1.5, 2.0))
    nets = ["out", "right", "pweak", "vss", "vdd"]
    top = max(p.box[3] for p in placed.values()) + 1.5 + len(nets) * TRACK_PITCH
    wiring.channel(nets, top)
    placed.update(row(cell, devices, ["XMF", "XIF"], 0, top + 1.5, 3.0))

    # Drops: net and x from the device's left edge, or from its right edge if negative, kept on the
    # pin. right and left rise in two columns through the pair and the sources, so that their tracks
    # stay local; a column drop must not be moved, since its cuts would overlap the riser's.
    column_right = 9.0
    column_left = 11.0
    drops = {
        "pair": {"gA": ("inp", 3.0), "b": ("vss", 5.0), "gB": ("inn", 7.0), "dB": ("right", column_right),
                 "dA": ("left", column_left), "s": ("source", -2.0)},
        "XTAIL": {"d": ("source", 2.0), "g": ("ntail", 3.0), "s": ("vss", 4.0), "b": ("vss", 5.0)},
        "sources": {"g": ("pbias", 5.0), "s": ("vdd", 6.0), "b": ("vdd", 7.0), "dR": ("right", column_right),
                    "dL": ("left", column_left)},
        "XMF": {"b": ("out", 3.0), "s": ("out", 4.0), "d": ("vss", 5.0), "g": ("right", 6.0)},
        "XIF": {"d": ("out", 3.0), "g": ("pweak", 4.0), "s": ("vdd", 5.0), "b": ("vdd", 6.0)},
    }
    for device, terminals in drops.items():
        wiring.occupy(placed[device], {terminal: net for terminal, (net, _) in terminals.items()}, device)
        x0, _, x1, _ = placed[device].box
        for terminal, (net, x) in terminals.items():
            pin = placed[device].pin(terminal)
            wanted = x0 + x if x >= 0 else x1 + x
            x = min(max(wanted, pin[1] + PAD / 2), pin[3] - PAD / 2)
            if x != wanted and wanted in (column_right, column_left):
                raise ValueError(f"postamp: {device}.{terminal} does not reach its column at {wanted}")
            wiring.drop(pin, snap(x), net, f"{device}.{terminal}")

    # Capacitors over the tail and the sources, right of the followers. Their bottom plates are met3
    # on vss, so they start right of every met3 drop.
    reach = max(shape[4] for shape in wiring.shapes if shape[0] == "met3")
    start = max(max(placed[name].box[2] for name in ("XMF", "XIF")) + 3.0, reach + 1.0)
    placed.update(row(cell, devices, ["XCC", "XCL"], start, floor, 3.0))

    # Head drops, two of them from the two ends of the loads' a heads
    heads = {
        "loads": {"right.a": ("right", 0.7), "vss.a": ("vss", -0.7), "left.b": ("left", 0.0)},
        "divider": {"out.b": ("out", 0.0), "vss.b": ("vss", 0.0), "fb.a": ("fb", 0.0)},
    }
    for device, terminals in heads.items():
        wiring.occupy(placed[device], {terminal: net for terminal, (net, _) in terminals.items()}, device)
        for terminal, (net, shift) in terminals.items():
            pin = placed[device].pin(terminal)
            wiring.drop(pin, snap((pin[1] + pin[3]) / 2 + shift), net, f"{device}.{terminal}")

    # Plate drops from the plates' lower edges, the top plates' near their left ends. They cross the
    # tracks that the resistor drops rise to, so clear_x keeps them off those.
    for device, top_net in (("XCC", "right"), ("XCL", "left")):
        wiring.occupy(placed[device], {"top": top_net, "bottom": "vss"}, device)
        level, x0, y0, x1, _ = placed[device].pin("top")
        pin = (level, x0 + PAD / 2, y0, x1 - PAD / 2, y0 + PAD)
        wiring.drop(pin, wiring.clear_x(pin, x0 + PAD, top_net), top_net, f"{device}.top")
        level, x0, y0, x1, _ = placed[device].pin("bottom")
        wiring.drop((level, x0, y0, x1, y0 + PAD), snap((x0 + x1) / 2), "vss", f"{device}.bottom")

    wiring.rise("right", column_right)
    wiring.rise("left", column_left)
    ports = ["vdd", "vss", "inp", "inn", "fb", "out", "pbias", "pweak", "ntail"]
    wiring.finish(-1.0, ports)
    return cell, {net: wiring.pin(net) for net in ports}


# TOP CELL
BLOCK_GAP = 3.0
BUS_GAP = 1.5
SUPPLY = 2.0


def core(blocks):
    """The blocks in a column, left edges aligned, joined by vertical met3 tracks on their left."""
    cell = gdstk.Cell("core")

    # Blocks bottom up, with their port nets as circuits/core.spice names them
    # The post-amplifier is mirrored, so that its input faces the TIA's output and tia_out stays short.
    order = ["postamp", "tia", "bias"]
    mirrored = {"postamp"}
    renamed = {"postamp": {"inp": "tia_out"}}
    landings = {}
    y = 0.0
    for name in order:
        block, ports = blocks[name]
        (x0, y0), (_, y1) = block.bounding_box()
        dx = snap(-x0)
        sign = -1 if name in mirrored else 1
        dy = snap(y + y1 if name in mirrored else y - y0)
        cell.add(gdstk.Reference(block, (dx, dy), x_reflection=name in mirrored))
        for port, (_, px0, py0, _, py1) in ports.items():
            net = renamed.get(name, {}).get(port, port)
            landings.setdefault(net, []).append((snap(sign * (py0 + py1) / 2 + dy), px0 + dx))
        y += y1 - y0 + BLOCK_GAP

    # Bus columns
    # Signal nets take the columns next to the blocks, so that their met2 runs stay short; tracks
    # whose spans are apart share a column.
    spans = {net: (min(y for y, _ in ends), max(y for y, _ in ends)) for net, ends in landings.items()}
    signals = ["tia_out", "in", "inn", "fb", "out"]
    lines = [net for net in landings if net not in signals and net not in ("vdd", "vss")]
    columns = []
    xs = {}
    for net in signals + lines:
        low, high = spans[net]
        k = next((k for k, taken in enumerate(columns)
                  if all(high + TRACK_PITCH < a or b + TRACK_PITCH < low for a, b in taken)), len(columns))
        if k == len(columns):
            columns.append([])
        columns[k].append(spans[net])
        xs[net] = snap(-BUS_GAP - k * TRACK_PITCH)
    outer = -BUS_GAP - (len(columns) - 1) * TRACK_PITCH - TRACK / 2
    for k, net in enumerate(["vss", "vdd"]):
        xs[net] = snap(outer - TRACK - SUPPLY / 2 - k * (SUPPLY + TRACK))

    # Tracks, each port's met2 run and via2
    for net, x in xs.items():
        width = SUPPLY if net in ("vdd", "vss") else TRACK
        low, high = spans[net]
        rect(cell, MET3, x - width / 2, low - TRACK / 2, x + width / 2, high + TRACK / 2)
        for y, start in landings[net]:
            rect(cell, MET2, x - width / 2, y - TRACK / 2, start + PAD, y + TRACK / 2)
            stack(cell, x - width / 2, y - TRACK / 2, x + width / 2, y + TRACK / 2, "met2", "met3")

    # Port labels
    for net in ["vdd", "vss", "in", "out", "tia_out", "iref", "dac_ref", "inn", "fb"]:
        label(cell, "met3", net, xs[net], sum(spans[net]) / 2)
    return cell


def label_ports(cell, ports):
    for net, (level, x0, y0, x1, y1) in ports.items():
        label(cell, level, net, x0 + 0.3, (y0 + y1) / 2)


def write(cell, path):
    library = gdstk.Library(cell.name)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    blocks = {"bias": bias(), "tia": tia(), "postamp": postamp()}

    # Blocks alone for their own checks
    for name, (cell, ports) in blocks.items():
        alone = cell.copy(name)
        label_ports(alone, ports)
        write(alone, out / f"{name}.gds")

    write(core(blocks), out / "core.gds")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# carlumo_layout.py -- gdstk layout of the Carlumo regulator
# ---------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
# MOSFETs: generator, finger width, length, fingers (w in spice/ is the total).
# Resistors: generator, segment length, segments in series.
# MIMs: unit side, units across, units down, all in parallel.

MOS = {
    # bias
    "XMN1":  ("nfet_01v8",      2.0,   2.0,  1),
    "XMN2":  ("nfet_01v8",      2.0,   2.0,  1),
    "XMP3":  ("pfet_01v8",      8.0,   2.0,  1),
    "XMP4A": ("pfet_01v8",      8.0,   2.0,  1),
    "XMP4B": ("pfet_01v8",      8.0,   2.0,  1),
    "XMP4C": ("pfet_01v8",      8.0,   2.0,  1),
    "XMP4D": ("pfet_01v8",      8.0,   2.0,  1),
    "XMS2":  ("pfet_01v8",      0.42, 20.0,  1),
    "XMS3":  ("nfet_01v8",      0.42,  4.0,  1),
    "XMS1":  ("nfet_01v8",      1.0,   1.0,  1),
    "XMEN":  ("nfet_01v8",      0.42,  0.5,  1),
    "XMEK":  ("nfet_01v8",      0.42,  0.5,  1),
    "XMEP":  ("pfet_01v8",      0.42,  0.5,  1),
    "XMES":  ("pfet_01v8",      0.42,  0.5,  1),
    # pin pull-downs and inverters
    "XMPD":  ("nfet_01v8",      0.42, 19.0,  1),
    "XIE1N": ("nfet_01v8",      0.42,  1.0,  1),
    "XIE1P": ("pfet_01v8_lvt",  1.26,  1.0,  1),
    "XIE2N": ("nfet_01v8_lvt",  0.42,  1.0,  1),
    "XIE2P": ("pfet_01v8_lvt",  1.26,  1.0,  1),
    "XIR1N": ("nfet_01v8",      0.42,  1.0,  1),
    "XIR1P": ("pfet_01v8",      1.26,  1.0,  1),
    "XIR2N": ("nfet_01v8",      0.42,  1.0,  1),
    "XIR2P": ("pfet_01v8",      1.26,  1.0,  1),
    # hold timer of the feedforward gate
    "XMTR":  ("nfet_01v8",      1.0,   0.5,  1),
    "XMTS":  ("pfet_01v8",      0.42, 19.0,  1),
    "XMTT":  ("pfet_01v8",      0.42, 19.0,  1),
    "XMTF":  ("pfet_01v8",      0.42, 19.0,  1),
    "XIT1N": ("nfet_01v8",      0.42,  1.0,  1),
    "XIT1P": ("pfet_01v8",      1.26,  1.0,  1),
    "XIT2N": ("nfet_01v8",      0.42,  1.0,  1),
    "XIT2P": ("pfet_01v8",      1.26,  1.0,  1),
    # divider
    "XMK":   ("nfet_01v8",      2.0,   2.0,  8),
    "XMSA":  ("nfet_01v8",      1.0,   0.5,  1),
    "XMSB":  ("nfet_01v8",      1.0,   0.5,  1),
    "XMDS":  ("nfet_01v8_lvt",  4.0,   0.5,  1),
    # first stage: pair halves, tail units, mirror halves
    "XM1A":  ("pfet_01v8_lvt", 24.0,   2.0,  1),
    "XM1B":  ("pfet_01v8_lvt", 24.0,   2.0,  1),
    "XM2A":  ("pfet_01v8_lvt", 24.0,   2.0,  1),
    "XM2B":  ("pfet_01v8_lvt", 24.0,   2.0,  1),
    "DPAIR": ("pfet_01v8_lvt", 24.0,   2.0,  1),
    "XMT1":  ("pfet_01v8",      8.0,   2.0,  1),
    "XMT2":  ("pfet_01v8",      8.0,   2.0,  1),
    "XM3A":  ("nfet_01v8",      6.0,   4.0,  1),
    "XM3B":  ("nfet_01v8",      6.0,   4.0,  1),
    "XM4A":  ("nfet_01v8",      6.0,   4.0,  1),
    "XM4B":  ("nfet_01v8",      6.0,   4.0,  1),
    "DMIR":  ("nfet_01v8",      6.0,   4.0,  1),
    # second stage, its input in the middle of the mirror row
    "XMI":   ("nfet_01v8",      3.0,   2.0,  1),
    "XMD":   ("pfet_01v8",      4.0,   0.5,  1),
    "XMO":   ("pfet_01v8",      4.0,   0.5,  1),
    "XMS":   ("nfet_01v8",      2.25,  4.0,  1),
    "XMEV":  ("nfet_01v8",      0.42,  0.5,  1),
    "XMEC":  ("nfet_01v8",      0.42,  0.5,  1),
    "XMEG":  ("pfet_01v8_lvt",  4.0,   0.5,  1),
    # bleeder from VOUT, gate on V1
    "XMB":   ("nfet_01v8",      8.0,   2.0,  2),
    # V1 clamp, its sense device in halves like the mirror
    "XMCSA": ("nfet_01v8",      3.0,   2.0,  1),
    "XMCSB": ("nfet_01v8",      3.0,   2.0,  1),
    "XMCB":  ("pfet_01v8",      4.0,   2.0,  1),
    "XMCL":  ("nfet_01v8",      2.0,   0.5,  1),
    # feedforward with its diode, and pass device
    "XMFS":  ("nfet_01v8",      2.0,   2.0,  1),
    "XMFD":  ("pfet_01v8",     14.0,   0.5,  1),
    "XMED":  ("pfet_01v8",      0.42,  0.5,  1),
    "XMHN":  ("nfet_01v8",      1.0,   0.5,  1),
    "XMHP":  ("pfet_01v8",      1.0,   0.5,  1),
    "XMF":   ("pfet_01v8",     14.0,   0.5,  6),
    "XMP":   ("pfet_01v8",     10.0,   0.15, 40),
    # ripple injector, named apart from the blocks' own devices of the same instance name
    "PSR_XMBN": ("nfet_01v8",       1.0,   8.0,  1),
    "PSR_XMBR": ("pfet_01v8_lvt",   0.42,  1.0,  1),
    "PSR_XMF":  ("pfet_01v8_lvt",   5.0,   0.35, 4),
    "PSR_XMB":  ("nfet_01v8",       4.0,   2.0,  3),
    "PSR_XMD":  ("pfet_01v8",       0.42,  0.35, 1),
    "PSR_XMS":  ("pfet_01v8",       5.0,   0.35, 4),
    "PSR_XMO":  ("pfet_01v8",       5.0,   0.35, 4),
    "PSR_XMN":  ("nfet_01v8",       4.05,  2.0,  3),
    "PSR_XMO2": ("pfet_01v8",       4.5,   0.35, 1),
    "PSR_XMN2": ("nfet_01v8",       4.5,   2.0,  1),
}

RES = {
    # bias
    "XR1":   ("res_high_po_1p41", 25.125, 4),
    # divider, one unit
    "XRDIV": ("res_high_po_1p41", 85.0,   1),
    # split unit: pieces between the taps, and below the range B tap
    "XRM":   ("res_high_po_1p41", 14.19,  1),
    "XRL0":  ("res_high_po_1p41", 26.5,   1),
    # gate bias of Mf
    "XRB":   ("res_high_po_0p35", 50.0,  26),
    # ripple injector: bias filter, sink degeneration, Z2's pull-up, each in an even count
    "XRF":   ("res_high_po_0p35", 50.0,  20),
    "XRSB":  ("res_high_po_0p35",  5.0,   2),
    "XRSN":  ("res_high_po_0p35",  5.0,   2),
    "XRSN2": ("res_high_po_0p35", 13.5,   2),
    "XRZ2":  ("res_high_po_0p35", 50.0,  10),
}

# Divider row, numbered from the right: a dummy, 12 units symmetric about the centre
# (U above the range A tap, L below the split unit) with the split unit in the middle,
# a dummy. Both strings have their centroid on the middle position. The split unit
# (SPLIT, left to right) is a pair of each piece about the middle, with the tap
# switches between its halves and short dummies at its ends.
DIVIDER = "DUULULUDULULUUD"
SPLIT = [("D", None, None), ("XRLA", "TAPB", "NL"), ("XRMA", "TAPA", "NM"), "switches",
         ("XRMB", "TAPB", "NM"), ("XRLB", "N8", "NL"), ("D", None, None)]
UPPER_ORDER = [13, 12, 10, 8, 6, 4, 2, 1]      # from VOUT down to TAPA
LOWER_ORDER = [3, 5, 9, 11]                     # from the split unit down to VSS

# Pull-down of each pin, in series from the pin to VSS
PULL_DOWN_STACK = 12
PULL_DOWN_ROW = 3

MIM = {
    "XCM1":  (29.0,   2, 2),
    "XCM2":  (25.0,   2, 2),
    "XCC":   (30.0,   1, 1),
    "XCX":   (20.0,   1, 1),
    "XCEI":  (10.0,   1, 1),
    "XCT":   (19.0,   1, 1),
    "PSR_XCF":  (16.0,   2, 2),
    "PSR_XCBR": (20.0,   2, 2),
    "PSR_XCS":  (28.5,   2, 2),
    "PSR_XCY":  (22.5,   2, 2),
    "PSR_XCZ2": (16.0,   2, 2),
    "XCF":   (15.0,   1, 1),
}

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)
PSDM = (94, 20)
METALS = [M1, M2, M3, M4, M5]

# via between metal k and k+1: cut, lower pad, upper pad
VIAS = {
    0: (0.15, 0.32, 0.32),
    1: (0.20, 0.37, 0.50),
    2: (0.20, 0.50, 0.45),
    3: (0.80, 1.20, 1.60),
}
VIA_CUTS = [VIA1, VIA2, VIA3, VIA4]
VIA_SPACE = [0.17, 0.20, 0.20, 0.80]

STUB = 0.32          # m2 stub width
TRACK = 0.5          # m3 track width, flush with the via pads
TRACK_PITCH = 1.0
SPINE = 0.6          # m4 spine width
SPINE_PITCH = 1.4
SIDE = 1.0           # room beside a MOSFET for its gate and bulk stubs
GAP = 0.6            # between footprints in a row


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height=None):
        # centre on the grid first, so that a cut keeps its size
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, x, y, low, high):
        for level in range(low, high):
            cut, pad_low, pad_high = VIAS[level]
            self.box(METALS[level], x, y, pad_low)
            self.box(METALS[level + 1], x, y, pad_high)
            self.box(VIA_CUTS[level], x, y, cut)

    def via_array(self, x0, y0, x1, y1, level):
        cut, _, _ = VIAS[level]
        margin = (VIAS[level][2] - cut) / 2
        pitch = cut + VIA_SPACE[level]
        nx = max(1, int((x1 - x0 - 2 * margin + VIA_SPACE[level]) // pitch))
        ny = max(1, int((y1 - y0 - 2 * margin + VIA_SPACE[level]) // pitch))
        startx = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2)
        starty = snap((y0 + y1) / 2 - (ny - 1) * pitch / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(VIA_CUTS[level], startx + i * pitch, starty + j * pitch, cut)
        return nx * ny

    def label(self, metal, text, x0, y0, x1, y1):
        number = metal[0]
        self.rect((number, 16), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=5))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))


# ---------------------------------------------------------------------------
# Kit devices from Magic's generators
# ---------------------------------------------------------------------------

class Device:
    """One generated kit device, with its geometry in the cell's own frame."""

    def __init__(self, key, cell):
        self.key = key
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        self.m1 = sorted((bounds(p) for p in cell.polygons if layer_of(p) == M1), key=lambda b: b[0])
        taps = [bounds(p) for p in cell.polygons if layer_of(p) == TAP]
        self.ring = (min(b[0] for b in taps), min(b[1] for b in taps),
                     max(b[2] for b in taps), max(b[3] for b in taps)) if taps else None

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def layer_of(polygon):
    return (polygon.layer, polygon.datatype)


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


def variant_name(kind, *values):
    text = "_".join(f"{value:g}".replace(".", "p") for value in values)
    return f"carlumo_{kind}_{text}"


def variants():
    """Every distinct generator call, keyed by the cell name it becomes."""
    calls = {}
    for generator, width, length, fingers in MOS.values():
        name = variant_name(generator, width, length, fingers)
        calls[name] = (generator, {"w": width, "l": length, "nf": fingers, "topc": 0})
    for generator, length, _ in RES.values():
        calls[variant_name(generator, length)] = (generator, {"l": length})
    for side, _, _ in MIM.values():
        calls[variant_name("cap_mim_m3_1", side)] = ("cap_mim_m3_1", {"w": side, "l": side})
    return calls


GENERATOR_SCRIPT = """\
proc make {generator file args} {
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    set before [cellname list allcells]
    load holder_$file
    box values 0 0 0 0
    magic::gencell sky130::$generator holder_$file {*}$parameters
    foreach cell [cellname list allcells] {
        if {[lsearch $before $cell] < 0 && $cell ne "holder_$file"} { set made $cell }
    }
    load $made
    gds write $file.gds
}
"""


def generate(folder):
    """Run Magic once over every device variant, unless nothing changed."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [GENERATOR_SCRIPT]
    for name, (generator, parameters) in sorted(variants().items()):
        settings = " ".join(f"{key} {value}" for key, value in parameters.items())
        lines.append(f"make sky130_fd_pr__{generator} {name} {settings}")
    lines.append("quit -noprompt")
    script = "\n".join(lines) + "\n"
    path = folder / "generate.tcl"
    stamp = folder / "generate.done"
    if not (stamp.exists() and stamp.read_text() == script):
        stamp.unlink(missing_ok=True)
        path.write_text(script)
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), path.name],
            cwd=folder, input="", capture_output=True, text=True)
        (folder / "generate.log").write_text(result.stdout + result.stderr)
        for name in variants():
            if not (folder / f"{name}.gds").exists():
                sys.exit(f"carlumo_layout: Magic made no {name}.gds, see {folder}/generate.log")
        stamp.write_text(script)

    devices = {}
    for name in variants():
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        top = library.top_level()
        if len(top) != 1 or top[0].references:
            sys.exit(f"carlumo_layout: {name}.gds is not one flat cell")
        cell = top[0]
        cell.name = name
        devices[name] = Device(name, cell)
    return devices


# ---------------------------------------------------------------------------
# Placed devices and their stubs
# ---------------------------------------------------------------------------
# Every terminal leaves its device as a metal-2 stub that rises to the routing
# channel above the row. A stub is (net, x, y of its foot).

def mos_device(devices, instance):
    generator, width, length, fingers = MOS[instance]
    return devices[variant_name(generator, width, length, fingers)]


def mos_width(device):
    return device.width + 2 * SIDE


def place_mos(canvas, device, x, y, drain, gate, source, bulk):
    """Place a MOSFET with its footprint's lower left corner at (x, y)."""
    dx = x + SIDE - device.x0
    dy = y - device.y0
    canvas.place(device.cell, dx, dy)
    stubs = []

    stripes = [b for b in device.m1 if b[3] - b[1] > b[2] - b[0]]
    pads = [b for b in device.m1 if b[3] - b[1] <= b[2] - b[0]]
    for index, (x0, y0, x1, y1) in enumerate(sorted(stripes)):
        centre = dx + (x0 + x1) / 2
        top = dy + y1
        canvas.rect(M1, centre - 0.16, top - 0.32, centre + 0.16, top)
        canvas.via(centre, top - 0.16, 0, 1)
        stubs.append((source if index % 2 == 0 else drain, centre, top - 0.16))

    # gate pads joined below the fingers, out to the left stub
    low = min(b[1] for b in pads)
    right = max(b[2] for b in pads)
    stub_x = x + SIDE / 2
    canvas.rect(M1, stub_x - 0.16, dy + low - 0.25, dx + right, dy + low + 0.1)
    canvas.via(stub_x, dy + low - 0.09, 0, 1)
    stubs.append((gate, stub_x, dy + low - 0.09))

    stubs.append(ring_stub(canvas, device, dx, dy, x + mos_width(device) - SIDE / 2, bulk))
    return stubs


def res_device(devices, instance):
    generator, length, _ = RES[instance]
    return devices[variant_name(generator, length)]


def res_pitch(device):
    rpm = [bounds(p) for p in device.cell.polygons if layer_of(p) == (86, 20)]
    rpm_width = max(b[2] for b in rpm) - min(b[0] for b in rpm)
    ring_width = device.ring[2] - device.ring[0]
    return snap(max(ring_width + 0.3, rpm_width + 0.9))


def res_ends(device, dx, dy):
    """Bottom and top contact pads of a segment placed at offset (dx, dy)."""
    low, high = sorted(device.m1, key=lambda b: b[1])
    return [(dx + b[0], dy + b[1], dx + b[2], dy + b[3]) for b in (low, high)]


def place_segments(canvas, device, x, y, count):
    """A row of equal segments; returns the end pads of each and the row's right edge."""
    pitch = res_pitch(device)
    ends = []
    for index in range(count):
        dx = x + SIDE - device.x0 + index * pitch
        dy = y - device.y0
        canvas.place(device.cell, dx, dy)
        ends.append(res_ends(device, dx, dy))

    # one implant over the run, since the gaps between segments are narrower than its spacing
    implant = [bounds(p) for p in device.cell.polygons if layer_of(p) == PSDM]
    canvas.rect(PSDM, x + SIDE, y, x + SIDE + device.width + (count - 1) * pitch,
                y + max(b[3] for b in implant) - min(b[1] for b in implant))
    right = x + SIDE + device.width + (count - 1) * pitch + SIDE
    return ends, right


def pad_stub(canvas, pad, net, offset=0.0):
    x0, y0, x1, y1 = pad
    centre = (x0 + x1) / 2 + offset
    middle = (y0 + y1) / 2
    canvas.rect(M1, centre - 0.16, middle - 0.16, centre + 0.16, middle + 0.16)
    canvas.via(centre, middle, 0, 1)
    return (net, centre, middle)


def link(canvas, first, second):
    """Metal-1 bar between two end pads at the same height."""
    low = max(first[1], second[1]) + 0.3
    high = min(first[3], second[3]) - 0.3
    canvas.rect(M1, min(first[0], second[0]), low, max(first[2], second[2]), high)


def ring_stub(canvas, device, dx, dy, x_stub, net):
    """Bulk contact on the right side of a device's guard ring."""
    ring_x = dx + device.ring[2] - 0.085
    ring_y = dy + (device.ring[1] + device.ring[3]) / 2
    canvas.box(MCON, ring_x, ring_y, 0.17)
    canvas.rect(M1, ring_x - 0.145, ring_y - 0.2, x_stub + 0.16, ring_y + 0.2)
    canvas.via(x_stub, ring_y, 0, 1)
    return (net, x_stub, ring_y)


def chain(canvas, device, x, y, count, first, last, bulk):
    """Series chain of straight segments joined alternately at the bottom and the top.

    An even count leaves both ends at the top."""
    ends, right = place_segments(canvas, device, x, y, count)
    for index in range(count - 1):
        side = 0 if index % 2 == 0 else 1
        link(canvas, ends[index][side], ends[index + 1][side])
    stubs = [pad_stub(canvas, ends[0][1], first)]
    stubs.append(pad_stub(canvas, ends[-1][1 if count % 2 == 0 else 0], last))
    pitch = res_pitch(device)
    dx = x + SIDE - device.x0 + (count - 1) * pitch
    stubs.append(ring_stub(canvas, device, dx, y - device.y0, right - SIDE / 2, bulk))
    return stubs, right


# ---------------------------------------------------------------------------
# Channels and spines
# ---------------------------------------------------------------------------

class Spines:
    """Vertical metal-4 buses left of a column, one for each net that crosses rows."""

    def __init__(self, order, x_right):
        self.right = x_right
        self.x = {net: x_right - (index + 1) * SPINE_PITCH for index, net in enumerate(order)}
        self.low = {}
        self.high = {}

    def touch(self, net, y):
        self.low[net] = min(self.low.get(net, y), y)
        self.high[net] = max(self.high.get(net, y), y)

    def draw(self, canvas, extend=None):
        for net, (low, high) in self.extent(extend).items():
            x = self.x[net]
            canvas.rect(M4, x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)

    def extent(self, extend=None):
        extend = extend or {}
        result = {}
        for net in self.low:
            low, high = self.low[net], self.high[net]
            if net in extend:
                low, high = min(low, extend[net][0]), max(high, extend[net][1])
            result[net] = (low, high)
        return result


def channel(canvas, stubs, y0, spines=None, spined=(), down=False):
    """Route stubs to metal-3 tracks above y0 (below it when down); nets in
    `spined` also reach their spine, on either side. Returns the far edge of
    the channel."""
    pins = {}
    for net, x, *_ in stubs:
        pins.setdefault(net, []).append(x)
    intervals = []
    for net, xs in pins.items():
        low, high = min(xs), max(xs)
        if net in spined:
            low = min(low, spines.x[net])
            high = max(high, spines.x[net])
        intervals.append((low, high, net))
    tracks = []
    row_of = {}
    for low, high, net in sorted(intervals):
        for index, last in enumerate(tracks):
            if last + 1.2 < low:
                tracks[index] = high
                row_of[net] = index
                break
        else:
            tracks.append(high)
            row_of[net] = len(tracks) - 1
    sign = -1 if down else 1

    def track_y(net):
        return y0 + sign * (0.6 + row_of[net] * TRACK_PITCH)

    for low, high, net in intervals:
        y = track_y(net)
        canvas.rect(M3, low - 0.25, y - TRACK / 2, high + 0.25, y + TRACK / 2)
        if net in spined:
            canvas.via(spines.x[net], y, 2, 3)
            spines.touch(net, y)
    for net, x, foot, *layer in stubs:
        y = track_y(net)
        if layer:
            canvas.rect(M4, x - 0.4, foot, x + 0.4, y + 0.3)
            canvas.via(x, y, 2, 3)
        else:
            canvas.rect(M2, x - STUB / 2, foot, x + STUB / 2, y)
            canvas.via(x, y, 1, 2)
    return y0 + sign * (0.6 + (len(tracks) - 1) * TRACK_PITCH + 0.8)


def crossing(rows):
    """Nets with stubs in more than one row."""
    seen = {}
    for index, build in enumerate(rows):
        if callable(build):
            for net, *_ in build(Canvas("scratch"), 0.0)[0]:
                seen.setdefault(net, set()).add(index)
    return {net for net, where in seen.items() if len(where) > 1}


def column(canvas, rows, spines, spined, y0=0.0, busy=()):
    """Stack rows bottom to top, each with its channel above it.

    A row is a callable of (canvas, y) returning its stubs and its top, or a
    number, which is left empty. A row is raised until its channel clears the
    busy bands, where tracks from the other side of the spines run. Returns
    the top, the (bottom, top) of each row with its channel, and the bands."""
    placed = []
    bands = []
    y = y0
    for build in rows:
        if not callable(build):
            placed.append((y, y + build))
            y += build
            continue
        if busy:
            y += clearance(build, y, spines, spined, busy)
        stubs, top = build(canvas, y)
        end = channel(canvas, stubs, top + 0.8, spines, spined)
        placed.append((y, end))
        bands.append((top + 0.8, end))
        y = end + 1.0
    return y, placed, bands


def clearance(build, y, spines, spined, busy, margin=1.0):
    """Rise that keeps the channel of a row off every busy band."""
    scratch = Canvas("scratch")
    stubs, top = build(scratch, y)
    end = channel(scratch, stubs, top + 0.8, Spines(SPINE_ORDER, spines.right), spined)
    low, high = top + 0.8, end
    rise = 0.0
    moved = True
    while moved:
        moved = False
        for start, stop in busy:
            if low + rise < stop + margin and high + rise > start - margin:
                rise = stop + margin - low
                moved = True
    return rise


# ---------------------------------------------------------------------------
# Regions
# ---------------------------------------------------------------------------

SPINE_ORDER = ["VSS", "VIN", "VBP", "VBN", "KICK", "SRC", "VOUT", "VFBO", "VFBI", "V1", "VG", "VREF", "VF", "VD",
               "CLAMP", "TAIL", "N1", "ND", "ENB", "ENI", "RNGB", "RNGI", "EN", "RANGE", "HOLD", "HOLDB",
               "TMR", "PE3", "PE6", "PE9", "PR3", "PR6", "PR9", "BR", "VBNF", "X", "Y", "Z", "Z2", "SB",
               "SN", "SN2"]
EXPORTS = ["VIN", "VSS", "VBP", "VBN", "VOUT", "VFBO", "VFBI", "VREF", "V1", "VG", "EN", "RANGE", "ENB", "ENI"]


def mos_row(devices, entries, x0=0.0, tail=None):
    """Row of MOSFETs left to right; entries are (instance, drain, gate, source, bulk).

    tail(canvas, x, y) may add more to the right and return (stubs, top)."""
    def build(canvas, y):
        stubs = []
        top = y
        x = x0
        for instance, drain, gate, source, bulk in entries:
            device = mos_device(devices, instance)
            stubs += place_mos(canvas, device, x, y, drain, gate, source, bulk)
            x += mos_width(device) + GAP
            top = max(top, y + device.height)
        if tail is not None:
            more, high = tail(canvas, x, y)
            stubs += more
            top = max(top, high)
        return stubs, top
    return build


def row_box(devices, entries, x0, y):
    """Footprints of a row of MOSFETs, and the bulk stub of its last device."""
    x = x0
    height = 0.0
    for instance, *_ in entries:
        device = mos_device(devices, instance)
        height = max(height, device.height)
        last = (x, device)
        x += mos_width(device) + GAP
    x, device = last
    bulk = (x + mos_width(device) - SIDE / 2, y - device.y0 + (device.ring[1] + device.ring[3]) / 2)
    return (x0, y, x + mos_width(device), y + height), bulk


# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------
# A guarded group of PMOS shares one N-well: an N-tap ring on the well's net
# just inside the well edge, and a P-tap ring on VSS outside it, both strapped
# in metal 1.

LICON = (66, 44)
NSDM = (93, 44)
RING = 0.41          # tap width, one contact across
RING_CLEAR = 0.5     # group footprints to the N-tap ring, clear of the devices' own implant
WELL_OVER = 0.2      # well beyond the N-tap ring
RING_SPACE = 0.3     # well edge to the P-tap ring
RING_ROOM = 2.5      # group footprints to anything outside its rings


def grow(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def frame(canvas, layer, box, width):
    x0, y0, x1, y1 = box
    canvas.rect(layer, x0, y0, x1, y0 + width)
    canvas.rect(layer, x0, y1 - width, x1, y1)
    canvas.rect(layer, x0, y0, x0 + width, y1)
    canvas.rect(layer, x1 - width, y0, x1, y1)


def tap_ring(canvas, box, implant):
    """Tap ring whose outer edge is box, with li and metal 1 over it."""
    frame(canvas, TAP, box, RING)
    frame(canvas, implant, grow(box, 0.125), RING + 0.25)
    frame(canvas, LI, grow(box, -0.04), RING - 0.08)
    frame(canvas, M1, box, RING)
    x0, y0, x1, y1 = grow(box, -RING / 2)
    pitch = 0.51
    across = int((x1 - x0) // pitch)
    down = int((y1 - y0) // pitch)
    for cut in (LICON, MCON):
        for step in range(across + 1):
            canvas.box(cut, x0 + step * pitch, y0, 0.17)
            canvas.box(cut, x0 + step * pitch, y1, 0.17)
        for step in range(1, down):
            canvas.box(cut, x0, y0 + step * pitch, 0.17)
            canvas.box(cut, x1, y0 + step * pitch, 0.17)


def guard(canvas, box, bulk, vss):
    """Rings around a group of PMOS footprints (box).

    bulk is a device's bulk stub on the well's net, joined to the N-tap ring;
    vss is a point of the VSS spine, joined to the P-tap ring."""
    n_ring = grow(box, RING_CLEAR + RING)
    well = grow(n_ring, WELL_OVER)
    p_ring = grow(well, RING_SPACE + RING)
    canvas.rect(NWELL, *well)
    tap_ring(canvas, n_ring, NSDM)
    tap_ring(canvas, p_ring, PSDM)

    x, y = bulk
    canvas.rect(M1, x, y - 0.2, n_ring[2], y + 0.2)
    x, y = vss
    canvas.rect(M1, x - 0.16, y - 0.2, p_ring[0] + RING, y + 0.2)
    canvas.via(x, y, 0, 3)


# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

def bias(devices):
    """Beta multiplier with its start-up and RB beside it.

    Returns the cell and the channel bands, where its tracks meet the spines."""
    canvas = Canvas("carlumo_bias")
    spines = Spines(SPINE_ORDER, 0.0)

    sinks = [
        ("XMN1", "VBN", "VBN", "VSS", "VSS"),
        ("XMN2", "VBP", "VBN", "VSS", "VSS"),
        ("XMS1", "VBP", "KICK", "VBN", "VSS"),
        ("XMS3", "KICK", "VBN", "VSS", "VSS"),
        ("XMEN", "VBN", "ENB", "VSS", "VSS"),
        ("XMEK", "KICK", "ENB", "VSS", "VSS"),
    ]
    diode = [
        ("XMP3", "VBP", "VBP", "VIN", "VIN"),
        ("XMS2", "KICK", "VBN", "KSRC", "VIN"),
        ("XMES", "KSRC", "ENB", "VIN", "VIN"),
        ("XMEP", "VBP", "ENI", "VIN", "VIN"),
    ]
    k_side = [(name, "VBN", "VBP", "SRC", "SRC") for name in ("XMP4A", "XMP4B", "XMP4C", "XMP4D")]

    def k_side_row(canvas, y):
        low = y + RING_ROOM
        stubs, top = mos_row(devices, k_side, tail=resistor)(canvas, low)
        box, bulk = row_box(devices, k_side, 0.0, low)
        guard(canvas, box, bulk, (spines.x["VSS"], (box[1] + box[3]) / 2))
        return stubs, top + RING_ROOM

    def resistor(canvas, x, y):
        device = res_device(devices, "XR1")
        stubs, _ = chain(canvas, device, x + 2.0, y, RES["XR1"][2], "VIN", "SRC", "VSS")
        return stubs, y + device.height

    rows = [mos_row(devices, sinks), mos_row(devices, diode), k_side_row]
    exports = ["VIN", "VSS", "VBP", "VBN", "ENB", "ENI"]
    top, _, bands = column(canvas, rows, spines, crossing(rows) | set(exports))
    spines.draw(canvas, {net: (top, top) for net in exports})
    for net in exports:
        x = spines.x[net]
        canvas.label(M4, net, x - SPINE / 2, top - 0.9, x + SPINE / 2, top + 0.3)
    return canvas.cell, bands


# ---------------------------------------------------------------------------
# Divider, RB and the MIM arrays over them
# ---------------------------------------------------------------------------

def ring_tie(canvas, pad, ring, bottom):
    """Tie an end pad to the guard ring below or above it."""
    centre = (pad[0] + pad[2]) / 2
    if bottom:
        canvas.rect(M1, centre - 0.2, ring[1] - 0.06, centre + 0.2, pad[1] + 0.3)
        canvas.box(MCON, centre, ring[1] + 0.085, 0.17)
    else:
        canvas.rect(M1, centre - 0.2, pad[3] - 0.3, centre + 0.2, ring[3] + 0.06)
        canvas.box(MCON, centre, ring[3] - 0.085, 0.17)


def divider_row(devices, x0, marks):
    """Divider units with end dummies, the minimum-load sink on their right, and Cm1 over them.

    Units are counted from the right, so that the top of the upper string lies
    at the far end from the spines, under the VOUT pin. Links of the bottom
    ends run in a channel of their own below the row."""
    sink = mos_device(devices, "XMK")
    unit = res_device(devices, "XRDIV")
    pitch = res_pitch(unit)
    bottom_room = 0.6 + 7 * TRACK_PITCH + 0.8
    middle = len(DIVIDER) // 2
    switches = [("XMSA", "TAPA", "RNGB", "VFBO"), ("XMSB", "TAPB", "RNGI", "VFBO")]

    def build(canvas, y):
        low = y + bottom_room
        dy = low - unit.y0
        top_stubs = []
        bottom_stubs = []
        stubs = []

        # left half of the units, the split unit, right half, each column a pitch on
        ends, _ = place_segments(canvas, unit, x0, low, middle)
        columns = [x0 + SIDE + index * pitch for index in range(middle)]
        left = columns[-1] + pitch
        split_ends = []
        for entry in SPLIT:
            if entry == "switches":
                x = left - pitch + unit.width + GAP
                for instance, drain, gate, source in switches:
                    device = mos_device(devices, instance)
                    stubs += place_mos(canvas, device, x, low + unit.height - device.height,
                                       drain, gate, source, "VSS")
                    x += mos_width(device) + GAP
                left = x
                continue
            piece = res_device(devices, "XRL0" if entry[0] in ("D", "XRLA", "XRLB") else "XRM")
            more, _ = place_segments(canvas, piece, left - SIDE, low, 1)
            split_ends.append((entry, piece, left, more[0]))
            left += pitch
        more, right = place_segments(canvas, unit, left - SIDE, low, middle)
        columns += [None] + [left + index * pitch for index in range(middle)]
        ends += [None] + more

        # one implant over each half and its side of the split unit, whose gaps are too narrow
        implant = [bounds(p) for p in unit.cell.polygons if layer_of(p) == PSDM]
        height = max(b[3] for b in implant) - min(b[1] for b in implant)
        gap = [index for index, entry in enumerate(SPLIT) if entry == "switches"][0]
        canvas.rect(PSDM, x0 + SIDE, low, split_ends[gap - 1][2] + unit.width, low + height)
        canvas.rect(PSDM, split_ends[gap][2], low, right - SIDE, low + height)

        rings = [None if left is None else
                 (left + unit.ring[0] - unit.x0, dy + unit.ring[1], left + unit.ring[2] - unit.x0, dy + unit.ring[3])
                 for left in columns]
        ends.reverse()
        rings.reverse()
        stubs += place_mos(canvas, sink, right + GAP, low + unit.height - sink.height, "VOUT", "VBN", "VSS", "VSS")

        # split pieces: tops to the channel above, bottoms linked through the one below
        for (name, first, second), piece, left, (bottom, top) in split_ends:
            if name == "D":
                ring = (left + piece.ring[0] - piece.x0, low - piece.y0 + piece.ring[1],
                        left + piece.ring[2] - piece.x0, low - piece.y0 + piece.ring[3])
                ring_tie(canvas, bottom, ring, True)
                ring_tie(canvas, top, ring, False)
                continue
            top_stubs.append(pad_stub(canvas, top, first))
            bottom_stubs.append(pad_stub(canvas, bottom, second))

        # discharge, right of the sink
        x = right + GAP + mos_width(sink) + GAP
        device = mos_device(devices, "XMDS")
        stubs += place_mos(canvas, device, x, low + unit.height - device.height, "VOUT", "ENB", "VSS", "VSS")

        # dummies tied to the ring at both ends
        for index, kind in enumerate(DIVIDER):
            if kind == "D" and ends[index] is not None:
                ring_tie(canvas, ends[index][0], rings[index], True)
                ring_tie(canvas, ends[index][1], rings[index], False)

        # strings: links alternate between the bottom and the top ends
        for order, head, tail in ((UPPER_ORDER, "VOUT", "TAPA"), (LOWER_ORDER, "N8", "VSS")):
            if head != "VOUT":
                top_stubs.append(pad_stub(canvas, ends[order[0]][1], head))
            for step, (first, second) in enumerate(zip(order, order[1:])):
                side = 0 if step % 2 == 0 else 1
                net = f"N{first}_{second}"
                target = bottom_stubs if side == 0 else top_stubs
                target.append(pad_stub(canvas, ends[first][side], net))
                target.append(pad_stub(canvas, ends[second][side], net))
            last_side = 0 if (len(order) - 1) % 2 == 0 else 1
            if tail == "VSS":
                ring_tie(canvas, ends[order[-1]][last_side], rings[order[-1]], last_side == 0)
            else:
                top_stubs.append(pad_stub(canvas, ends[order[-1]][last_side], tail))
        channel(canvas, bottom_stubs, low - 0.3, down=True)

        top_stubs.append(ring_stub(canvas, unit, columns[-1] - unit.x0, dy, right - SIDE / 2, "VSS"))

        # sense plate over the top of the upper string, for the straps from the VOUT pin
        pad = ends[UPPER_ORDER[0]][1]
        centre = (pad[0] + pad[2]) / 2
        plate = (centre - 1.8, pad[1], centre + 1.8, pad[3] + 3.6)
        for metal in METALS:
            canvas.rect(metal, *plate)
        marks["sense"] = plate
        marks["sense_cuts"] = [canvas.via_array(*plate, level) for level in range(4)]
        top_stubs.append(("VOUT", centre, plate[3] - 0.5, "m4"))

        buses, _, _ = mim_array(canvas, devices, "XCM1", x0, low + 4.0, "V1", "VOUT")
        return stubs + top_stubs + buses, plate[3] + 0.5
    return build


def gate_bias_row(devices, x0):
    """RB, which biases the gate of Mf, under Cm2.

    Its stubs rise on metal 2 under the array to the channel above it."""
    def build(canvas, y):
        device = res_device(devices, "XRB")
        stubs, _ = chain(canvas, device, x0 + 2.0, y + 2.0, RES["XRB"][2], "VD", "VF", "VSS")
        buses, _, top = mim_array(canvas, devices, "XCM2", x0, y, "VG", "VOUT")
        return stubs + buses, top
    return build


def mim_array(canvas, devices, instance, x0, y0, top_net, bottom_net):
    """Units in a grid; top plates gather on a bus at the left, bottom plates on the right.

    Returns the two buses as metal-4 stubs, the array's right edge and its top."""
    side, across, down = MIM[instance]
    device = devices[variant_name("cap_mim_m3_1", side)]
    plates = sorted((bounds(p) for p in device.cell.polygons if layer_of(p) == M4),
                    key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    plate, strip = plates[-1], plates[0]
    pitch_x = device.width + 1.5
    pitch_y = device.height + 3.0
    left_bus = x0 + 0.4
    first = x0 + 2.0
    right_bus = first + across * pitch_x - 1.5 + 1.0
    for row in range(down):
        dy = y0 + 1.2 + row * pitch_y - device.y0
        top = dy + device.y1
        bottom = dy + device.y0
        canvas.rect(M4, left_bus - 0.4, top + 0.4, first + (across - 1) * pitch_x + 0.5 * device.width + 0.4, top + 1.2)
        canvas.rect(M4, first - device.x0 + strip[0], bottom - 1.2, right_bus + 0.4, bottom - 0.4)
        for column in range(across):
            dx = first + column * pitch_x - device.x0
            canvas.place(device.cell, dx, dy)
            tab = first + column * pitch_x + 0.5 * device.width
            canvas.rect(M4, tab - 0.4, dy + plate[3] - 0.2, tab + 0.4, top + 1.2)
            canvas.rect(M4, dx + strip[0], bottom - 1.2, dx + strip[2], dy + strip[1] + 0.2)
    high = y0 + 1.2 + (down - 1) * pitch_y + device.height + 1.2
    canvas.rect(M4, left_bus - 0.4, y0 + 1.2 + device.height, left_bus + 0.4, high)
    canvas.rect(M4, right_bus - 0.4, y0, right_bus + 0.4, high)
    buses = [(top_net, left_bus, high - 0.4, "m4"), (bottom_net, right_bus, high - 0.4, "m4")]
    return buses, right_bus + 0.4, high


# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------

def mirror_row(devices):
    """First-stage mirror about the input of the second stage, the sink of the second stage and the bleeder."""
    return mos_row(devices, [
        ("DMIR", "VSS", "VSS", "VSS", "VSS"),
        ("XM3A", "N1", "N1", "VSS", "VSS"),
        ("XM4A", "V1", "N1", "VSS", "VSS"),
        ("XMI", "ND", "V1", "VSS", "VSS"),
        ("XM4B", "V1", "N1", "VSS", "VSS"),
        ("XM3B", "N1", "N1", "VSS", "VSS"),
        ("DMIR", "VSS", "VSS", "VSS", "VSS"),
        ("XMS", "VG", "VBN", "VSS", "VSS"),
        ("XMB", "VOUT", "V1", "VSS", "VSS"),
        ("XMEV", "V1", "ENB", "VSS", "VSS"),
        ("XMEC", "CLAMP", "ENB", "VSS", "VSS"),
    ])


def load_row(devices):
    """Tail units, the PMOS mirror of the second stage, the clamp's bias, and Mf beside its diode and sink."""
    return mos_row(devices, [
        ("XMT1", "TAIL", "VBP", "VIN", "VIN"),
        ("XMT2", "TAIL", "VBP", "VIN", "VIN"),
        ("XMD", "ND", "ND", "VIN", "VIN"),
        ("XMO", "VG", "ND", "VIN", "VIN"),
        ("XMCB", "CLAMP", "VBP", "VIN", "VIN"),
        ("XMF", "VOUT", "VF", "VIN", "VIN"),
        ("XMFD", "VD", "VD", "VIN", "VIN"),
        ("XMFS", "VD", "VBN", "VSS", "VSS"),
        ("XMEG", "VG", "ENI", "VIN", "VIN"),
        ("XMED", "VD", "ENI", "VIN", "VIN"),
        ("XMHN", "VF", "HOLD", "VD", "VSS"),
        ("XMHP", "VF", "HOLDB", "VD", "VIN"),
    ])


def control_row(devices):
    """Inverters of EN, of RANGE and of the hold timer, under the amplifier they drive."""
    return mos_row(devices, [
        ("XIE1N", "ENB", "EN", "VSS", "VSS"),
        ("XIE1P", "ENB", "EN", "VIN", "VIN"),
        ("XIE2N", "ENI", "ENB", "VSS", "VSS"),
        ("XIE2P", "ENI", "ENB", "VIN", "VIN"),
        ("XIR1N", "RNGB", "RANGE", "VSS", "VSS"),
        ("XIR1P", "RNGB", "RANGE", "VIN", "VIN"),
        ("XIR2N", "RNGI", "RNGB", "VSS", "VSS"),
        ("XIR2P", "RNGI", "RNGB", "VIN", "VIN"),
        ("XIT1N", "HOLD", "TMR", "VSS", "VSS"),
        ("XIT1P", "HOLD", "TMR", "VIN", "VIN"),
        ("XIT2N", "HOLDB", "HOLD", "VSS", "VSS"),
        ("XIT2P", "HOLDB", "HOLD", "VIN", "VIN"),
    ])


def timer_row(devices):
    """The hold timer's reset, its current source from VBP and its snap device."""
    return mos_row(devices, [
        ("XMTR", "TMR", "ENB", "VSS", "VSS"),
        ("XMTS", "TMR", "VBP", "TSRC", "VIN"),
        ("XMTT", "TSRC", "VBP", "VIN", "VIN"),
        ("XMTF", "TMR", "HOLD", "VIN", "VIN"),
    ])


def timer_cap_row(devices):
    """The hold timer's MIM, its bottom plate on VSS."""
    def build(canvas, y):
        buses, _, top = mim_array(canvas, devices, "XCT", 0.0, y, "TMR", "VSS")
        return buses, top
    return build


def pull_down_rows(devices):
    """The pins' pull-down stacks, three devices a row from the pin down to VSS.

    A node between two rows crosses on a spine of its own."""
    rows = []
    for pin, prefix in (("EN", "PE"), ("RANGE", "PR")):
        nets = [pin] + [f"{prefix}{index}" for index in range(1, PULL_DOWN_STACK)] + ["VSS"]
        entries = [("XMPD", nets[index], "VIN", nets[index + 1], "VSS") for index in range(PULL_DOWN_STACK)]
        for first in range(0, PULL_DOWN_STACK, PULL_DOWN_ROW):
            rows.append(mos_row(devices, entries[first:first + PULL_DOWN_ROW]))
    return rows


def clamp(devices):
    """V1 clamp, right of the first pair row and clear of its rings."""
    def build(canvas, x, y):
        return mos_row(devices, [
            ("XMCSA", "CLAMP", "V1", "VSS", "VSS"),
            ("XMCSB", "CLAMP", "V1", "VSS", "VSS"),
            ("XMCL", "VIN", "CLAMP", "V1", "VSS"),
        ], x0=x + RING_ROOM)(canvas, y)
    return build


PAIR = [
    ["D", "D", "D", "D"],
    ["D", ("XM1A", "V1", "VREF"), ("XM2A", "N1", "VFBI"), "D"],
    ["D", ("XM2B", "N1", "VFBI"), ("XM1B", "V1", "VREF"), "D"],
    ["D", "D", "D", "D"],
]


def pair_rows():
    """Rows of the pair block, crossed halves with dummies on every side, all bulks on TAIL."""
    dummy = ("DPAIR", "TAIL", "TAIL", "TAIL", "TAIL")
    return [[dummy if entry == "D" else (*entry, "TAIL", "TAIL") for entry in row] for row in PAIR]


def coupling_row(devices):
    """Cc, from V1 to the gate of Mf."""
    def build(canvas, y):
        buses, _, top = mim_array(canvas, devices, "XCC", 0.0, y, "VF", "V1")
        return buses, top
    return build


def enable_hold_row(devices):
    """The MIM that holds ENI near VSS early in a supply ramp."""
    def build(canvas, y):
        buses, _, top = mim_array(canvas, devices, "XCEI", 0.0, y, "ENI", "VSS")
        return buses, top
    return build


def supply_coupling_row(devices):
    """Cx, from the gate of Mf to VIN, its bottom plate on VIN."""
    def build(canvas, y):
        buses, _, top = mim_array(canvas, devices, "XCX", 0.0, y, "VF", "VIN")
        return buses, top
    return build


def feedforward_row(devices):
    """Cf, from the divider's tap to VOUT, its bottom plate on VOUT."""
    def build(canvas, y):
        buses, _, top = mim_array(canvas, devices, "XCF", 0.0, y, "VFBO", "VOUT")
        return buses, top
    return build


# ---------------------------------------------------------------------------
# Ripple injector
# ---------------------------------------------------------------------------
# Above the pass device, beside its gate strap: the PMOS of the follower and of the
# outputs, their sinks, the resistors under the sense capacitor, and the other MIMs.

def psr_rows(devices, x0):
    pmos = mos_row(devices, [
        ("PSR_XMD", "Y", "Y", "VIN", "VIN"),
        ("PSR_XMS", "X", "Y", "VIN", "VIN"),
        ("PSR_XMO", "Z", "Y", "VIN", "VIN"),
        ("PSR_XMO2", "Z2", "Y", "VIN", "VIN"),
        ("PSR_XMF", "Y", "BR", "X", "X"),
        ("PSR_XMBR", "BR", "BR", "VIN", "VIN"),
    ], x0=x0)
    nmos = mos_row(devices, [
        ("PSR_XMB", "Y", "VBNF", "SB", "VSS"),
        ("PSR_XMN", "Z", "VBNF", "SN", "VSS"),
        ("PSR_XMN2", "Z2", "VBNF", "SN2", "VSS"),
        ("PSR_XMBN", "BR", "VBNF", "VSS", "VSS"),
    ], x0=x0)

    def resistors(canvas, y):
        """Resistor chains under the sense capacitor, their stubs rising under it on metal 2."""
        stubs = []
        x = x0 + 2.0
        for instance, first, last in (("XRF", "VBN", "VBNF"), ("XRZ2", "VIN", "Z2"), ("XRSB", "SB", "VSS"),
                                      ("XRSN", "SN", "VSS"), ("XRSN2", "SN2", "VSS")):
            more, x = chain(canvas, res_device(devices, instance), x, y + 2.0, RES[instance][2], first, last, "VSS")
            stubs += more
            x += GAP
        buses, _, top = mim_array(canvas, devices, "PSR_XCS", x0, y, "X", "VSS")
        return stubs + buses, top

    def capacitors(pairs):
        def build(canvas, y):
            stubs = []
            x = x0
            top = y
            for instance, top_net, bottom_net in pairs:
                buses, x, high = mim_array(canvas, devices, instance, x, y, top_net, bottom_net)
                stubs += buses
                top = max(top, high)
                x += 1.0
            return stubs, top
        return build

    return [nmos, pmos, resistors, capacitors([("PSR_XCY", "VG", "Z"), ("PSR_XCF", "VBNF", "VSS")]),
            capacitors([("PSR_XCBR", "BR", "VIN"), ("PSR_XCZ2", "VF", "Z2")])]


# ---------------------------------------------------------------------------
# Pass device
# ---------------------------------------------------------------------------

def pass_device(canvas, devices, left, bottom):
    """Pass device with its source band on top, its drain band below and its gate on the right.

    Returns the boxes of the source and drain bands, the gate tap and the via counts."""
    device = mos_device(devices, "XMP")
    dx = left - device.x0
    dy = bottom - device.y0
    canvas.place(device.cell, dx, dy)
    stripes = sorted(b for b in device.m1 if b[3] - b[1] > b[2] - b[0])
    pads = [b for b in device.m1 if b[3] - b[1] <= b[2] - b[0]]
    low, high = stripes[0][1] + dy, stripes[0][3] + dy
    middle = (low + high) / 2
    ring = (dx + device.ring[0], dy + device.ring[1], dx + device.ring[2], dy + device.ring[3])
    left_edge = dx + stripes[0][0] - 0.2
    right_edge = dx + stripes[-1][2] + 0.2
    source_band = (left_edge, middle + 0.4, right_edge, ring[3] + 0.2)
    drain_band = (left_edge, ring[1] - 0.2, right_edge, middle - 0.4)

    # stripes widened for vias, doubled on metal 2, then tied to their band
    cuts = {"source": [0, 0], "drain": [0, 0]}
    for index, (x0, _, x1, _) in enumerate(stripes):
        side = cuts["source" if index % 2 == 0 else "drain"]
        centre = dx + (x0 + x1) / 2
        for metal in (M1, M2):
            canvas.rect(metal, centre - 0.145, low, centre + 0.145, high)
        count = int((high - low - 0.4) // 0.32) + 1
        for step in range(count):
            canvas.box(VIA1, centre, low + 0.275 + step * 0.32, 0.15)
        side[0] += count
        band_low, band_high = (middle + 0.6, high - 0.2) if index % 2 == 0 else (low + 0.2, middle - 0.6)
        count = int((band_high - band_low) // 0.4) + 1
        for step in range(count):
            canvas.box(VIA2, centre, band_low + 0.1 + step * 0.4, 0.2)
        side[1] += count
    for band in (source_band, drain_band):
        canvas.rect(M3, *band)

    # gate pads joined on both sides and brought out to the right
    gate_x = ring[2] + 2.5
    for row in (min(b[1] for b in pads), max(b[1] for b in pads)):
        row_pads = [b for b in pads if abs(b[1] - row) < 0.01]
        canvas.rect(M1, dx + min(b[0] for b in row_pads), dy + row, gate_x + 0.2, dy + row + 0.23)
    bottom_pad = dy + min(b[1] for b in pads)
    top_pad = dy + max(b[1] for b in pads)
    canvas.rect(M1, gate_x - 0.2, bottom_pad, gate_x + 0.2, top_pad + 0.23)
    gate = (gate_x, middle - 2.5)
    canvas.via(gate_x, gate[1], 0, 3)
    canvas.rect(M4, gate_x - 0.6, gate[1] - 0.6, gate_x + 0.6, gate[1] + 0.6)
    canvas.rect(M5, gate_x - 0.8, gate[1] - 0.8, gate_x + 0.8, gate[1] + 0.8)
    canvas.box(VIA4, gate_x, gate[1], 0.8)

    # N-well ring on VIN, tied into the source band along the top
    x = ring[0] + 1.5
    while x < ring[2] - 1.0:
        canvas.box(MCON, x, ring[3] - 0.085, 0.17)
        canvas.via(x, ring[3] - 0.085, 0, 2)
        x += 2.0
    return source_band, drain_band, gate, cuts


def strap(canvas, box, top=None):
    """Metal 4 and 5 over a band, with via arrays from the band's metal 3.

    Metal 5 may cover less of the band (top), because it needs wider spacing."""
    top = top or box
    canvas.rect(M4, *box)
    canvas.rect(M5, *top)
    return [canvas.via_array(*box, 2), canvas.via_array(*top, 3)]


# ---------------------------------------------------------------------------
# Top cells
# ---------------------------------------------------------------------------
# The amplifier column stands right of the spines on carlumo_bias, the
# passive column (RB under Cm2, the divider under Cm1) left of them, with the
# pass device and the VIN and VOUT pins on top of it.

def core(devices, bias_cell, bias_bands):
    """Every block of the regulator, with the feedback node split into VFBO and VFBI."""
    canvas = Canvas("carlumo_core")
    canvas.place(bias_cell, 0.0, 0.0)
    spines = Spines(SPINE_ORDER, 0.0)
    marks = {}
    pins = {}

    # passive column, its right edge a little left of the spines
    edge = min(spines.x.values()) - SPINE / 2 - 1.5
    scratch = Canvas("scratch")
    for build in (gate_bias_row(devices, 0.0), divider_row(devices, 0.0, {})):
        build(scratch, 0.0)
    x0 = math.floor((edge - scratch.cell.bounding_box()[1][0]) * 10) / 10
    passive = [gate_bias_row(devices, x0), divider_row(devices, x0, marks)]
    scratch = Canvas("scratch")
    for build in psr_rows(devices, 0.0):
        build(scratch, 0.0)
    injector = psr_rows(devices, math.floor((edge - scratch.cell.bounding_box()[1][0]) * 10) / 10)

    # amplifier column
    pair = [mos_row(devices, entries, tail=clamp(devices) if index == 0 else None)
            for index, entries in enumerate(pair_rows())]
    amplifier = [*pull_down_rows(devices), timer_row(devices), timer_cap_row(devices),
                 control_row(devices), enable_hold_row(devices), mirror_row(devices), load_row(devices), RING_ROOM, *pair, RING_ROOM, coupling_row(devices),
                 supply_coupling_row(devices), feedforward_row(devices)]
    spined = crossing(amplifier + passive + injector) | set(EXPORTS)
    base = bias_cell.bounding_box()[1][1]
    amplifier_top, placed, bands = column(canvas, amplifier, spines, spined, y0=base + 1.0)
    for net in ("VIN", "VSS", "VBP", "VBN", "ENB", "ENI"):
        spines.touch(net, base - 0.6)

    # pair block guard rings, from the first row to the channel of the last
    first = amplifier.index(pair[0])
    last = first + len(pair) - 1
    box, bulk = row_box(devices, pair_rows()[0], 0.0, placed[first][0])
    box = (box[0], box[1], box[2], placed[last][1])
    vss = (spines.x["VSS"], box[1] + mos_device(devices, "DPAIR").height / 2)
    guard(canvas, box, bulk, vss)
    spines.touch("VSS", vss[1])

    top, _, _ = column(canvas, passive, spines, spined, busy=bands + bias_bands)

    # pass device above the divider, its drain strap ending at the VOUT pin over the sense plate
    sense = marks["sense"]
    pin_width = 6.0
    vout_pin = (sense[2] + 1.2 - pin_width, top + 2.0, sense[2] + 1.2, top + 2.0 + pin_width)
    source, drain, gate, cuts = pass_device(canvas, devices, vout_pin[2] + 3.0, top + 1.8 - 0.2)
    drain_cuts = strap(canvas, drain, (drain[0], drain[1], drain[2], drain[3] - 0.4))
    canvas.rect(M4, vout_pin[0], vout_pin[1], drain[2], drain[3])
    canvas.rect(M5, vout_pin[0], vout_pin[1], drain[2], drain[3] - 0.4)
    for metal in (M4, M5):
        canvas.rect(metal, *vout_pin)
    pins["VOUT"] = (M5, vout_pin)

    # sense straps from the VOUT pin down to the top of the divider
    for metal in (M4, M5):
        canvas.rect(metal, sense[0], sense[1], sense[2], vout_pin[3])

    # input pin over the source band
    source_cuts = strap(canvas, source, (source[0], source[1] + 0.4, source[2], source[3]))
    vin_pin = (source[2] - pin_width, source[3] + 1.0, source[2], source[3] + 1.0 + pin_width)
    canvas.rect(M4, source[0], source[1], source[2], vin_pin[3])
    canvas.rect(M5, source[0], source[1] + 0.4, source[2], vin_pin[3])
    pins["VIN"] = (M5, vin_pin)

    # ripple injector above the input pin
    column(canvas, injector, spines, spined, y0=vin_pin[3] + 3.0, busy=bands + bias_bands)

    # input rail of the amplifier and bias, from the pin on metal 5 over the spines
    feed = vin_pin[3] - 0.8
    canvas.rect(M5, vin_pin[2] - 1.0, feed - 0.8, spines.x["VIN"] + 0.8, feed + 0.8)
    canvas.via(spines.x["VIN"], feed, 3, 4)
    spines.touch("VIN", feed)

    # pass gate from the VG spine
    spines.touch("VG", gate[1])
    canvas.via(spines.x["VG"], gate[1], 3, 4)
    canvas.rect(M5, spines.x["VG"] - 0.8, gate[1] - 0.8, gate[0] + 0.8, gate[1] + 0.8)

    # feedback pins at the top of their spines, reference and ground at the bottom
    for net in ("VFBO", "VFBI"):
        spines.touch(net, amplifier_top + 1.0)
        pins[net] = (M4, (spines.x[net] - SPINE / 2, amplifier_top, spines.x[net] + SPINE / 2, amplifier_top + 1.3))
    for net in ("VREF", "VSS", "EN", "RANGE"):
        spines.touch(net, -2.0)
        pins[net] = (M4, (spines.x[net] - SPINE / 2, -2.3, spines.x[net] + SPINE / 2, -1.0))
    spines.draw(canvas)
    for net, (metal, box) in pins.items():
        canvas.label(metal, net, *box)

    # current paths, each a series of parallel strips (metal, length, width) and via arrays
    def centre(box):
        return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    rise = centre(vin_pin)[1] - centre(source)[1]
    run = centre(drain)[0] - centre(vout_pin)[0]
    drop = centre(vout_pin)[1] - centre(sense)[1]
    width = sense[2] - sense[0]
    paths = {
        "vin_to_source": [
            [(M4, rise, source[2] - source[0]), (M5, rise, source[2] - source[0])],
            (3, source_cuts[1]), (2, source_cuts[0]), (1, cuts["source"][1]), (0, cuts["source"][0])],
        "drain_to_vout": [
            (0, cuts["drain"][0]), (1, cuts["drain"][1]), (2, drain_cuts[0]), (3, drain_cuts[1]),
            [(M4, run, drain[3] - drain[1]), (M5, run, drain[3] - drain[1] - 0.4)]],
        "vout_to_divider": [
            [(M4, drop, width), (M5, drop, width)],
            (2, marks["sense_cuts"][2]), (1, marks["sense_cuts"][1]), (0, marks["sense_cuts"][0])],
    }
    return canvas.cell, pins, paths


def ldo(core_cell, pins):
    """The delivered regulator: the core with its feedback node closed."""
    canvas = Canvas("carlumo_ldo")
    canvas.place(core_cell, 0.0, 0.0)
    outer = pins["VFBO"][1]
    inner = pins["VFBI"][1]
    canvas.rect(M4, min(outer[0], inner[0]), outer[3] - 0.8, max(outer[2], inner[2]), outer[3])
    for net in ("VIN", "VOUT", "VREF", "VSS", "EN", "RANGE"):
        metal, box = pins[net]
        canvas.rect(metal, *box)
        canvas.label(metal, net, *box)
    return canvas.cell


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

BLOCKS = ["carlumo_ctl", "carlumo_bias", "carlumo_ea", "carlumo_gm2", "carlumo_pass", "carlumo_comp", "carlumo_div",
          "carlumo_psr",
          "carlumo_core", "carlumo_ldo"]

def lvs_schematic(folder):
    """The block hierarchy of spice/ in one file, for LVS of the delivered cell."""
    text = [(ROOT / "spice" / f"{block}.spice").read_text() for block in BLOCKS]
    (folder / "carlumo_ldo.spice").write_text("\n".join(text))


def write(cell, folder):
    library = gdstk.Library("carlumo", unit=1e-6, precision=5e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(folder / f"{cell.name}.gds"))


# ---------------------------------------------------------------------------
# Path resistance
# ---------------------------------------------------------------------------
# Sheet and via resistances are read from the extraction section of the
# kit's Magic technology file, in milliohms per square and per cut.

TECH = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
SHEET_KEYS = {M1: "allm1", M2: "allm2", M3: "allm3", M4: "allm4", M5: "allm5"}
CUT_KEYS = ["m2c", "m3c", "via3", "via4"]


def kit_resistance(tech=TECH):
    """Sheet resistance of each metal and resistance of one cut of each via, in ohms."""
    sheet, cut = {}, {}
    inside = False
    for line in Path(tech).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["extract"]:
            inside = True
        elif fields[:1] == ["end"] and inside:
            break
        elif inside and len(fields) >= 3 and fields[0] == "resist":
            for metal, key in SHEET_KEYS.items():
                if fields[1].startswith(f"({key})/") and metal not in sheet:
                    sheet[metal] = float(fields[2]) / 1000
        elif inside and len(fields) == 3 and fields[0] == "contact" and fields[1] in CUT_KEYS:
            level = CUT_KEYS.index(fields[1])
            cut.setdefault(level, float(fields[2]) / 1000)
    if len(sheet) != len(SHEET_KEYS) or len(cut) != len(CUT_KEYS):
        raise ValueError(f"{tech}: metal or via resistance missing")
    return sheet, cut


def path_resistance(path, sheet, cut):
    """Series sum of parallel strips and via arrays."""
    total = 0.0
    for element in path:
        if isinstance(element, list):
            total += 1.0 / sum(width / (sheet[metal] * length) for metal, length, width in element)
        else:
            level, count = element
            if count < 1:
                raise ValueError("a via array with no cut")
            total += cut[level] / count
    return total


def write_paths(paths, target):
    sheet, cut = kit_resistance()
    lines = [f"{name}_ohm = {path_resistance(path, sheet, cut):.4f}" for name, path in paths.items()]
    target.write_text("\n".join(lines) + "\n")


def read_paths(source):
    """Path resistances from the report; a missing or garbled report raises."""
    values = {}
    for line in Path(source).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.endswith("_ohm"):
            raise ValueError(f"{source}: unreadable line {line!r}")
        values[name] = float(value)
    missing = {f"{name}_ohm" for name in PATHS} - set(values)
    if missing:
        raise ValueError(f"{source}: no {', '.join(sorted(missing))}")
    return values


PATHS = ["vin_to_source", "drain_to_vout", "vout_to_divider"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the Carlumo layout.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    folder = Path(args.out)
    devices = generate(folder / "devices")
    bias_cell, bias_bands = bias(devices)
    write(bias_cell, folder)
    core_cell, pins, paths = core(devices, bias_cell, bias_bands)
    write(core_cell, folder)
    write(ldo(core_cell, pins), folder)
    lvs_schematic(folder)
    write_paths(paths, folder / "carlumo_paths.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())

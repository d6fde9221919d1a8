import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = os.environ.get("KT_GDS", os.path.join(ROOT, "build", "layout", "kt_core.gds"))

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "PolyRes": (128, 0), "RES": (24, 0), "HeatRes": (52, 0),
    "EXTBlock": (111, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
CUTS = ["Via1", "Via2", "Via3", "Via4"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

PITCH = 0.8          # stub and track pitch in the channels
STUB = 0.29          # Metal2 stub and via pad width
ROW_TOP = 184.0      # everything in the device row lies between 0 and here
CHANNEL_GAP = 1.5


def fail(message):
    # klayout -r ends with status 0 on SystemExit, so leave through os._exit
    print(f"kt_core: {message}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


def snap(value):
    return round(value / 0.005) * 0.005


# NETLIST
def read_subckts():
    cells = {}
    for name in ["kt_core", "kt_bias", "kt_rtrim", "kt_f2i", "kt_comparator"]:
        text = open(os.path.join(ROOT, "spice", name + ".spice")).read()
        for block in re.findall(r"^\.subckt (.*?)^\.ends", text, re.S | re.M):
            lines = [line.split("$")[0].split() for line in block.splitlines()]
            header, body = lines[0], [words for words in lines[1:] if words and words[0][0] in "XC"]
            cells[header[0]] = (header[1:], body)
    return cells


def flatten(cells, cell="kt_core", prefix="", nets=None):
    """Flat device list of (name, model, nets, params) with top-level net names."""
    pins, body = cells[cell]
    nets = nets or {pin: pin for pin in pins}
    devices = []
    for words in body:
        name = words[0]
        params = dict(word.split("=") for word in words if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        model, terminals = terminals[-1], terminals[:-1]
        mapped = [nets.get(net, prefix + net) for net in terminals]
        if model in cells:
            devices += flatten(cells, model, prefix + name[1:] + "_", dict(zip(cells[model][0], mapped)))
        elif name[0] == "X":
            devices.append((prefix + name[1:], model, mapped, params))
    return devices


def microns(text):
    return float(text.rstrip("u"))


# LAYOUT AND HELPERS
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("kt_core")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
variants = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def place(kind, params, x, y, rotation=0):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(variants[key].cell_index(), pya.DCplxTrans(1, rotation, False, snap(x), snap(y))))


def via(x, y, lower, upper, pad=STUB):
    """Via stack from metal index lower to upper (1 = Metal1)."""
    for index in range(lower, upper + 1):
        tall = max(pad, 0.33) if index == 1 else pad  # Metal1 minimum area
        box(METALS[index - 1], x - pad / 2, y - tall / 2, x + pad / 2, y + tall / 2)
    for index in range(lower, upper):
        box(CUTS[index - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


pins = {"low": [], "high": []}  # (net, x, y) for the channel below and above the row
columns = []  # free Metal2 columns across the row


def pin(net, x, y, side):
    pins[side].append((net, snap(x), snap(y)))


# DEVICES
# The kit's MOS PCells bring no gate contact, so one is drawn on a poly tab here.
# Every pin is a Metal1 to Metal2 via. A Metal2 stub runs straight from it to its net's Metal3 track,
# in the channel below the row ("low") or above it ("high").
def mos(device, x):
    name, model, (drain, gate, source, bulk), params = device
    width, length = microns(params["w"]), microns(params["l"])
    parameters = {"w": params["w"], "l": params["l"], "ng": 1}
    kind = "pmos" if "pmos" in model else "nmos"
    if length > 1:
        # turned upright, active from x to x + width and from y = 0 to length + 0.68
        place(kind, parameters, x + width, 0, 90)
        middle = snap(length / 2)
        box("GatPoly", x - 0.78, middle - 0.15, x, middle + 0.15)
        box("Cont", x - 0.63, middle - 0.08, x - 0.47, middle + 0.08)
        via(x - 0.55, middle, 1, 2)
        pin(gate, x - 0.55, middle, "low")
        via(x + width / 2, 0.15, 1, 2)
        pin(source, x + width / 2, 0.15, "low")
        via(x + width / 2, length + 0.53, 1, 2)
        pin(drain, x + width / 2, length + 0.53, "high")
        return x + width + 1.6
    place(kind, parameters, x, 0)
    right = 0.66 if width > 0.15 else 0.72
    via(x + 0.15, max(width, 0.3) - 0.15, 1, 2)
    pin(source, x + 0.15, max(width, 0.3) - 0.15, "high")
    via(x + right, 0.15, 1, 2)
    pin(drain, x + right, 0.15, "low")
    gate_x = x + (right + 0.15) / 2
    box("GatPoly", gate_x - 0.065, 0, gate_x + 0.065, -0.5)
    box("GatPoly", gate_x - 0.15, -0.5, gate_x + 0.15, -0.8)
    box("Cont", gate_x - 0.08, -0.73, gate_x + 0.08, -0.57)
    box("Metal1", gate_x + 0.145, -0.795, x - 0.65, -0.505)
    via(x - 0.5, -0.65, 1, 2)
    pin(gate, x - 0.5, -0.65, "low")
    return x + right + 1.6


def tap(kind, net, x, height):
    place(kind, {"w": "1u", "l": f"{height:g}u"}, x, 0)
    via(x + 0.5, 0.5, 1, 2)
    pin(net, x + 0.5, 0.5, "low")
    return x + 2.2


def well(x1, x2, height):
    box("NWell", x1, -1.2, x2, height + 1.2)


# RESISTOR ARRAY
# The kit's rsil PCell draws no bends, so every serpentine is drawn here with the PCell's own layers,
# legs one ps apart as the rsil model assumes for b.
RSIL_PS = 0.18
SERPENTINE_GAP = 1.2
BAR_PITCH = 4.0
BAR_OFFSET = 2.4     # segment 0's bar beside its leg at the centre


def serpentine(device, centres):
    """One rsil device, its legs centred on the given x in series order."""
    width = microns(device[3]["w"])
    length = snap(microns(device[3]["l"]))
    half = width / 2
    for index, leg_x in enumerate(centres):
        for name in ("PolyRes", "RES", "HeatRes"):
            box(name, leg_x - half, 0, leg_x + half, length)
        if index + 1 < len(centres):
            low, high = sorted((leg_x, centres[index + 1]))
            bend = (length, length + width) if index % 2 == 0 else (-width, 0)
            for name in ("PolyRes", "RES", "HeatRes"):
                box(name, low - half, bend[0], high + half, bend[1])
    low, high = min(centres) - half, max(centres) + half
    box("EXTBlock", low - 0.18, -width - 0.18 if len(centres) > 2 else -0.53,
        high + 0.18, length + (width + 0.18 if len(centres) > 1 else 0.53))

    # heads at the first leg's foot and the last leg's free end
    ends = [(centres[0], False), (centres[-1], len(centres) % 2 == 1)]
    for (leg_x, at_top), net, neighbour in zip(ends, device[2][:2], (centres[1:2], centres[-2:-1])):
        if at_top:
            box("GatPoly", leg_x - half, length, leg_x + half, length + 0.35)
            box("Cont", leg_x - half + 0.07, length + 0.12, leg_x + half - 0.07, length + 0.28)
            box("Metal1", leg_x - half + 0.02, length + 0.07, leg_x + half - 0.02, length + 0.33)
        else:
            box("GatPoly", leg_x - half, -0.35, leg_x + half, 0)
            box("Cont", leg_x - half + 0.07, -0.28, leg_x + half - 0.07, -0.12)
            box("Metal1", leg_x - half + 0.02, -0.33, leg_x + half - 0.02, -0.07)
        # Both heads of a two-leg piece sit at its foot, one ps apart, so their vias lean outwards.
        via_x = leg_x + (0.12 if neighbour and leg_x > neighbour[0] else -0.12 if neighbour else 0)
        via_y = length + 0.2 if at_top else -0.2
        via(via_x, via_y, 1, 2)
        pin(net, via_x, via_y, "high" if at_top else "low")


def resistor_array(rsil, rhigh, x):
    """Halves of every piece mirrored about segment 0 at the centre, rhigh bars in a band around it."""
    pieces = {d[0].split("_S", 1)[1]: d for d in rsil}
    bars = {d[0].split("_H", 1)[1]: d for d in rhigh}
    pitch = microns(rsil[0][3]["w"]) + RSIL_PS

    # outwards from the centre, halves a to the left and b to the right, the fixed part outermost
    trim = sorted((name[:-1] for name in pieces if name[-1] == "a"), key=lambda name: int(name[1:]))
    left = [name + "a" for name in trim] + ["r0_1", "r0_0"]
    right = [name + "b" for name in trim] + ["r0_2", "r0_3"]
    if sorted(left + right + ["b0"]) != sorted(pieces) or sorted(pieces) != sorted(bars):
        fail(f"unexpected resistor pieces {sorted(pieces)}")
    legs = {name: int(pieces[name][3].get("b", "0")) + 1 for name in pieces}
    for inner, outer in zip(left, right):
        if legs[inner] != legs[outer]:
            fail(f"pieces {inner} and {outer} differ")

    band = BAR_OFFSET + len(left) * BAR_PITCH + 3.0
    reach = band + sum(legs[name] * pitch + SERPENTINE_GAP for name in left)
    centre = snap(x + reach)
    placed = {"b0": [centre]}
    offset = band
    for inner, outer in zip(left, right):
        offsets = [offset + pitch * k for k in range(legs[inner])]
        placed[inner] = [centre - d for d in offsets]
        placed[outer] = [centre + d for d in offsets]
        offset = offsets[-1] + pitch + SERPENTINE_GAP
    for name, centres in placed.items():
        if name != "b0" and abs(sum(centres) / len(centres) + sum(placed[mirror(name)]) / len(centres) - 2 * centre) > 0.01:
            fail(f"rsil piece {name} is not mirrored about the array centre")
        serpentine(pieces[name], centres)

    middle = snap(microns(pieces["b0"][3]["l"]) / 2)  # every bar is centred on the legs
    steps = [("b0", BAR_OFFSET)]
    steps += [(name, -(BAR_OFFSET + (k + 1) * BAR_PITCH)) for k, name in enumerate(left)]
    steps += [(name, BAR_OFFSET + (k + 1) * BAR_PITCH) for k, name in enumerate(right)]
    for name, step in steps:
        bar = bars[name]
        bar_x = centre + step
        length = snap(microns(bar[3]["l"]))  # the kit's grid, within the match tolerance
        bottom = snap(middle - length / 2)
        place("rhigh", {"w": bar[3]["w"], "l": f"{length:.3f}u"}, bar_x - 1.1, bottom)
        via(bar_x, bottom - 0.28, 1, 2)
        pin(bar[2][0], bar_x, bottom - 0.28, "low")
        via(bar_x, bottom + length + 0.28, 1, 2)
        pin(bar[2][1], bar_x, bottom + length + 0.28, "high")
    return centre + reach + 5.0


def mirror(name):
    if name.startswith("r0_"):
        return f"r0_{3 - int(name[3:])}"
    return name[:-1] + {"a": "b", "b": "a"}[name[-1]]


# CAPACITORS
def capacitor(device, x, y):
    plate, bottom_net = device[2]
    side = microns(device[3]["w"])
    place("cmim", {"w": device[3]["w"], "l": device[3]["l"]}, x, y)
    top_x = free_x(x + 2.0)
    pin(plate, top_x, y - 4.2, "high")
    bottom_x = free_x(x + side - 2.0)
    pin(bottom_net, bottom_x, y - 2.5, "high")
    box("TopMetal1", top_x - 1.0, y + 1.5, top_x + 1.0, y - 5.0)
    box("TopVia1", top_x - 0.21, y - 4.41, top_x + 0.21, y - 3.99)
    box("Metal5", top_x - 0.45, y - 4.65, top_x + 0.45, y - 3.75)
    via(top_x, y - 4.2, 2, 5, 0.4)
    box("Metal5", bottom_x - 0.5, y - 0.3, bottom_x + 0.5, y - 3.0)
    via(bottom_x, y - 2.5, 2, 5, 0.4)
    return x + side + 6.0


def free_x(x):
    """Nearest x, either way, that no stub or column of the upper channel is using."""
    taken = [other for net, other, y in pins["high"]] + columns
    for step in range(400):
        candidate = snap(x + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
        if all(abs(candidate - other) > PITCH - 0.01 for other in taken):
            return candidate
    fail(f"no free column near x = {x:.2f}")


# CHANNELS
def feedthroughs():
    nets_low = {net for net, x, y in pins["low"]}
    nets_high = {net for net, x, y in pins["high"]}
    for net in sorted(nets_low & nets_high):
        xs = [x for n, x, y in pins["low"] + pins["high"] if n == net]
        column = min(columns, key=lambda c: abs(c - sum(xs) / len(xs)))
        columns.remove(column)
        via(column, 0.5, 2, 2)
        pin(net, column, 0.5, "low")
        via(column, ROW_TOP - 0.5, 2, 2)
        pin(net, column, ROW_TOP - 0.5, "high")
        box("Metal2", column - STUB / 2, 0.5, column + STUB / 2, ROW_TOP - 0.5)


def channel(side):
    spans = {}
    for net, x, y in pins[side]:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans = {net: (low, max(high, low + 0.5)) for net, (low, high) in spans.items()}  # Metal3 minimum area
    tracks, track_of = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(tracks):
            if end + 1.0 < low:
                break
        else:
            index = len(tracks)
            tracks.append(None)
        tracks[index] = high
        track_of[net] = index
    sign = -1 if side == "low" else 1
    base = -CHANNEL_GAP if side == "low" else ROW_TOP + CHANNEL_GAP
    track_y = {net: snap(base + sign * index * PITCH) for net, index in track_of.items()}
    for net, (low, high) in spans.items():
        box("Metal3", low - STUB / 2, track_y[net] - STUB / 2, high + STUB / 2, track_y[net] + STUB / 2)
    for net, x, y in pins[side]:
        box("Metal2", x - STUB / 2, y, x + STUB / 2, track_y[net])
        via(x, track_y[net], 2, 3)
    return track_y, spans, len(tracks)


def check_stubs():
    stubs = []
    for side in ("low", "high"):
        for net, x, y in pins[side]:
            stubs.append((net, x, y, side))
    stubs.sort(key=lambda s: s[1])
    for index, (net, x, y, side) in enumerate(stubs):
        for other, other_x, other_y, other_side in stubs[index + 1:]:
            if other_x - x > PITCH - 0.01:
                break
            if other != net and (side == other_side or (y - other_y if side == "low" else other_y - y) > 0.01):
                fail(f"stub clash at x = {x:.2f}: {net} ({side}, y = {y:.2f}) and {other} ({other_side}, y = {other_y:.2f})")


# TOP CELL
def build():
    devices = {d[0]: d for d in flatten(read_subckts())}
    x = 0.0

    # Feedthrough columns sit two pitches apart, since long neighbours couple strongly.
    def pool(x):
        columns.extend(snap(x + 0.6 + k * 2 * PITCH) for k in range(10))
        return x + 20 * PITCH + 1.0

    # switches and inverters
    x = pool(x)
    x = tap("ptap1", "VSS", x, 4)
    for bit in range(5, -1, -1):
        for name in (f"RTRIM_MS{bit}", f"RTRIM_MB{bit}", f"RTRIM_MIN{bit}"):
            x = mos(devices[name], x + 0.6)
        if bit % 2 == 0:
            x = tap("ptap1", "VSS", x + 0.6, 4)
    start = x + 1.0
    x = tap("ntap1", "VDD", start + 1.0, 4)
    for bit in range(5, -1, -1):
        x = mos(devices[f"RTRIM_MIP{bit}"], x + 0.6)
    well(start, x, 4)
    x = pool(x + 2.0)

    # resistor array
    rsil = [d for d in devices.values() if d[1] == "rsil"]
    rhigh = [d for d in devices.values() if d[1] == "rhigh"]
    x = resistor_array(rsil, rhigh, x)
    x = pool(x)

    # MP1 and MP2 halves ABBA, then the comparator's copy stacks, in one well
    start = x
    x = tap("ntap1", "VDD", x + 1.0, 40)
    names = ["BIAS_MP1A", "F2I_MP2A", "F2I_MP2B", "BIAS_MP1B"] + [f"CMP_MO{k}" for k in range(1, 5)]
    for index, name in enumerate(names + [f"CMP_MB{k}" for k in range(1, 5)]):
        x = mos(devices[name], x + 1.0)
        if index % 2 == 1 and index != 1:
            x = tap("ntap1", "VDD", x + 0.4, 40)
    well(start, x, 41)
    x = pool(x + 2.0)

    # nMOS mirror and the converter's switches
    x = tap("ptap1", "VSS", x, 40)
    for index, name in enumerate(["CMP_NC1", "CMP_MN1", "CMP_MN2", "CMP_MN3", "CMP_MN4",
                                  "CMP_NC2", "CMP_MS1", "CMP_MS2", "CMP_MS3", "CMP_MS4"]):
        x = mos(devices[name], x + 1.0)
        if index % 3 == 2:
            x = tap("ptap1", "VSS", x + 0.4, 40)
    x = tap("ptap1", "VSS", x + 0.4, 40)
    # SW2 is drawn with drain and source exchanged, so every pin of Cs lands in the upper channel
    # and the node needs no feedthrough.
    name, model, (drain, gate, source, bulk), params = devices["F2I_SW2"]
    devices["F2I_SW2"] = (name, model, [source, gate, drain, bulk], params)
    for name in ["F2I_DUM", "F2I_SW1", "F2I_SW2"]:
        x = mos(devices[name], x + 0.6)
    x = tap("ptap1", "VSS", x + 0.6, 4)
    x = pool(x)
    width = x

    # capacitors above the upper channel, Cs last beside its switches
    y = ROW_TOP + CHANNEL_GAP + 40 * PITCH + 6.0
    caps = [devices[f"CMP_CC{k}"] for k in range(1, 6)] + [devices[n] for n in ("F2I_CB1", "F2I_CB2", "F2I_CS")]
    x = width - sum(microns(d[3]["w"]) + 6.0 for d in caps)
    for device in caps:
        x = capacitor(device, x, y)

    feedthroughs()
    print(f"kt_core: {len(columns)} feedthrough columns spare")
    check_stubs()
    low = channel("low")
    high = channel("high")
    if high[2] > 40:
        fail(f"upper channel needs {high[2]} tracks")

    # ports on Metal3 at the left end of their tracks
    for net in ["TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "PHI1", "PHI2", "VCTRL", "VDD", "VSS"]:
        track_y, spans, count = low if net in low[0] else high
        left = spans[net][0]
        box("Metal3.pin", left - STUB / 2, track_y[net] - STUB / 2, left + STUB / 2, track_y[net] + STUB / 2)
        top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans(left, track_y[net])))
    print(f"kt_core: {len(devices)} devices, {low[2]} lower and {high[2]} upper tracks")


build()
os.makedirs(os.path.dirname(TARGET), exist_ok=True)
layout.write(TARGET)
box_um = top.dbbox()
print(f"kt_core: {box_um.width():.1f} x {box_um.height():.1f} um, {TARGET}")

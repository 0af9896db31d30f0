# ringsampler core layout, drawn with klayout.db from spice/core.sp
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds/core.gds -r layout/core.py

import math
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out") or os.path.join(ROOT, "build", "gds", "core.gds")

# layers (GDS number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
M1 = (8, 0)
V1 = (19, 0)
M2 = (10, 0)
V2 = (29, 0)
M3 = (30, 0)
V3 = (49, 0)
M4 = (50, 0)
V4 = (66, 0)
M5 = (67, 0)
TV1 = (125, 0)
TM1 = (126, 0)
M1_TEXT = (8, 25)
M3_TEXT = (30, 25)
M4_TEXT = (50, 25)

# one finger at most 2 um wide; wider devices are drawn as parallel fingers
FINGER = 2000
TRACK = 420          # Metal3 track pitch inside a block
CHANNEL = 600        # Metal4 track pitch in the channels
CLEARANCE = 2000     # around the tracks of vtrk and the bus
POWER = 2000         # width of the supply tracks in the channels
EDGE = 600           # margin at the top and bottom of a block
GAP = 1200           # space between blocks in the row
CAP = 8500           # hold capacitor side


# ---------------------------------------------------------------- netlist

def read_spice(path, seen=None):
    lines = []
    seen = seen or set()
    folder = os.path.dirname(path)
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        lines.append(raw)
    out = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.lower().startswith(".include"):
            name = os.path.join(folder, text.split()[1].strip("\"'"))
            if name not in seen:
                seen.add(name)
                out += read_spice(name, seen)
            continue
        out.append(text)
    return out


def parse_value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return parse_value(str(params[text[1:-1]]), params)
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    return float(match.group(1)) * scale[match.group(2).lower()]


class Subckt:
    def __init__(self, name, ports, params):
        self.name = name
        self.ports = ports
        self.params = params
        self.lines = []


def parse_subckts(lines):
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=") for w in words[2:] if "=" in w)
            current = Subckt(words[1], ports, params)
            subckts[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].upper() == "X":
            current.lines.append(words)
    return subckts


class Device:
    def __init__(self, name, kind, d, g, s, w, l):
        self.name, self.kind = name, kind
        self.d, self.g, self.s = d, g, s
        self.w, self.l = w, l


def flatten(subckts, name, netmap=None, params=None, prefix=""):
    """Devices of a subcircuit with nets named as seen from the block."""
    sub = subckts[name]
    netmap = netmap or {p: p for p in sub.ports}
    env = dict(sub.params)
    env.update(params or {})
    devices = []
    for words in sub.lines:
        inst = words[0]
        args = [w for w in words[1:] if "=" not in w]
        kw = dict(w.split("=") for w in words[1:] if "=" in w)
        model = args[-1]
        nets = [netmap.get(n, n if n in ("vdd", "vss") else prefix + n) for n in args[:-1]]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, g, s, b = nets
            kind = "n" if model.endswith("nmos") else "p"
            assert b == ("vss" if kind == "n" else "vdd"), (prefix + inst, b)
            w = round(parse_value(kw["w"], env) * 1e9)
            l = round(parse_value(kw["l"], env) * 1e9)
            for k in range(int(kw.get("m", 1))):
                devices.append(Device(f"{prefix}{inst}.{k}", kind, d, g, s, w, l))
        elif model == "cap_cmim":
            continue
        else:
            child = subckts[model]
            local = dict(zip(child.ports, nets))
            cparams = {k: str(parse_value(v, env)) for k, v in kw.items()}
            devices += flatten(subckts, model, local, cparams, prefix + inst + "/")
    return devices


# ---------------------------------------------------------------- drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.index:
            self.index[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.index[layer]).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, x, y, name):
        if layer not in self.index:
            self.index[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))

    # via1 with its Metal1 and Metal2 landings
    def via1(self, x, y):
        self.square(V1, x, y, 95)
        self.square(M1, x, y, 145)
        self.box(M2, x - 145, y - 100, x + 145, y + 100)

    def via2(self, x, y):
        self.square(V2, x, y, 95)

    def via3(self, x, y):
        self.square(V3, x, y, 95)

    def stack(self, x, y, top):
        """Vias from Metal1 up to Metal2, 3 or 4 at one point. The landings
        reach the minimum area towards +x, away from the tracks."""
        self.via1(x, y)
        self.box(M2, x - 145, y - 100, x + 575, y + 100)
        if top >= 3:
            self.via2(x, y)
            self.box(M3, x - 145, y - 100, x + 575, y + 100)
        if top >= 4:
            self.via3(x, y)
            self.box(M4, x - 145, y - 100, x + 575, y + 100)


def contacts(length):
    """Contact offsets along a diffusion strip of this length."""
    count = max(1, (length - 140 - 160) // 340 + 1)
    if count == 1:
        return [length // 2 - 80]
    step = (length - 140 - 160) / (count - 1)
    return [70 + round(k * step / 10) * 10 for k in range(count)]


class Band:
    """One finger, drawn as an NMOS facing the tracks on its right; a PMOS is
    the mirror image. y runs along the channel length, x along the width."""

    def __init__(self, device, w, rail):
        self.device = device
        self.w = w
        self.l = device.l
        d, g, s = device.d, device.g, device.s
        if s != rail and d == rail:
            d, s = s, d
        self.d, self.g, self.s = d, g, s
        self.rail_source = s == rail
        l = self.l
        self.y_s = 150
        self.y_d = l + 530
        self.gate_mid = 340 + l // 2
        if self.gate_mid - self.y_s >= 450 and self.y_d - self.gate_mid >= 450:
            self.y_g = self.gate_mid
        elif self.rail_source:
            self.y_g = self.y_s
        else:
            self.y_g = self.y_d + 450
        top_slot = max(self.y_d, self.y_g)
        metal_top = max(l + 675, self.y_g + 145, self.gate_mid + 130)
        self.height = max(l + 890, top_slot + 300, metal_top + 180)

    def pins(self):
        out = [(self.d, self.y_d, self.w - 150), (self.g, self.y_g, self.w + 330)]
        if not self.rail_source:
            out.append((self.s, self.y_s, self.w - 150))
        return out

    def draw(self, canvas, flip, x0, y0, rail_edge):
        """x0 is the edge of the active area on the rail side; flip draws
        towards -x (PMOS)."""
        def X(x):
            return x0 - x if flip else x0 + x

        def box(layer, xa, ya, xb, yb):
            canvas.box(layer, X(xa), y0 + ya, X(xb), y0 + yb)

        w, l = self.w, self.l
        top = l + 680
        box(ACTIV, 0, 0, w, top)
        box(GATPOLY, -180, 340, w + 180, 340 + l)
        for y in (70, l + 450):
            box(M1, 0, y, w, y + 160)
            # landing of the pin's via1, widened away from the gate contact
            box(M1, w - 405, y - 65, w - 5, y + 225)
            for x in contacts(w):
                box(CONT, x, y, x + 160, y + 160)
        # gate contact beside the active area, on the track side
        gm = self.gate_mid
        box(GATPOLY, w + 180, gm - 150, w + 480, gm + 150)
        box(CONT, w + 250, gm - 80, w + 410, gm + 80)
        reach = 145 if self.y_g != gm else 190
        box(M1, w + 200, min(gm, self.y_g) - reach, w + 460, max(gm, self.y_g) + reach)
        box(M1, w + 200, gm - 130, w + 460, gm + 130)
        # source to the rail
        if self.rail_source:
            box(M1, rail_edge, 70, 0, 230)


class Block:
    """A block of the row drawn from one subcircuit."""

    def __init__(self, layout, subckts, name, sides, order=(), isolate=()):
        self.name = name
        self.cell = layout.create_cell(name)
        canvas = Canvas(layout, self.cell)
        devices = flatten(subckts, name)

        def rank(device):
            for k, prefix in enumerate(order):
                if device.name.startswith(prefix):
                    return k
            return len(order)
        devices.sort(key=rank)
        ports = subckts[name].ports

        def fingers(dev):
            count = max(1, math.ceil(dev.w / FINGER))
            w = dev.w // count
            assert w * count == dev.w and w % 10 == 0, dev.name
            return [w] * count

        nbands = [Band(d, w, "vss") for d in devices if d.kind == "n" for w in fingers(d)]
        pbands = [Band(d, w, "vdd") for d in devices if d.kind == "p" for w in fingers(d)]
        wn = max(b.w for b in nbands)
        wp = max(b.w for b in pbands)

        # x plan, from the vss rail to the vdd rail
        self.vss_x = (0, 1160)
        xn = 1700                       # NMOS active edge on the rail side
        tracks_x0 = xn + wn + 460 + 300

        # y positions of the fingers, in netlist order on each side
        def stack(bands):
            y = EDGE
            places = []
            for band in bands:
                places.append(y)
                y += band.height
            return places, y

        nplaces, ntop = stack(nbands)
        pplaces, ptop = stack(pbands)
        self.height = max(ntop, ptop) + EDGE

        # heights of the pins on each net
        pins = {}
        for band, y in list(zip(nbands, nplaces)) + list(zip(pbands, pplaces)):
            for net, ys, xs in band.pins():
                pins.setdefault(net, []).append(y + ys)

        # supplies on a gate or a drain leave by a track of their own, which
        # the level above joins to its supply tracks
        sides = dict(sides)
        for net in ("vdd", "vss"):
            if net in pins:
                sides[net] = "top"

        # one track a net, packed where the nets' spans allow
        spans = []
        for net, ys in pins.items():
            lo, hi = min(ys) - 150, max(ys) + 150
            side = sides.get(net)
            if side in ("top", "both"):
                hi = self.height
            if side in ("bottom", "both"):
                lo = 0
            if hi - lo < 720:
                hi = lo + 720
            spans.append((lo, hi, net))
        for net, side in sides.items():
            assert net in pins or side is None, (name, net)
        spans.sort(key=lambda span: (span[2] not in isolate, span))
        ends = []
        self.track = {}
        for lo, hi, net in spans:
            if net in isolate:
                self.track[net] = (len(ends), lo, hi)
                ends += [hi, hi]
                continue
            for k, end in enumerate(ends):
                if end + 400 <= lo:
                    ends[k] = hi
                    break
            else:
                k = len(ends)
                ends.append(hi)
            self.track[net] = (k, lo, hi)
        xp = tracks_x0 + (len(ends) - 1) * TRACK + 900 + wp
        self.vdd_x = (xp + 540, xp + 1700)
        self.width = xp + 1800 + 240

        def track_x(net):
            return tracks_x0 + self.track[net][0] * TRACK

        for net, (k, lo, hi) in self.track.items():
            x = track_x(net)
            canvas.box(M3, x - 100, lo, x + 100, hi)

        # devices and their stubs
        for band, y in zip(nbands, nplaces):
            band.draw(canvas, False, xn, y, self.vss_x[1] - 20 - xn)
            for net, ys, xs in band.pins():
                xv = xn + xs
                xt = track_x(net)
                canvas.via1(xv, y + ys)
                canvas.box(M2, xv - 145, y + ys - 100, xt + 145, y + ys + 100)
                canvas.via2(xt, y + ys)
        for band, y in zip(pbands, pplaces):
            band.draw(canvas, True, xp, y, xp - self.vdd_x[0] - 20)
            for net, ys, xs in band.pins():
                xv = xp - xs
                xt = track_x(net)
                canvas.stack(xv, y + ys, 4)
                canvas.box(M4, xt - 145, y + ys - 100, xv + 145, y + ys + 100)
                canvas.via3(xt, y + ys)

        # rails over their taps, the full height of the block
        h = self.height
        canvas.box(M1, self.vss_x[0], 0, self.vss_x[1], h)
        canvas.box(ACTIV, 400, 300, 700, h - 300)
        canvas.box(PSD, 370, 270, 730, h - 270)
        for y in range(370, h - 530, 340):
            canvas.box(CONT, 470, y, 630, y + 160)
        tap = xp + 600
        canvas.box(M1, self.vdd_x[0], 0, self.vdd_x[1], h)
        canvas.box(ACTIV, tap, 300, tap + 1000, h - 300)
        for y in range(370, h - 530, 340):
            for x in (tap + 80, tap + 420, tap + 760):
                canvas.box(CONT, x, y, x + 160, y + 160)
        canvas.box(NWELL, xp - wp - 310 - 460 - 300, 60, tap + 1240, h - 60)
        canvas.box(PSD, xp - wp - 300, EDGE - 180, xp + 300, max(ptop, EDGE) + 180)

        # ports leave at the edges
        self.ports = {}
        for net, side in sides.items():
            if side is not None:
                self.ports[net] = (track_x(net), side)
        self.port_names = ports
        self.canvas = canvas
        self.track_x = track_x

    def label_ports(self):
        """Labels for checking the block alone; the core labels its own."""
        for net in self.port_names:
            if net == "vss":
                self.canvas.text(M1_TEXT, self.vss_x[0] + 300, self.height // 2, net)
            elif net == "vdd":
                self.canvas.text(M1_TEXT, self.vdd_x[0] + 300, self.height // 2, net)
            elif net in self.track:
                _, lo, hi = self.track[net]
                self.canvas.text(M3_TEXT, self.track_x(net), (lo + hi) // 2, net)


# ---------------------------------------------------------------- top level

# bottom to top inside a column: switches and read driver next to the
# capacitor, the write-gate driver and window latch above them, the arm latch
# and chain next, and the stage with its pulse gate against the top channel,
# where the taps run from column to column
COLUMN_ORDER = ["XMW", "XMR", "Xr/", "Xc/Xwr/", "Xc/Xopen/", "Xc/Xq/", "Xc/Xqb/",
                "Xc/Xs/", "Xc/Xsd/", "Xc/Xt", "Xc/Xm", "Xc/Xsab/", "Xc/Xpar", "Xc/Xko",
                "Xc/Xcn/", "Xc/Xcp/", "Xc/Xckd/", "Xc/", "Xi/", "Xp/", "Xs/"]
END_ORDER = ["XMW", "XMR", "Xda/Xdmy/", "Xdb/Xdmy/"]


class Instance:
    def __init__(self, name, model, nets):
        self.name, self.model, self.nets = name, model, nets


def core_instances(subckts):
    out = []
    for words in subckts["core"].lines:
        args = [w for w in words[1:] if "=" not in w]
        model = args[-1]
        if model in subckts:
            nets = dict(zip(subckts[model].ports, args[:-1]))
        else:
            nets = {"top": args[0], "bottom": args[1]}
        out.append(Instance(words[0], model, nets))
    return out


def hold_cap(layout):
    """One hold capacitor: the kit's MIM with its top plate taken up to a
    Metal3 landing above it, and its bottom plate on a Metal4 plate that
    reaches up to the vss track of the channel above."""
    cell = layout.create_cell("hold_cap")
    canvas = Canvas(layout, cell)
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "8.5u", "l": "8.5u"})
    cell.insert(db.CellInstArray(mim.cell_index(), db.Trans(0, 0)))
    cx = CAP // 2
    yi = 9620
    canvas.box(TM1, cx - 820, 7000, cx + 820, yi + 630)
    canvas.square(TV1, cx, yi, 210)
    canvas.square(M5, cx, yi, 310)
    canvas.square(V4, cx, yi, 95)
    canvas.box(M4, cx - 300, yi - 300, cx + 300, yi + 300)
    canvas.via3(cx, yi)
    canvas.box(M3, cx - 300, yi - 300, cx + 300, yi + 300)
    canvas.box(M4, -600, -600, 9100, 9100)
    for x in range(-300, 9000, 500):
        canvas.square(V4, x, -300, 95)
    return cell, cx, yi + 300


def main():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    subckts = parse_subckts(read_spice(os.path.join(ROOT, "spice", "core.sp")))

    def sides_of(name, bottom, none=(), both=()):
        out = {}
        for port in subckts[name].ports:
            if port in ("vdd", "vss"):
                continue
            out[port] = None if port in none else ("bottom" if port in bottom else "top")
            if port in both:
                out[port] = "both"
        return out

    column = Block(layout, subckts, "dl_column", sides_of(
        "dl_column", {"vtrk", "bus", "hold", "setdb", "qb"}, {"wr"}, {"pn"}), COLUMN_ORDER,
        isolate=["hold"])
    tail = Block(layout, subckts, "dl_tail", sides_of("dl_tail", set(), both={"pn"}), ["Xcl/", "Xi/", "Xp/", "Xs/"])
    lead = Block(layout, subckts, "dl_lead", sides_of("dl_lead", {"bus", "wqb"}))
    end = Block(layout, subckts, "dl_end", sides_of("dl_end", set(), {"dmya", "dmyb"}), END_ORDER,
                isolate=["holdya", "holdyb"])
    for block in (column, tail, lead, end):
        print(block.name, "size", block.width / 1000, "x", block.height / 1000, "um,",
              len(block.track), "nets")
    blocks = {b.name: b for b in (column, tail, lead, end)}
    return layout, subckts, blocks


PRIORITY = [r"t\d+|t_in", r"pn\d+|p\d+|ch\d+|chb\d+|go|gob", r"open\d+"]


def plan_tracks(pins, direction, start, apart=()):
    """One Metal4 track a net with two pins or more, packed left to right.
    The nets kept apart follow on tracks of their own with a wide clearance,
    and the supplies get wide tracks at the far side. Returns the track y of
    each net and the far edge of the channel."""
    nets = {}
    for pin in pins:
        nets.setdefault(pin[0], []).append(pin)
    spans = []
    for net, plist in nets.items():
        if net in ("vdd", "vss") or net in apart:
            continue
        xs = sorted(p[1] for p in plist)
        if len(plist) < 2 or (len(plist) == 2 and xs[0] == xs[1]):
            continue
        spans.append((xs[0] - 400, xs[-1] + 400, net))
    # the line's taps nearest the blocks, then the pulses, then the rest
    def rank(span):
        net = span[2]
        for k, pattern in enumerate(PRIORITY):
            if re.fullmatch(pattern, net):
                return k
        return len(PRIORITY)
    spans.sort(key=lambda span: (rank(span), span))
    ranks = [rank(span) for span in spans]
    ends, row = [], {}
    first = 0
    for index, (lo, hi, net) in enumerate(spans):
        if index and ranks[index - 1] != ranks[index]:
            first = len(ends)
        for k in range(first, len(ends)):
            if ends[k] + 400 <= lo:
                ends[k] = hi
                break
        else:
            k = len(ends)
            ends.append(hi)
        row[net] = k
    ys = {net: start + direction * (600 + k * CHANNEL) for net, k in row.items()}
    edge = start + direction * (600 + (len(ends) - 1) * CHANNEL)
    for net in apart:
        edge += direction * CLEARANCE
        ys[net] = edge
    edge += direction * (CLEARANCE + POWER // 2)
    ys["vdd"] = edge
    edge += direction * (POWER + 480)
    ys["vss"] = edge
    return ys, edge + direction * (POWER // 2 + 600)


def draw_supply(canvas, net, plist, ty, rails):
    """A supply track. Rails rise to it on Metal1 and meet it through a stack
    of vias; a signal pin tied to the supply drops to it on Metal3."""
    canvas.box(M4, min(x for x, y in plist) - 1500, ty - POWER // 2,
               max(x for x, y in plist) + 1500, ty + POWER // 2)
    for x, y in plist:
        if (net, x) not in rails:
            canvas.box(M3, x - 100, min(y, ty - 650), x + 100, max(y, ty + 650))
            for dy in (-500, 0, 500):
                canvas.via3(x, ty + dy)
            continue
        width = rails[(net, x)]
        canvas.box(M1, x - width, min(y, ty - 900), x + width, max(y, ty + 900))
        canvas.box(M2, x - 500, ty - 700, x + 500, ty + 700)
        canvas.box(M3, x - 500, ty - 700, x + 500, ty + 700)
        for dx in (-300, 300):
            for dy in (-500, 0, 500):
                canvas.square(V1, x + dx, ty + dy, 95)
                canvas.square(V2, x + dx, ty + dy, 95)
                canvas.square(V3, x + dx, ty + dy, 95)


def draw_channel(canvas, pins, ys, rails):
    """pins: (net, x, y) with y the edge the pin leaves from."""
    groups = {}
    for net, x, y in pins:
        groups.setdefault(net, []).append((x, y))
    for net, plist in groups.items():
        if net in ("vdd", "vss"):
            draw_supply(canvas, net, plist, ys[net], rails)
            continue
        if net not in ys:
            if len(plist) == 2:
                (xa, ya), (xb, yb) = plist
                assert xa == xb, net
                canvas.box(M3, xa - 100, min(ya, yb), xa + 100, max(ya, yb))
            continue
        ty = ys[net]
        xs = [x for x, y in plist]
        canvas.box(M4, min(xs) - 145, ty - 100, max(xs) + 145, ty + 100)
        for x, y in plist:
            canvas.box(M3, x - 100, min(y, ty - 150), x + 100, max(y, ty + 150))
            canvas.via3(x, ty)


def clear_offset(pins, obstacles, clearance, step):
    """The first offset, a whole number of steps, that keeps every pin at
    least `clearance` from every obstacle."""
    offset = 0
    while any(abs(offset + pin - obstacle) < clearance for pin in pins for obstacle in obstacles):
        offset += step
    return offset


def assemble(layout, subckts, blocks):
    top = layout.create_cell("core")
    canvas = Canvas(layout, top)
    column, tail, lead, end = (blocks[n] for n in ("dl_column", "dl_tail", "dl_lead", "dl_end"))
    pitch = column.width + GAP
    ytop = max(column.height, lead.height, tail.height)
    x0 = lead.width + GAP
    cap_cell, cap_cx, cap_landing = hold_cap(layout)
    insts = {i.name: i for i in core_instances(subckts)}

    # the upper row hangs from ytop: head, sixteen columns and nine tails at
    # the column pitch
    # the head's pins into the bottom channel must miss the dummy
    # capacitors' landings under it
    head_pins = [px for px, side in lead.ports.values() if side == "bottom"]
    head_pins += [sum(lead.vss_x) // 2, sum(lead.vdd_x) // 2]
    landings = [x0 + column.ports["hold"][0] - k * pitch for k in (1, 2)]
    shift = clear_offset(head_pins, landings, 700, -250)
    # the tails' drops into the bottom channel must miss the landings of the
    # dummy capacitors under them; a shift of the tails lengthens one tap wire
    drops = [x0 + k * pitch + tail.ports["pn"][0] for k in range(16, 25)]
    last_hold = x0 + 15 * pitch + column.ports["hold"][0]
    landings = [last_hold + pitch, last_hold + 2 * pitch]
    delta = clear_offset(drops, landings, 450, 250)
    place = {}
    for inst in insts.values():
        if inst.model == "dl_lead":
            place[inst.name] = (lead, shift, ytop - lead.height)
        elif inst.model == "dl_column":
            place[inst.name] = (column, x0 + int(inst.name[2:]) * pitch, ytop - column.height)
        elif inst.model == "dl_tail":
            place[inst.name] = (tail, x0 + int(inst.name[2:]) * pitch + delta, ytop - tail.height)

    # the capacitors sit under the holds' tracks, with two dummies at each end
    hold_x = {}
    for name, (block, x, y) in place.items():
        if block is column:
            hold_x[insts[name].nets["hold"]] = x + column.ports["hold"][0]
    first, last = hold_x["hold0"], hold_x["hold15"]
    hold_x["holdy0"], hold_x["holdy1"] = first - 2 * pitch, first - pitch
    hold_x["holdy2"], hold_x["holdy3"] = last + pitch, last + 2 * pitch

    rails = {}
    upper, lower_above = [], []
    for name, (block, x, y) in place.items():
        inst = insts[name]
        for port, (px, side) in block.ports.items():
            net = inst.nets[port]
            if side in ("top", "both"):
                upper.append((net, x + px, y + block.height))
            if side in ("bottom", "both"):
                lower_above.append((net, x + px, y))
        for net, (ra, rb) in (("vss", block.vss_x), ("vdd", block.vdd_x)):
            rx = x + (ra + rb) // 2
            rails[(net, rx)] = (rb - ra) // 2
            upper.append((net, rx, y + block.height))
            if block is not tail:
                lower_above.append((net, rx, y))

    # the bottom channel: end blocks and capacitors below it
    xend = [hold_x["holdy0"] - cap_cx - 2000 - end.width, hold_x["holdy3"] - cap_cx + CAP + 2000]
    end_pins = [px for px, side in end.ports.values()] + [sum(end.vss_x) // 2, sum(end.vdd_x) // 2]
    above_x = [x for net, x, y in lower_above]
    xend[1] += clear_offset([xend[1] + p for p in end_pins], above_x, 450, 250)
    lower_below = []
    for name, xe in zip(("Xend0", "Xend1"), xend):
        inst = insts[name]
        for port, (px, side) in end.ports.items():
            lower_below.append((inst.nets[port], xe + px))
        for net, (ra, rb) in (("vss", end.vss_x), ("vdd", end.vdd_x)):
            rx = xe + (ra + rb) // 2
            rails[(net, rx)] = (rb - ra) // 2
            lower_below.append((net, rx))
    for net, x in hold_x.items():
        lower_below.append((net, x))
    pins = [(n, x, y) for n, x, y in lower_above] + [(n, x, None) for n, x in lower_below]
    ys, bottom = plan_tracks(pins, -1, 0, ("bus", "vtrk"))

    # a pin from above and one from below on one x would cross
    for na, xa, ya in lower_above:
        for nb, xb in lower_below:
            if na != nb and abs(xa - xb) < 450:
                raise RuntimeError(f"bottom channel: {na} and {nb} cross at x = {xa}")

    yend = bottom
    ycap = bottom - 600 - cap_landing
    for name, xe in zip(("Xend0", "Xend1"), xend):
        top.insert(db.CellInstArray(end.cell.cell_index(), db.Trans(xe, yend - end.height)))
    for inst in insts.values():
        if inst.model == "cap_cmim":
            xc = hold_x[inst.nets["top"]] - cap_cx
            top.insert(db.CellInstArray(cap_cell.cell_index(), db.Trans(xc, ycap)))
            # bottom plate up to the vss track
            for xa, xb in ((-600, 2400), (6100, 9100)):
                canvas.box(M4, xc + xa, ycap + 9000, xc + xb, ys["vss"])
    below = []
    for net, x in lower_below:
        if net.startswith("hold"):
            below.append((net, x, ycap + cap_landing))
        else:
            below.append((net, x, yend))
    draw_channel(canvas, lower_above + below, ys, rails)

    # the top channel
    ys_top, roof = plan_tracks(upper, 1, ytop)
    draw_channel(canvas, upper, ys_top, rails)

    for name, (block, x, y) in place.items():
        top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(x, y)))

    # labels of the core's ports
    ports = subckts["core"].ports
    for net in ports:
        if net in ys_top:
            x = min(x for n, x, y in upper if n == net)
            canvas.text(M4_TEXT, x, ys_top[net], net)
        elif net in ys:
            x = min(x for n, x, y in lower_above + below if n == net)
            canvas.text(M4_TEXT, x, ys[net], net)
        else:
            hits = [(x, y) for n, x, y in upper if n == net]
            assert len(hits) == 1, (net, hits)
            x, y = hits[0]
            canvas.box(M3, x - 100, y, x + 100, y + 1000)
            canvas.text(M3_TEXT, x, y + 800, net)
    print("core", (top.bbox().width()) / 1000, "x", top.bbox().height() / 1000, "um, pitch",
          pitch / 1000, "um")
    return top


if isinstance(globals().get("block"), str):
    layout, subckts, blocks = main()
    keep = blocks[block]
    keep.label_ports()
    opts = db.SaveLayoutOptions()
    opts.add_cell(keep.cell.cell_index())
    layout.write(OUT, opts)
else:
    layout, subckts, blocks = main()
    assemble(layout, subckts, blocks)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)

import os
import sys

import klayout.db as db

sys.modules.setdefault("pya", db)
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, THICKGATEOX = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

TRACK_PITCH = 0.5
TRACK_SPACE = 0.5  # between two nets on one track
DEVICE_GAP = 1.0
MATCHED_GAP = 0.1  # between the wells of matched units
GROUP_GAP = 3.0

# DEVICES, read from the schematics so that the drawing follows them
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def value(text):
    """Length in um from a SPICE value such as 0.45u."""
    return float(text.rstrip("u"))


def subckt(path, name):
    """Instance lines of one subcircuit, comments and continuations resolved."""
    lines, inside = [], False
    for raw in open(os.path.join(ROOT, path)):
        line = raw.split(";")[0].split("$")[0].strip()
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line and not line.startswith("*"):
            lines.append(line.split())
    return lines


def netlist(path, name, prefix="", nets=None):
    """MOS as (name, type, drain, gate, source, bulk, w, l), and resistors and MIM capacitors apart."""
    mos, res, caps = [], [], []
    for words in subckt(path, name):
        inst = prefix + words[0]
        params = dict(w.split("=") for w in words if "=" in w)
        pins = [w for w in words[1:] if "=" not in w]
        model = pins.pop()
        pins = [nets.get(n, prefix + n) if nets is not None else n for n in pins]
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            mos.append((inst, model[-4], *pins, value(params["w"]), value(params["l"])))
        elif model in ("rppd", "rhigh"):
            res.append((inst, model, pins[0], pins[1], value(params["w"]), value(params["l"])))
        elif model == "cap_cmim":
            caps.append((inst, pins[0], pins[1], value(params["w"]), value(params["l"])))
        elif model == "merrin_lvlup":
            ports = "VDDA VDDD VSS A EN ENB".split()
            sub, _, _ = netlist("spice/lvlup.spice", "merrin_lvlup", inst + ".", dict(zip(ports, pins)))
            mos += sub
    return mos, res, caps


ZLS, ZLS_RES, ZLS_CAPS = netlist("spice/zls.spice", "merrin_zls")
ZCMP, ZCMP_RES, ZCMP_CAPS = netlist("spice/zcmp.spice", "merrin_zcmp")

ZLS_PORTS = "VDDA VDDD VSS VOUT LX1 S2G S2GH ZCD_EN ARMB IB OUTA OUTB".split()
ZCMP_PORTS = "VDDA VDDD VSS INP INN ZCD_EN TON_FLAG PH_OFF S2G IB ZC ZCD ARMB".split()

# signal nodes, kept off the tracks of switching nets
ZLS_QUIET = "gatea gateb OUTA OUTB rsteer ro10".split()
ZCMP_QUIET = "INP INN pa pb x1 d1 tail fb vclamp blank rundl go x2".split()



def split(devices, name, parts):
    """Replace one device by equal parallel parts."""
    out = []
    for d in devices:
        if d[0] == name:
            out += [(f"{name}.{k}",) + d[1:6] + (round(d[6] / parts, 3), d[7]) for k in range(parts)]
        else:
            out.append(d)
    return out


def dummy(kind, net, w, l):
    return ("dummy", kind, net, net, net, net, w, l)


def by_bulk(devices):
    """One group for each device type and bulk net, NMOS first, in order of appearance."""
    groups = []
    for kind in "np":
        bulks = []
        for d in devices:
            if d[1] == kind and d[5] not in bulks:
                bulks.append(d[5])
        for bulk in bulks:
            groups.append([d for d in devices if d[1] == kind and d[5] == bulk])
    return groups


def runs(devices):
    """Consecutive devices of one type and bulk, one group each, in the order given."""
    groups = []
    for d in devices:
        if groups and groups[-1][0][1] == d[1] and groups[-1][0][5] == d[5]:
            groups[-1].append(d)
        else:
            groups.append([d])
    return groups


def order(table, resistors, caps, plan):
    """Items along the signal path: MOS names in runs, matched groups as lists, R and C by name."""
    res = {r[0]: ("res", r) for r in resistors}
    cap = {c[0]: ("cap", c) for c in caps}
    items, loose, used = [], [], set()

    def flush():
        items.extend(runs(loose))
        loose.clear()

    for entry in plan:
        if isinstance(entry, list):
            flush()
            items.append(entry)
            used.update(d[0] for d in entry)
        elif entry in res or entry in cap:
            flush()
            items.append(res.get(entry) or cap[entry])
            used.add(entry)
        else:
            names = [n for n in table if n == entry or n.startswith(entry + ".")]
            loose.extend(table[n] for n in names if n not in used)
            used.update(names)
    flush()
    items += by_bulk([d for n, d in table.items() if n not in used])
    items += [v for k, v in list(res.items()) + list(cap.items()) if k not in used]
    return items


def zls_devices():
    devices = split(split(ZLS, "XMTA", 2), "XMTB", 2)
    devices = split(split(devices, "XMFA", 2), "XMFB", 2)
    table = {d[0]: d for d in devices}

    # sources ABBA with the armed pair in the middle, dummies at both ends
    end = dummy("p", "VDDA", *table["XMTA.0"][6:])
    tail = [end] + [table[n] for n in ("XMTA.0", "XMTB.0", "XMUA", "XMUB", "XMTB.1", "XMTA.1")] + [end]

    # followers ABBA, one well per side because each bulk is its own source
    end = dummy("p", "OUTA", *table["XMFA.0"][6:])
    followers = [[end, table["XMFA.0"]], [table["XMFB.0"], table["XMFB.1"]], [table["XMFA.1"], end]]

    # replica and ground-side twin interleaved
    count = len([n for n in table if n.startswith("XMRD") and n[4:].isdigit()])
    replica = [dummy("n", "VSS", 0.35, 0.45)]
    for k in range(1, count + 1):
        replica += [table[f"XMR{k}"], table[f"XMRD{k}"]]
    replica += [table["XMRH"], table["XMRHD"], table["XMH"], table["XMHD"], dummy("n", "VSS", 0.6, 1)]

    chain = [f"XRO{k}" for k in range(10, 0, -1)]
    plan = (["XLS", "XMS1", "XMS3", "XMS5", "XMS7", "XMS2", "XMS4", "XMS6", "XMS8", "XMB0", "XMB1", "XMB2", "XCB",
             "XMKA", "XMKB", "XMSA", "XMSB", "XMVA", "XMVB", tail] + followers
            + [replica, "XMO", "XMOA", "XMOB"] + chain)
    return order(table, ZLS_RES, ZLS_CAPS, plan)


def zcmp_devices():
    devices = split(split(split(ZCMP, "XM1", 5), "XM2", 4), "XM2B", 2)
    devices = split(split(devices, "XM3", 5), "XM4", 4)
    devices = split(split(devices, "XMP1", 2), "XMP2", 2)
    table = {d[0]: d for d in devices}

    # preamplifier pair ABBA in its VDDA well
    end = dummy("p", "VDDA", *table["XMP1.0"][6:])
    preamp = [end] + [table[n] for n in ("XMP1.0", "XMP2.0", "XMP2.1", "XMP1.1")] + [end]

    # decision pair mirrored about the middle unit of XM1, A for XM1, B for XM2, C for XM2B at half width
    names = {"A": "XM1", "B": "XM2", "C": "XM2B"}
    count = {"A": 0, "B": 0, "C": 0}
    units = []
    for letter in "BACABABACAB":
        units.append(table[f"{names[letter]}.{count[letter]}"])
        count[letter] += 1
    pair = [dummy("p", "tail", 1, 1)] + units + [dummy("p", "tail", 1, 1)]

    # load mirror, the diode in the middle and at both ends
    load = [table[f"XM3.{k // 2}"] if k % 2 == 0 else table[f"XM4.{k // 2}"] for k in range(9)]
    load = [dummy("n", "VSS", 0.5, 1)] + load + [dummy("n", "VSS", 0.5, 1)]

    plan = ["XLS", "XMA3", "XMA4", "XMA1", "XMA2", "XLA", "XMS1", "XMS3", "XMS2", "XMS4",
            "XMN1", "XMN2", "XMN5", "XMN3", "XMN4", "XMN6", "XRD", "XCD", "XMD1", "XMD4", "XMD6", "XMD2", "XMD3", "XMD5",
            "XMB0", "XMB1", "XMB2", "XCB", "XMC0", "XMC1", "XMC2",
            "XMPT", "XMPTS", "XMPK", preamp, "XRPA", "XRPB",
            "XMT0", "XMT0S", "XMF4S", "XMF4", "XMF3", pair, load,
            "XMCL", "XMRX", "XMRX2", "XMF1", "XMF2", "XMF2S", "XMF5",
            "XM5", "XM5S", "XM6", "XM6S", "XM6P", "XM7", "XM7A", "XM7B", "XM8", "XM9", "XM9A", "XM9B", "XM10",
            "XMO0", "XMO1", "XMO2", "XMO3", "XMO4", "XMO5", "XMO6",
            "XMQ1", "XMQ2", "XMQ5", "XMQ6", "XMQ3", "XMQ4", "XMQ7", "XMQ8", "XMO7", "XMO8", "XMO9", "XMO10"]
    return order(table, ZCMP_RES, ZCMP_CAPS, plan)


class Drawing:
    def __init__(self, name, ports, quiet):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.ports = ports
        self.quiet = quiet
        self.nets = list(ports)
        self.drops = []  # (net, x, y_top, layer) vertical drops to the tracks
        self.x = 0.0

    def box(self, layer, x1, y1, x2, y2):
        li = self.layout.layer(*layer)
        self.top.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def net(self, name):
        if name not in self.nets:
            self.nets.append(name)
        return name

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def via1_drop(self, net, x, y):
        """Via1 on a Metal1 strip at (x, y), then Metal2 down to the net's track."""
        # pad grows downwards to reach the Metal1 minimum area on narrow devices
        self.box(METAL1, x - 0.105, y - 0.295, x + 0.105, y + 0.145)
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.drops.append((self.net(net), x, y + 0.145))

    # TRANSISTORS
    def mos(self, device, x):
        name, kind, drain, gate, source, bulk, w, l = device
        cell = "nmosHV" if kind == "n" else "pmosHV"
        params = {"w": f"{w}u", "l": f"{l}u", "ng": 1}
        c = self.layout.create_cell(cell, "SG13_dev", params)
        bbox = c.dbbox()
        x0 = x - bbox.left
        self.top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x0, 0)))
        metal = sorted(s.dbbox() for s in c.shapes(self.layout.layer(*METAL1)).each())
        poly = [s.dbbox() for s in c.shapes(self.layout.layer(*GATPOLY)).each()][0]
        left, right = metal[0], metal[-1]

        # source and drain
        self.via1_drop(source, x0 + left.center().x, 0.145)
        self.via1_drop(drain, x0 + right.center().x, 0.145)

        # gate contact above the channel, dropped beside the drain
        # The drop cannot pass over the channel, because at l=0.4u it comes 0.19 um from the source and drain drops.
        gx = x0 + poly.center().x
        vx = x0 + right.center().x + 0.5
        top = w + 0.18
        self.box(GATPOLY, x0 + poly.left, top - 0.01, x0 + poly.right, w + 0.6)
        self.box(GATPOLY, gx - 0.15, w + 0.3, gx + 0.15, w + 0.6)
        self.box(CONT, gx - 0.08, w + 0.37, gx + 0.08, w + 0.53)
        self.box(METAL1, gx - 0.105, w + 0.305, vx + 0.105, w + 0.595)
        self.box(VIA1, vx - 0.095, w + 0.355, vx + 0.095, w + 0.545)
        self.drops.append((self.net(gate), vx, w + 0.595))
        return x0 + bbox.right

    # SUBSTRATE AND WELL TAPS
    def strip(self, x1, y1, x2, y2, well):
        """Tap strip 0.5 um wide, contacts along its length."""
        self.box(ACTIV, x1, y1, x2, y2)
        if not well:
            self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        if x2 - x1 >= y2 - y1:
            for k in range(int((x2 - x1 - 0.14) / 0.36)):
                cx = x1 + 0.07 + k * 0.36
                self.box(CONT, cx, y1 + 0.17, cx + 0.16, y1 + 0.33)
            self.box(METAL1, x1, y1 + 0.1, x2, y2 - 0.1)
        else:
            for k in range(int((y2 - y1 - 0.14) / 0.36)):
                cy = y1 + 0.07 + k * 0.36
                self.box(CONT, x1 + 0.17, cy, x1 + 0.33, cy + 0.16)
            self.box(METAL1, x1 + 0.1, y1 - 0.4, x2 - 0.1, y2 + 0.4)  # joins the strips at its ends

    def group(self, devices):
        kind, bulk = devices[0][1], devices[0][5]
        gap = MATCHED_GAP if devices[0][0] == "dummy" and devices[-1][0] == "dummy" else DEVICE_GAP
        start = self.x
        x = start + 1.5
        height = 0.0
        for d in devices:
            x = self.mos(d, x) + gap
            height = max(height, d[6])
        end = x - gap
        if gap < DEVICE_GAP:
            self.box(THICKGATEOX, start + 1.5, -0.62, end, height + 0.62)
        if kind == "n":
            self.strip(start, -2.5, end, -2.0, well=False)
            self.via1_drop(bulk, start + 0.25, -2.25)
        else:
            # n-taps below, above and at the left end, so no P+ lies 20 um from a tie
            top = height + 1.0
            self.strip(start, -1.5, end, -1.0, well=True)
            self.strip(start, top, end, top + 0.5, well=True)
            self.strip(start, -1.0, start + 0.5, top, well=True)
            self.via1_drop(bulk, start + 0.25, -1.25)
            self.box(NWELL, start - 0.31, -1.81, end + 0.31, top + 0.81)
        self.x = end + GROUP_GAP

    # RESISTORS
    def resistor(self, device, first, last, w, l):
        """One resistor PCell with a drop at each end."""
        x = self.x + 0.2
        self.pcell(device, {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, 0.43)
        self.via1_drop(first, x + 0.25, 0.15)
        y = l + 0.43 + 0.28
        self.box(METAL1, x + 0.02, y - 0.15, x + 1.3, y + 0.15)
        self.via1_drop(last, x + 1.2, y)
        self.x += 1.6 + GROUP_GAP

    # MIM CAPACITORS
    def capacitor(self, top_net, bottom_net, w, l):
        x = self.x + 0.6
        self.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, 2.0)

        # bottom plate on Metal5, top plate through TopMetal1 to a Metal5 island
        self.stack(bottom_net, x + 0.5, 1.9)
        island = x + w + 1.5
        self.box(METAL5, island - 0.4, 1.5, island + 0.4, 2.3)
        self.box(TOPVIA1, island - 0.21, 1.69, island + 0.21, 2.11)
        # strap overlaps the plate's TopMetal1 by 1.8 um each way to keep TM1.a at the joint
        self.box(TOPMETAL1, x + w - 2.35, 1.0, island + 0.9, 2.0 + 2.35)
        self.stack(top_net, island, 1.9)
        self.x = island + 0.9 + GROUP_GAP

    def stack(self, net, x, y):
        """Metal5 down to Metal4, which runs to the net's track."""
        self.box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL5, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.drops.append((self.net(net), x, y + 0.145, "m4"))

    # TRACKS
    def track_y(self, index):
        return -4.0 - index * TRACK_PITCH

    def assign(self):
        """Left-edge packing: each net takes the lowest track free over its span."""
        spans = {}
        for drop in self.drops:
            left, right = spans.get(drop[0], (drop[1], drop[1]))
            spans[drop[0]] = (min(left, drop[1]), max(right, drop[1]))

        # signal nodes first, each on a track of its own with an empty one beside it
        index = {net: 2 * k for k, net in enumerate(n for n in self.quiet if n in spans)}
        ends = [float("inf")] * (2 * len(index))
        for net in sorted((n for n in spans if n not in index), key=lambda n: spans[n][0]):
            left, right = spans[net][0] - 0.3, max(spans[net][1] + 0.3, spans[net][0] + 0.7)
            for k, end in enumerate(ends):
                if end + TRACK_SPACE <= left:
                    ends[k] = right
                    index[net] = k
                    break
            else:
                index[net] = len(ends)
                ends.append(right)
        return index

    def tracks(self):
        for layer in (2, 4):
            xs = sorted((d[1], d[0]) for d in self.drops if (len(d) == 4) == (layer == 4))
            for (x1, net1), (x2, net2) in zip(xs, xs[1:]):
                if x2 - x1 < 0.41:
                    raise ValueError(f"Metal{layer} drops of {net1} and {net2} {x2 - x1:.3f} um apart at x={x1:.3f}")

        index = self.assign()
        for net, k in index.items():
            y = self.track_y(k)
            xs = [d[1] for d in self.drops if d[0] == net]
            left = min(xs) - 0.3
            self.box(METAL3, left, y - 0.1, max(max(xs) + 0.3, left + 1.0), y + 0.1)

            # pin at the track's own left end, so a port carries no wire beyond its devices
            if net in self.ports:
                self.box(METAL3_PIN, left, y - 0.1, left + 1.0, y + 0.1)
                label = db.DText(net, db.DTrans(db.DVector(left + 0.5, y)))
                self.top.shapes(self.layout.layer(*METAL3_TEXT)).insert(label)
                self.top.shapes(self.layout.layer(*METAL3)).insert(label)

        for drop in self.drops:
            net, x, ytop = drop[:3]
            y = self.track_y(index[net])
            if len(drop) == 4:
                self.box(METAL4, x - 0.1, y - 0.145, x + 0.1, ytop)
                self.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
            else:
                self.box(METAL2, x - 0.1, y - 0.145, x + 0.1, ytop)
                self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.top.flatten(True)
        self.layout.write(path)


def draw(name):
    if name == "merrin_zls":
        drawing, items = Drawing(name, ZLS_PORTS, ZLS_QUIET), zls_devices()
    else:
        drawing, items = Drawing(name, ZCMP_PORTS, ZCMP_QUIET), zcmp_devices()
    for item in items:
        if item[0] == "res":
            _, device, first, last, w, l = item[1]
            drawing.resistor(device, first, last, w, l)
        elif item[0] == "cap":
            _, top_net, bottom_net, w, l = item[1]
            drawing.capacitor(top_net, bottom_net, w, l)
        else:
            drawing.group(item)
    drawing.tracks()
    drawing.write(f"build/gds/{name}.gds")


for cell in sys.argv[1:] or ["merrin_zls", "merrin_zcmp"]:
    draw(cell)

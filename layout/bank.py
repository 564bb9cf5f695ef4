# Drawn unit bank: writes build/layout/bank.gds, under klayout -zz -r or the kit's Python
import os
import re
import sys
from pathlib import Path

import pya

# Outside KLayout nothing has loaded the kit's PCell library, so we load it as the kit's autorun macro does
if pya.Library.library_by_name("SG13_dev") is None:
    KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401

ROOT = Path(__file__).resolve().parents[1] if "__file__" in globals() else Path.cwd()
SLICE_SP = ROOT / "cells" / "slice.sp"
BANK_SP = ROOT / "cells" / "bank.sp"
GDS = ROOT / "build" / "layout" / "bank.gds"

ROWS, COLUMNS = 9, 15

# groups in their agreed order, with the units that each one steers
BITS = 7
GROUPS = [str(bit) for bit in range(BITS)] + ["ha", "hb"]
UNITS = {**{str(bit): 2 ** bit for bit in range(BITS)}, "ha": 0.5, "hb": 0.5}
HALVES = {"ha": "XHA", "hb": "XHB"}

# device columns of the slice, left to right, each pmos device over its nmos partner
ORDER = [("XCNP", "XCPP"), ("XSNP", "XSPP"), ("XMN", "XMP"), ("XSNN", "XSPN"), ("XCNN", "XCPN")]
ROLES_N = [n for n, _ in ORDER]
ROLES_P = [p for _, p in ORDER]
# Bleeds, each upright in its own switch's column, past the switch's end that faces channel B.
# An nmos bleed too long for the row may be two devices in series, named with 1 at the cascode
# side and 2 at the gm side.
BLEEDS = {"XSNP": "XBNP", "XSNN": "XBNN", "XSPP": "XBPP", "XSPN": "XBPN"}
SWITCH_NETS_N = ["en_p", "en_n"]
SWITCH_NETS_P = ["en_p_b", "en_n_b"]
CASCODE_BIAS = {"n": "vcn", "p": "vcp"}
RAIL = {"n": "vssa", "p": "vdda"}
# channel B, bottom up: the rail shields keep g off the outputs and give out_p and out_n like neighbours
CHANNEL_B = ["g", "vssa", "out_p", "out_n", "vdda"]
OUTPUTS = ["out_p", "out_n"]
# right spines, left to right: vcn keeps g off out_p, and out_p and out_n get like neighbours
RIGHT_SPINES = ["g", "vcn", "out_p", "out_n", "vcp"]

# lengths in nm, on the 5 nm grid
CONT, VIA, PAD, WIRE, THIN = 160, 190, 310, 310, 160
STACK_PAD = 400
PAD_OFFSET = 430
RAIL_WIDTH = 1000
# half a gap at each side of a slice, so every strip at a slice edge has the same neighbour spacing
GAP = 400
EDGE = GAP // 2
# wide pitch and narrow buses in channel B keep the outputs' capacitance down
CHANNEL_B_PITCH = 1200
BUS = 250
# heights of the local wiring above the nmos devices' bottom and below the pmos devices' top
LEVELS = (600, 1400, 3000)
TRACK_WIDTH, TRACK_SPACE, TRACK_PITCH = 280, 240, 1500
SPINE_PITCH = 1200
SUPPLY_SPINE = 2000
SIGNAL_SPINE = 600
SIGNAL_SPINE_PITCH = 2000
# Bleed placement. The gap past the switch clears the switch's poly end by the poly to active
# space. The axis sits just off the switch's cascode source strip, toward its gm drain strip, and
# the gate contact and gate line are set off from the axis toward the cascode.
BLEED_GAP = 250
BLEED_AXIS = 75
BLEED_CONTACT = 300
BLEED_LINE = 400

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0),
}
LABEL_LAYERS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
SCALES = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


# KLayout swallows SystemExit, so a failure must be an exception to reach make
class LayoutError(Exception):
    pass


def fail(message):
    raise LayoutError(message)


# Netlists

def nanometres(text):
    number, suffix = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text).groups()
    return round(float(number) * SCALES[suffix.lower()] * 1e9)


def subcircuits(path):
    """{name: (ports, [(instance, nodes, model, {parameter: text})])} from a SPICE file."""
    found, current = {}, None
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current and head[0] in "xmc":
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[current][1].append((words[0], plain[:-1], plain[-1], values))
    return found


def sizes(values):
    return nanometres(values["w"]), nanometres(values["l"]), int(values.get("ng", "1"))


class Circuit:
    """One slice subcircuit as the drawing sees it.

    devices is {role: (model, w, l, ng)}, nets is {role: (drain, gate, source)}, and chains is
    {switch: [bleed roles]}, in series from the switch's cascode source to its gm drain.
    """

    def __init__(self, name, ports, devices, nets, chains):
        self.name, self.ports, self.devices, self.nets, self.chains = name, ports, devices, nets, chains


def read_circuit(circuits, name):
    if name not in circuits:
        fail(f"cells/slice.sp has no subcircuit {name}")
    ports, elements = circuits[name]
    devices = {element.upper(): (model, *sizes(values)) for element, _, model, values in elements}
    nets = {element.upper(): tuple(nodes[:3]) for element, nodes, _, _ in elements}
    chains = {}
    for switch, bleed in BLEEDS.items():
        chain = [bleed] if bleed in devices else [f"{bleed}1", f"{bleed}2"]
        if not all(role in devices for role in chain):
            fail(f"{name} in cells/slice.sp has neither {bleed} nor {bleed}1 and {bleed}2 in series")
        chains[switch] = chain
    drawn = ROLES_N + ROLES_P + [role for chain in chains.values() for role in chain]
    if sorted(devices) != sorted(drawn):
        fail(f"{name} in cells/slice.sp holds {', '.join(sorted(devices))}, and the layout draws {', '.join(drawn)}")
    gates = sorted(nets[role][1] for role in devices if nets[role][1].startswith("en_"))
    if gates != sorted(SWITCH_NETS_N + SWITCH_NETS_P):
        fail(f"the switch gates of {name} in cells/slice.sp are {gates}")

    # the drawing takes each bleed's gate to the other branch's rail shield in channel B
    sources = {nets[role][2] for role in ROLES_N + ROLES_P if nets[role][1] in CASCODE_BIAS.values()}
    for switch, chain in chains.items():
        kind = "n" if switch in ROLES_N else "p"
        other = RAIL["p" if kind == "n" else "n"]
        near = [net for net in nets[switch][::2] if net in sources]
        far = [net for net in nets[switch][::2] if net not in sources]
        if len(near) != 1 or len(far) != 1:
            fail(f"{switch} of {name} must sit between a cascode source and its gm drain")
        node = near[0]
        for role in chain:
            drain, gate, source = nets[role]
            if node not in (drain, source) or gate != other or devices[role][3] != 1:
                fail(f"{role} of {name} must be one finger with its gate on {other}, on from {node}")
            node = source if drain == node else drain
        if node != far[0]:
            fail(f"the bleeds {', '.join(chain)} of {name} must end on {far[0]}")
        if len(chain) > 1:
            middle = nets[chain[0]][0] if nets[chain[0]][0] != near[0] else nets[chain[0]][2]
            users = [role for role in devices if middle in nets[role]]
            if kind != "n" or len(chain) != 2 or sorted(users) != sorted(chain):
                fail(f"only two nmos bleeds in series can be drawn, joined by a net of their own, not {', '.join(chain)}")
    return Circuit(name, ports, devices, nets, chains)


def read_slices():
    """The unit slice and the half slice, once the half agrees with the drawing of the unit.

    The half slice is drawn in the unit's columns, so its devices must have the unit's nets and
    lengths at half the width. A bleed can't be narrowed, so each pair of the half's bleeds must
    be as wide as the unit's and twice as long.
    """
    circuits = subcircuits(SLICE_SP)
    unit = read_circuit(circuits, "slice")
    half = read_circuit(circuits, "half_slice")
    if any(len(chain) > 1 for chain in unit.chains.values()):
        fail("the unit slice's bleeds set the row height, so each must be one device")
    if half.ports != unit.ports:
        fail(f"half_slice's ports {' '.join(half.ports)} differ from slice's {' '.join(unit.ports)}")
    for role in ROLES_N + ROLES_P:
        (model, width, length, _), (unit_model, unit_width, unit_length, _) = half.devices[role], unit.devices[role]
        if half.nets[role] != unit.nets[role] or model != unit_model:
            fail(f"{role} of half_slice must have the model and nets of the unit's")
        if 2 * width != unit_width or length != unit_length:
            fail(f"{role} of half_slice must be the unit's length at half its width")
    for switch, chain in half.chains.items():
        bleed = unit.devices[unit.chains[switch][0]]
        if any(half.devices[role][0] != bleed[0] or half.devices[role][1] != bleed[1] for role in chain) \
                or sum(half.devices[role][2] for role in chain) != 2 * bleed[2]:
            fail(f"the bleeds {', '.join(chain)} of half_slice must be the unit's width at twice its length")
    return unit, half


def read_bank(unit):
    """The decap's w, l, ng and m, once the units, halves, dummies and decaps of cells/bank.sp agree
    with the drawing.

    LVS drops shorted dummies, so it would never see a dummy of the wrong size or count.
    """
    circuits = subcircuits(BANK_SP)
    units, halves, dummies, decap = [0] * BITS, [], 0, None
    for name, nodes, model, values in circuits["bank"][1]:
        if model == "slice":
            match = re.fullmatch(r"xb(\d)_\d+", name.lower())
            if not match or int(match[1]) >= BITS:
                fail(f"{name} in cells/bank.sp is no unit of a bit")
            units[int(match[1])] += 1
        elif model == "half_slice":
            halves.append(name.upper())
        elif model == "dummy_slice":
            dummies += 1
        elif model == "sg13_lv_nmos":
            decap = sizes(values) + (int(values.get("m", "1")),)
    if units != [2 ** bit for bit in range(BITS)]:
        fail(f"cells/bank.sp has {units} units per bit")
    if sorted(halves) != sorted(HALVES.values()):
        fail(f"cells/bank.sp has the half slices {halves}, and the layout draws {', '.join(HALVES.values())}")
    drawn = (ROWS + 2) * (COLUMNS + 2) - sum(units) - len(halves)
    if dummies != drawn:
        fail(f"cells/bank.sp has {dummies} dummy slices, and the layout draws {drawn}")
    dummy = {name.upper(): (model, *sizes(values)) for name, _, model, values in circuits["dummy_slice"][1]}
    if dummy != unit.devices:
        fail("dummy_slice in cells/bank.sp differs from slice in cells/slice.sp")
    drawn = (ROWS + 1) * (COLUMNS + 2)
    if decap is None or decap[3] != drawn:
        fail(f"cells/bank.sp needs one decap line with m={drawn}, one under each column between slice rows")
    return decap


# Placement

def assignment():
    """{(row, column): group, or None for a spare dummy}, every group point-symmetric about the centre cell.

    The halves of the split unit share the centre column, so their switch-gate tracks are equally long.
    """
    centre_row, centre_column = ROWS // 2, COLUMNS // 2
    grid = {}
    for column in range(COLUMNS):
        offset = abs(column - centre_column)
        grid[centre_row, column] = "0" if offset == 0 else "1" if offset == 2 else "2" if offset in (1, 5) else "3"
    upper = {
        1: lambda column: "4" if column % 2 == 0 else "5",
        2: lambda column: "6" if column in (1, 3, 5, 9, 11, 13) else "5",
        3: lambda column: "6",
        4: lambda column: "ha" if column == centre_column else None if column in (0, COLUMNS - 2, COLUMNS - 1) else "6",
    }
    for offset, rule in upper.items():
        for column in range(COLUMNS):
            grid[centre_row + offset, column] = rule(column)
            grid[centre_row - offset, COLUMNS - 1 - column] = "hb" if rule(column) == "ha" else rule(column)
    counts = [sum(group == name for group in grid.values()) for name in GROUPS]
    if counts != [max(1, UNITS[name]) for name in GROUPS]:
        fail(f"the placement holds {counts} slices per group")
    return grid


# Drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via(self, lower, x, y, pad=PAD):
        """A via from metal lower to the next one up, with a pad on both."""
        self.square(f"m{lower}", x, y, PAD if lower == 1 else pad)
        self.square(f"via{lower}", x, y, VIA)
        self.square(f"m{lower + 1}", x, y, pad)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width // 2, y1, x + width // 2, y2)

    def horizontal(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, x1, y - width // 2, x2, y + width // 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL_LAYERS[layer])).insert(pya.Text(text, x, y))

    def place(self, child, x, y, rotation=pya.Trans.R0):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(x, y) * rotation))


class Device:
    """One placed PCell: its diffusion, source and drain strips and gate fingers in the parent's nm."""

    def __init__(self, layout, pcell, x, y):
        self.pcell, self.x, self.y = pcell, x, y
        self.activ = self.shapes(layout, "activ")[-1]
        self.strips = sorted({(box.left + x, box.right + x) for box in self.shapes(layout, "m1")})
        self.gates = sorted({(box.left + x, box.right + x) for box in self.shapes(layout, "poly")})
        self.bottom, self.top = self.activ.bottom + y, self.activ.top + y
        self.left, self.right = self.activ.left + x, self.activ.right + x
        self.nets = []

    def shapes(self, layout, layer):
        boxes = [shape.bbox() for shape in self.pcell.shapes(layout.layer(*LAYERS[layer])).each() if not shape.is_text()]
        return sorted(boxes, key=lambda box: box.area())

    @staticmethod
    def centre(pair):
        return (pair[0] + pair[1]) // 2

    def strip_x(self, index):
        return self.centre(self.strips[index])

    def gate_x(self):
        return (self.gates[0][0] + self.gates[-1][1]) // 2

    def middle(self):
        return (self.left + self.right) // 2


class Bleed:
    """A one-finger PCell turned upright, centred on axis and starting at bottom, with a pad at each end."""

    def __init__(self, layout, pcell, axis, bottom):
        probe = Device(layout, pcell, 0, 0)
        across = (probe.activ.bottom + probe.activ.top) // 2
        self.pcell = pcell
        self.x, self.y = axis + across, bottom - probe.left
        trans = pya.Trans(self.x, self.y) * pya.Trans.R90
        pads = {(box.left, box.bottom, box.right, box.top) for box in
                (box.transformed(trans) for box in probe.shapes(layout, "m1"))}
        self.pads = [pya.Box(*pad) for pad in sorted(pads, key=lambda pad: pad[1])]
        poly = [box.transformed(trans) for box in probe.shapes(layout, "poly")]
        self.poly_bottom, self.poly_top = min(box.bottom for box in poly), max(box.top for box in poly)


def snap(value, grid=10):
    return (value + grid - 1) // grid * grid


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        fail(f"the kit has no PCell {name}")
    return cell


def mos_pcell(layout, model, width, length, fingers):
    kind = "nmos" if model.endswith("nmos") else "pmos"
    return pcell(layout, kind, model=model, w=f"{width / 1000:g}u", l=f"{length / 1000:g}u", ng=fingers)


def strip_nets(roles, nets, fingers):
    """The net of every source and drain strip, left to right in each device.

    A terminal that a neighbour shares goes on the side facing it, so the two strips can be
    jumpered. With an even finger count both outer strips carry the same terminal.
    """
    result = {}
    for i, role in enumerate(roles):
        drain, _, source = nets[role]
        left = {nets[roles[i - 1]][0], nets[roles[i - 1]][2]} if i > 0 else set()
        right = {nets[roles[i + 1]][0], nets[roles[i + 1]][2]} if i + 1 < len(roles) else set()
        if fingers[role] % 2 == 0:
            outer = drain if drain in left | right and source not in left | right else source
            inner = drain if outer == source else source
        elif drain in left or source in right:
            outer, inner = drain, source
        else:
            outer, inner = source, drain
        result[role] = [outer if k % 2 == 0 else inner for k in range(fingers[role] + 1)]
    return result


class Geometry:
    """Sizes and heights shared by the slice, the half slice, the dummy and the decap cells.

    The unit sets the columns and the rows. Each device of the half slice is placed so that its
    strips lie on the unit's strips of the same nets, so both cells meet the buses and the
    switch-gate tracks at the same places.
    """

    def __init__(self, layout, unit, half, decap):
        self.circuits = {unit.name: unit, half.name: half}
        self.cells, self.finger, self.strip_nets, self.bleed_length = {}, {}, {}, {}
        for name, circuit in self.circuits.items():
            self.cells[name] = {role: mos_pcell(layout, *spec) for role, spec in circuit.devices.items()}
            self.finger[name] = {role: spec[1] // spec[3] for role, spec in circuit.devices.items()}
            fingers = {role: spec[3] for role, spec in circuit.devices.items()}
            self.strip_nets[name] = {**strip_nets(ROLES_N, circuit.nets, fingers),
                                     **strip_nets(ROLES_P, circuit.nets, fingers)}
            self.bleed_length[name] = {}
            for chain in circuit.chains.values():
                for role in chain:
                    probe_bleed = Device(layout, self.cells[name][role], 0, 0)
                    self.bleed_length[name][role] = probe_bleed.right - probe_bleed.left
        nets = unit.nets
        probe = {role: Device(layout, cell, 0, 0) for role, cell in self.cells[unit.name].items()}

        # columns: the gm gates on one line, the other pairs on their diffusion centres
        offsets, spans = {}, []
        for n_role, p_role in ORDER:
            n, p = probe[n_role], probe[p_role]
            if nets[n_role][1] == "g":
                shift = n.gate_x() - p.gate_x()
            else:
                shift = n.middle() - p.middle()
            spans.append((min(n.left, p.left + shift), max(n.right, p.right + shift), shift))
        cursor = EDGE
        for (n_role, p_role), (left, right, shift) in zip(ORDER, spans):
            offsets[n_role] = snap(cursor - left)
            offsets[p_role] = offsets[n_role] + shift
            cursor = offsets[n_role] + right + GAP
        self.width = snap(cursor - GAP + EDGE)
        self.offsets = {unit.name: offsets}

        # rows, bottom up: vssa rail, vcn bus, nmos devices, channel B, pmos devices, vcp bus, vdda rail
        finger, length = self.finger[unit.name], self.bleed_length[unit.name]
        stacks = {switch: finger[switch] + BLEED_GAP + length[chain[0]] for switch, chain in unit.chains.items()}
        height_n = max(stacks.get(role, finger[role]) for role in ROLES_N)
        height_p = max(stacks.get(role, finger[role]) for role in ROLES_P)
        self.vss_rail = (0, RAIL_WIDTH)
        self.vcn_bus = RAIL_WIDTH + 450
        self.bottom_n = RAIL_WIDTH + 1500
        self.top_n = self.bottom_n + height_n
        lines = {net: self.top_n + 600 + CHANNEL_B_PITCH * i for i, net in enumerate(CHANNEL_B)}
        self.buses = {net: y for net, y in lines.items() if net not in ("vssa", "vdda")}
        self.shields = {net: y for net, y in lines.items() if net in ("vssa", "vdda")}
        self.bottom_p = max(lines.values()) + 1000
        self.top_p = self.bottom_p + height_p
        self.vcp_bus = self.top_p + 1050
        self.vdd_rail = (self.top_p + 1500, self.top_p + 1500 + RAIL_WIDTH)
        self.height = self.vdd_rail[1]
        self.well_bottom = self.bottom_p - 500
        self.well_top = self.vdd_rail[1] + 200

        # the half slice in the unit's columns and rows
        self.offsets[half.name] = {role: self.align(layout, half.name, role, probe[role], offsets[role])
                                   for role in ROLES_N + ROLES_P}
        finger, length = self.finger[half.name], self.bleed_length[half.name]
        for role in ROLES_N + ROLES_P:
            height = height_n if role in ROLES_N else height_p
            if finger[role] > height:
                fail(f"{role} of half_slice is taller than the unit's row of {height} nm")
            if role in half.chains:
                stack = finger[role] + BLEED_GAP + max(length[bleed] for bleed in half.chains[role])
                if stack > height:
                    fail(f"{role} of half_slice and its bleeds take {stack} nm of the unit's row of "
                         f"{height} nm; draw each bleed as two in series")

        # decap row above the slice row
        width, length, fingers, _ = decap
        self.decap_cell = mos_pcell(layout, "sg13_lv_nmos", width, length, fingers)
        probe_decap = Device(layout, self.decap_cell, 0, 0)
        if probe_decap.right - probe_decap.left + 2 * EDGE > self.width:
            fail(f"a decap of l={length} nm does not fit in a slice {self.width} nm wide")
        self.decap_x = snap((self.width - (probe_decap.right - probe_decap.left)) // 2 - probe_decap.left)
        self.decap_bottom = self.well_top + 700
        self.pitch = snap(self.decap_bottom + width // fingers + 400, 100)

        # heights that the switch-gate stubs can reach; the decap row is shared by the rows on either side
        split = (self.height + self.pitch) // 2
        self.zone_n = (split - self.pitch + 600, self.top_n - 400, self.bottom_n - PAD_OFFSET)
        self.zone_p = (self.bottom_p + 800, split - 600, self.top_p + PAD_OFFSET)

    def align(self, layout, name, role, unit_probe, unit_offset):
        """The x offset that puts a device's strips on the unit's strips of the same nets."""
        probe = Device(layout, self.cells[name][role], 0, 0)
        mine, theirs = self.strip_nets[name][role], self.strip_nets["slice"][role]
        for shift in range(len(theirs) - len(mine) + 1):
            steps = {unit_probe.strip_x(shift + k) - probe.strip_x(k) for k in range(len(mine))}
            if theirs[shift:shift + len(mine)] == mine and len(steps) == 1:
                return unit_offset + steps.pop()
        fail(f"the strips {mine} of {role} in {name} lie on none of the unit's {theirs}")

    @staticmethod
    def slots(count, zone):
        """Track heights for count nets and the vssa shields between them, around the pads.

        Tracks and shields alternate, with a shield at each end too, as far apart as the zone
        allows. Without the shields a track coupled 4 to 13 fF into its neighbours, other
        groups' nets that switch at the same clock edge in either direction, and 49 fF into
        its own group's complementary net, which skewed the edges by up to 25 ps; the end
        shields part the pmos zone of one row from the nmos zone of the next. The tracks are
        handed out from both ends inwards, so the first nets, those of the smaller groups,
        take the edge slots.
        """
        low, high, pads = zone
        lines = 2 * count + 1
        pitch = min(TRACK_PITCH, (high - low) // (lines - 1)) // 10 * 10
        if pitch < TRACK_WIDTH + TRACK_SPACE:
            fail(f"{count} switch-gate tracks and their shields do not fit between {low} and {high} nm in a row")
        start = min(max(pads - pitch * (lines - 1) // 2, low), high - pitch * (lines - 1)) // 10 * 10
        heights = [start + pitch * (2 * i + 1) for i in range(count)]
        shields = [start + pitch * 2 * i for i in range(count + 1)]
        return [heights[i // 2] if i % 2 == 0 else heights[count - 1 - i // 2] for i in range(count)], shields


def gate_pad(canvas, device, side):
    """Poly bar over the gate ends on one side, a row of contacts and a metal1 bar over them. Returns its centre y."""
    edge = device.top if side > 0 else device.bottom
    y = edge + side * PAD_OFFSET
    left, right = device.gates[0][0], device.gates[-1][1]
    if right - left < WIRE:
        middle = (left + right) // 2
        left, right = middle - WIRE // 2, middle + WIRE // 2
    canvas.box("poly", left, edge + side * 180, right, edge + side * 580)
    count = max(1, (right - left - 140 - CONT + 200) // 400)
    first = (left + right) // 2 - (count - 1) * 200
    for i in range(count):
        canvas.square("cont", first + 400 * i, y, CONT)
    canvas.box("m1", first - PAD // 2, y - PAD // 2, first + 400 * (count - 1) + PAD // 2, y + PAD // 2)
    return y


def local_nets(canvas, devices, edge, inward):
    """Jumpers between neighbouring strips of one inner net, and a metal2 line for what they leave apart."""
    strips = [(device.strip_x(k), net, i) for i, device in enumerate(devices) for k, net in enumerate(device.nets)]
    groups = {}
    for index, (x, net, owner) in enumerate(strips):
        if net in RAIL.values() or net in OUTPUTS:
            continue
        previous = strips[index - 1] if index else None
        if previous and previous[1] == net and previous[2] != owner:
            canvas.horizontal("m1", edge + inward * LEVELS[0], previous[0], x)
        else:
            groups.setdefault(net, []).append((x, owner))

    # Each line takes the highest free level that its strips reach, which keeps the cascode
    # jumpers up on the cascodes and away from the gm drain line.
    taken = {level: [] for level in LEVELS}
    for net, places in sorted(groups.items(), key=lambda item: min(item[1])[0] - max(item[1])[0]):
        if len(places) < 2:
            continue
        xs = [x for x, _ in places]
        low, high = min(xs) - PAD, max(xs) + PAD
        reach = min(devices[owner].top - devices[owner].bottom for _, owner in places)
        free = [level for level in LEVELS if level + PAD <= reach and all(high < a or low > b for a, b in taken[level])]
        if not free:
            fail(f"no free level for the local net {net}")
        taken[free[-1]].append((low, high))
        y = edge + inward * free[-1]
        for x in xs:
            canvas.via(1, x, y)
        canvas.horizontal("m2", y, min(xs) - PAD // 2, max(xs) + PAD // 2)


def draw_bleeds(canvas, layout, g, circuit, placed, dummy):
    """Each bleed upright past its own switch, the near pad on the switch's cascode source strip
    and the far pad on its gm drain strip, the gate out to the other branch's rail."""
    nets, cells = circuit.nets, g.cells[circuit.name]
    sources = {nets[role][2] for role in ROLES_N + ROLES_P if nets[role][1] in CASCODE_BIAS.values()}
    for switch_role, chain in circuit.chains.items():
        switch = placed[switch_role]
        near = next(k for k, net in enumerate(switch.nets) if net in sources)
        far = next(k for k, net in enumerate(switch.nets) if net not in sources)
        near_x, far_x = switch.strip_x(near), switch.strip_x(far)
        side = 1 if far_x > near_x else -1
        upward = switch_role in ROLES_N
        toward = 1 if upward else -1
        axis = near_x + side * BLEED_AXIS
        edge = switch.top if upward else switch.bottom
        shield = g.shields[nets[chain[0]][1]]
        if len(chain) == 2:
            draw_bleed_pair(canvas, layout, [cells[role] for role in chain], switch, near_x, far_x, axis, shield)
            continue
        role = chain[0]
        length = g.bleed_length[circuit.name][role]
        bottom = switch.top + BLEED_GAP if upward else switch.bottom - BLEED_GAP - length
        bleed = Bleed(layout, cells[role], axis, bottom)
        canvas.place(bleed.pcell, bleed.x, bleed.y, pya.Trans.R90)
        near_pad, far_pad = bleed.pads if upward else bleed.pads[::-1]
        far_edge = far_pad.top if upward else far_pad.bottom

        # cascode source strip carried on over the near pad
        near_edge = near_pad.top if upward else near_pad.bottom
        canvas.vertical("m1", near_x, edge - toward * 200, near_edge, THIN)

        # gm drain strip carried along the bleed and across to the far pad
        canvas.vertical("m1", far_x, edge - toward * 200, far_edge, THIN)
        canvas.box("m1", axis, far_pad.bottom, far_x + side * THIN // 2, far_pad.top)

        # gate contact on a poly tab at the cascode side, near the far end
        poly_end = bleed.poly_top if upward else bleed.poly_bottom
        contact_x = axis - side * BLEED_CONTACT
        contact_y = poly_end - toward * (CONT // 2 + 110)
        line_x = axis - side * BLEED_LINE
        canvas.square("poly", contact_x, contact_y, CONT + 140)
        canvas.square("cont", contact_x, contact_y, CONT)
        canvas.box("m1", line_x - side * THIN // 2, contact_y - CONT // 2 - 50,
                   contact_x + side * (CONT // 2 + 5), contact_y + CONT // 2 + 50)

        # dummy gate tied to the far pad, which is on the rail
        if dummy:
            canvas.vertical("m1", line_x, contact_y, far_edge, THIN)
            canvas.box("m1", line_x, far_pad.bottom, axis, far_pad.top)
            continue

        # Past the far pad the gate line leaves the cascode side, to keep it off the cascode
        # source strip. The nmos lines rise on the line of the gm drain strip and the pmos lines
        # come down the bleed's axis, so the two pass each other in channel B.
        step = far_edge + toward * (THIN // 2 + 190)
        riser = far_x if upward else axis
        canvas.vertical("m1", line_x, contact_y, step + toward * THIN // 2, THIN)
        canvas.horizontal("m1", step, min(line_x, riser) - THIN // 2, max(line_x, riser) + THIN // 2, THIN)
        canvas.vertical("m1", riser, step - toward * THIN // 2, shield, THIN)
        canvas.via(1, riser, shield)


def draw_bleed_pair(canvas, layout, cells, switch, near_x, far_x, axis, shield):
    """Two nmos bleeds in series, upright side by side past their switch.

    The first stands where a single bleed would, on the cascode source strip, and the second is
    its mirror image about the gm drain strip. Their far pads are joined on metal2, which leaves
    metal1 free between them for the gate line. A poly bridge takes both gates to one contact on
    the gm drain strip's line, where a single bleed's gate line rises too.
    """
    bottom = switch.top + BLEED_GAP
    second_axis = 2 * far_x - axis
    first, second = (Bleed(layout, cell, x, bottom) for cell, x in zip(cells, (axis, second_axis)))
    for bleed in (first, second):
        canvas.place(bleed.pcell, bleed.x, bleed.y, pya.Trans.R90)

    # cascode source strip up to the first bleed, gm drain strip up and across to the second
    canvas.vertical("m1", near_x, switch.top - 200, first.pads[0].top, THIN)
    canvas.vertical("m1", far_x, switch.top - 200, second.pads[0].top, THIN)
    canvas.box("m1", far_x, second.pads[0].bottom, second_axis, second.pads[0].top)

    # far pads joined on metal2
    joint = (first.pads[-1].bottom + first.pads[-1].top) // 2
    canvas.via(1, axis, joint)
    canvas.via(1, second_axis, joint)
    canvas.horizontal("m2", joint, min(axis, second_axis), max(axis, second_axis))

    # both gates to one contact, and its line up to the rail shield
    contact_y = joint - PAD - 200
    canvas.box("poly", axis, contact_y - (CONT + 140) // 2, second_axis, contact_y + (CONT + 140) // 2)
    canvas.square("cont", far_x, contact_y, CONT)
    canvas.vertical("m1", far_x, contact_y - CONT // 2 - 50, shield, THIN)
    canvas.via(1, far_x, shield)


def draw_slice(layout, g, name, dummy=False):
    """The cell of one slice subcircuit, or the unit's dummy; and its switch-gate stubs."""
    circuit = g.circuits[name]
    cells, offsets, finger, nets = g.cells[name], g.offsets[name], g.finger[name], circuit.nets
    cell = layout.create_cell("bank_dummy" if dummy else f"bank_{name}")
    canvas = Canvas(layout, cell)
    rows = {"n": [], "p": []}
    for role in ROLES_N:
        rows["n"].append(Device(layout, cells[role], offsets[role], g.bottom_n))
    for role in ROLES_P:
        rows["p"].append(Device(layout, cells[role], offsets[role], g.top_p - finger[role]))
    placed = dict(zip(ROLES_N + ROLES_P, rows["n"] + rows["p"]))
    for role, device in placed.items():
        device.nets = g.strip_nets[name][role]
        canvas.place(device.pcell, device.x, device.y)
    draw_bleeds(canvas, layout, g, circuit, placed, dummy)

    # wells, implant and ties
    canvas.box("nwell", 0, g.well_bottom, g.width, g.well_top)
    canvas.box("psd", 0, g.bottom_p - 700, g.width, g.top_p + 700)
    tie_width = min(3000, g.width - 2 * EDGE)
    tie_x = snap((g.width - tie_width) // 2)
    canvas.place(pcell(layout, "ptap1", w=f"{tie_width / 1000:g}u", l="0.78u"), tie_x, sum(g.vss_rail) // 2 - 390)
    canvas.place(pcell(layout, "ntap1", w=f"{tie_width / 1000:g}u", l="0.78u"), tie_x, sum(g.vdd_rail) // 2 - 390)

    # gate pads, the gm ones facing channel B and the rest facing their rail
    pads = {}
    for role, device in placed.items():
        toward_b = +1 if role in ROLES_N else -1
        pads[role] = gate_pad(canvas, device, toward_b if nets[role][1] == "g" else -toward_b)

    # gm sources to the rails
    for kind, rail in (("n", g.vss_rail), ("p", g.vdd_rail)):
        for device in rows[kind]:
            for k, net in enumerate(device.nets):
                if net == RAIL[kind]:
                    x = device.strip_x(k)
                    if kind == "n":
                        canvas.vertical("m1", x, rail[1] - 200, device.bottom + 200)
                    else:
                        canvas.vertical("m1", x, device.top - 200, rail[0] + 200)

    stubs = {}
    if not dummy:
        local_nets(canvas, rows["n"], g.bottom_n, +1)
        local_nets(canvas, rows["p"], g.top_p, -1)

        for n_role, p_role in ORDER:
            n, p = placed[n_role], placed[p_role]
            gate = nets[n_role][1]

            # gm gates to g, both on one metal1 line through channel B
            if gate == "g":
                x = n.gate_x()
                canvas.vertical("m1", x, pads[n_role] - PAD // 2, pads[p_role] + PAD // 2)
                canvas.via(1, x, g.buses["g"])
                continue

            # cascode drains to the output buses
            for k, net in enumerate(n.nets):
                if net in OUTPUTS:
                    x = n.strip_x(k)
                    if p.nets[k] != net or p.strip_x(k) != x:
                        fail(f"{n_role} and {p_role} drains do not line up")
                    canvas.vertical("m1", x, n.top - 200, p.bottom + 200, THIN)
                    canvas.via(1, x, g.buses[net])

            # cascode gates to their buses, switch gates up to metal3
            for role, device, kind in ((n_role, n, "n"), (p_role, p, "p")):
                y = pads[role]
                net = nets[role][1]
                if net == CASCODE_BIAS[kind]:
                    x = device.middle()
                    bus = g.vcn_bus if kind == "n" else g.vcp_bus
                    canvas.vertical("m1", x, min(y, bus) - PAD // 2, max(y, bus) + PAD // 2)
                    canvas.via(1, x, bus)
                else:
                    x = device.gate_x()
                    canvas.via(1, x, y, STACK_PAD)
                    canvas.via(2, x, y, STACK_PAD)
                    stubs[net] = (x, y)
    else:
        # every nmos terminal on vssa and every pmos terminal on vdda
        for kind, edge, inward, rail in (("n", g.bottom_n, +1, g.vss_rail), ("p", g.top_p, -1, g.vdd_rail)):
            devices = rows[kind]
            y = edge + inward * LEVELS[0]
            strips = [device.strip_x(k) for device in devices for k in range(len(device.strips))]
            for x in strips:
                canvas.via(1, x, y)
            canvas.horizontal("m2", y, min(strips) - PAD // 2, max(strips) + PAD // 2)
            for role, device in zip(ROLES_N if kind == "n" else ROLES_P, devices):
                pad = pads[role]
                if nets[role][1] == "g":
                    # gm gate tied to its own source
                    k = device.nets.index(RAIL[kind])
                    x = device.strip_x(k)
                    end = device.top - 200 if kind == "n" else device.bottom + 200
                    canvas.vertical("m1", x, end, pad + inward * PAD // 2)
                    canvas.horizontal("m1", pad, min(x, device.gate_x()) - WIRE // 2, max(x, device.gate_x()) + WIRE // 2)
                else:
                    x = device.middle() if nets[role][1] in CASCODE_BIAS.values() else device.gate_x()
                    canvas.vertical("m1", x, pad, rail[1] - 200 if kind == "n" else rail[0] + 200)
    return cell, stubs


def draw_decap(layout, g):
    cell = layout.create_cell("bank_decap")
    canvas = Canvas(layout, cell)
    device = Device(layout, g.decap_cell, g.decap_x, g.decap_bottom)
    canvas.place(device.pcell, device.x, device.y)
    pad = gate_pad(canvas, device, -1)
    canvas.vertical("m1", device.gate_x(), g.vdd_rail[1] - 200, pad, 1000)
    for k in range(len(device.strips)):
        canvas.vertical("m1", device.strip_x(k), device.top - 200, g.pitch + 200)
    return cell


def main():
    unit_circuit, half_circuit = read_slices()
    decap = read_bank(unit_circuit)
    grid = assignment()

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("bank")
    canvas = Canvas(layout, top)
    g = Geometry(layout, unit_circuit, half_circuit, decap)
    unit, unit_stubs = draw_slice(layout, g, "slice")
    half, half_stubs = draw_slice(layout, g, "half_slice")
    dummy, _ = draw_slice(layout, g, "slice", dummy=True)
    decap_cell = draw_decap(layout, g)
    cell_of = {group: (half, half_stubs) if group in HALVES else (unit, unit_stubs) for group in GROUPS}

    # nets that need a spine on the left, and where each net's tracks lie
    rows_of = {}
    for (row, column), group in grid.items():
        if group is not None:
            rows_of.setdefault(group, set()).add(row)
    spined = [f"{net}{group}" for group in GROUPS if len(rows_of[group]) > 1 for net in SWITCH_NETS_N + SWITCH_NETS_P]
    left_channel = 500 + SPINE_PITCH * len(spined) + 400
    left_supplies = {"vssa": left_channel + SUPPLY_SPINE // 2, "vdda": left_channel + SUPPLY_SPINE * 3 // 2 + 600}
    array_left = left_supplies["vdda"] + SUPPLY_SPINE // 2 + 800
    array_right = array_left + (COLUMNS + 2) * g.width
    right_spines = {net: array_right + 800 + SIGNAL_SPINE // 2 + SIGNAL_SPINE_PITCH * i for i, net in enumerate(RIGHT_SPINES)}
    last = right_spines[RIGHT_SPINES[-1]] + SIGNAL_SPINE // 2 + 800
    right_supplies = {"vssa": last + SUPPLY_SPINE // 2, "vdda": last + SUPPLY_SPINE * 3 // 2 + 600}
    spine_x = {net: 500 + SPINE_PITCH * i for i, net in enumerate(spined)}
    # a vssa shield between neighbouring spines, for the same reason as between the tracks
    spine_shields = [500 + SPINE_PITCH * i + SPINE_PITCH // 2 for i in range(len(spined) - 1)]

    def origin(row, column):
        """Lower left of the grid cell; row and column count the dummy ring."""
        return array_left + column * g.width, row * g.pitch

    # slices, dummies and decaps
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            x, y = origin(row, column)
            inner = 1 <= row <= ROWS and 1 <= column <= COLUMNS
            group = grid[row - 1, column - 1] if inner else None
            canvas.place(cell_of[group][0] if group is not None else dummy, x, y)
            if row <= ROWS:
                canvas.place(decap_cell, x, y)

    # supply rails on metal1 and metal2, joined to the spines on both sides
    for row in range(ROWS + 2):
        base = row * g.pitch
        for net, (low, high) in (("vssa", g.vss_rail), ("vdda", g.vdd_rail)):
            canvas.box("m1", array_left, base + low, array_right, base + high)
            # the vssa rail runs on under the spines, where the spine shields land on it
            rail_left = 0 if net == "vssa" else left_supplies[net] - SUPPLY_SPINE // 2
            canvas.box("m2", rail_left, base + low, right_supplies[net] + SUPPLY_SPINE // 2, base + high)
            if net == "vssa":
                for x in spine_shields:
                    canvas.square("via2", x, base + (low + high) // 2, VIA)
            for x in range(array_left + 300, array_right - 300, 600):
                canvas.square("via1", x, base + (low + high) // 2, VIA)
            for spine in (left_supplies[net], right_supplies[net]):
                for dx in (-720, -240, 240, 720):
                    for dy in (-240, 240):
                        canvas.square("via2", spine + dx, base + (low + high) // 2 + dy, VIA)
    top_y = (ROWS + 1) * g.pitch + g.height
    for x in spine_shields:
        canvas.vertical("m3", x, 0, top_y)
    for net in ("vssa", "vdda"):
        for x in (left_supplies[net], right_supplies[net]):
            canvas.box("m3", x - SUPPLY_SPINE // 2, 0, x + SUPPLY_SPINE // 2, top_y)
        canvas.label("m3", net, right_supplies[net], top_y // 2)

    # shared buses of the unit rows, joined on the right
    first_x = origin(1, 1)[0]
    bus_rows = {net: [] for net in RIGHT_SPINES}
    for row in range(1, ROWS + 1):
        base = row * g.pitch
        for net, y in list(g.buses.items()) + [("vcn", g.vcn_bus), ("vcp", g.vcp_bus)]:
            canvas.horizontal("m2", base + y, first_x, right_spines[net] + SIGNAL_SPINE // 2, BUS if net in g.buses else WIRE)
            canvas.square("via2", right_spines[net], base + y, VIA)
            bus_rows[net].append(base + y)
        for net, y in g.shields.items():
            canvas.horizontal("m2", base + y, left_supplies[net] - SUPPLY_SPINE // 2, right_supplies[net] + SUPPLY_SPINE // 2)
            for spine in (left_supplies[net], right_supplies[net]):
                for dx in (-720, -240, 240, 720):
                    canvas.square("via2", spine + dx, base + y, VIA)
    for net, ys in bus_rows.items():
        x = right_spines[net]
        canvas.box("m3", x - SIGNAL_SPINE // 2, min(ys) - PAD, x + SIGNAL_SPINE // 2, max(ys) + PAD)
        canvas.label("m3", net, x, (min(ys) + max(ys)) // 2)

    # switch-gate tracks on metal4, one set for each group in a row, fed from the left
    track_y, shield_y = {}, []
    for row in range(ROWS):
        groups = sorted({group for (r, _), group in grid.items() if r == row and group is not None},
                        key=lambda group: (UNITS[group], GROUPS.index(group)))
        names_n = [f"{net}{group}" for group in groups for net in SWITCH_NETS_N]
        names_p = [f"{net}{group}" for group in groups for net in SWITCH_NETS_P]
        base = (row + 1) * g.pitch
        for names, zone in ((names_n, g.zone_n), (names_p, g.zone_p)):
            slots, shields = g.slots(len(names), zone)
            for name, slot in zip(names, slots):
                track_y[row, name] = base + slot
            shield_y += [base + y for y in shields]
    reach = {}
    for (row, column), group in grid.items():
        if group is None:
            continue
        x0, y0 = origin(row + 1, column + 1)
        for net, (stub_x, stub_y) in cell_of[group][1].items():
            name = f"{net}{group}"
            x, y = x0 + stub_x, y0 + stub_y
            target = track_y[row, name]
            canvas.vertical("m3", x, min(y, target) - PAD // 2, max(y, target) + PAD // 2)
            canvas.square("via3", x, target, VIA)
            reach[row, name] = max(reach.get((row, name), 0), x + PAD // 2)
    for (row, name), right in reach.items():
        y = track_y[row, name]
        if name in spine_x:
            left = spine_x[name] - PAD // 2
            canvas.square("via3", spine_x[name], y, VIA)
        else:
            left = 0
            canvas.label("m4", name, 150, y)
        canvas.horizontal("m4", y, left, right, TRACK_WIDTH)
    # track shields from the left edge to the right vssa spine, landed on both vssa spines
    for y in shield_y:
        canvas.horizontal("m4", y, 0, right_supplies["vssa"] + SUPPLY_SPINE // 2, TRACK_WIDTH)
        for x in (left_supplies["vssa"], right_supplies["vssa"]):
            for dx in (-600, 0, 600):
                canvas.square("via3", x + dx, y, VIA)
    for name, x in spine_x.items():
        ys = [y for (row, other), y in track_y.items() if other == name and (row, other) in reach]
        canvas.vertical("m3", x, min(ys) - PAD // 2, max(ys) + PAD // 2)
        canvas.label("m3", name, x, (min(ys) + max(ys)) // 2)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(GDS), options)
    box = top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, "
          f"slice {g.width / 1000:g} x {g.pitch / 1000:g} um")


main()

# ------------------------------------------------------------------
# nscell.py   series-parallel Ns capacitor cell with its switches
# ------------------------------------------------------------------
from .cell import VIA_LAYERS, Cell
from .geometry import Rect, centered
from .guard import RING_WIDTH
from .kit import KIT
from .mim import M5_F, Mim

CLOCKS = ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db")
INPUTS = ("vin", "vdac", "vcm", "out")

SWITCH_GAP = 800
JOINT_GAP = 2000    # between a vdac switch and the next, where its y node is joined
CLOCK_GAP = 600
SIGNAL_GAP = 800
CAP_GAP = 3000
POWER_GAP = 600
LINE = 300
LINE_PITCH = 600
SIDE_REACH = 1000
END_CAP = 100       # lead beyond its last via, over the 50 nm of M5.c1
STACK_PAD = 400     # lone Metal3 and Metal4 of a via stack, over the 0.144 um^2 of M3.d and M4.d

# Plate leads: the bottom plate's on Metal5, the top plate's on TopMetal1
# down to a TopVia1 clear of the bottom plate
PLATE_LEAD = 620
TOP_LEAD = 1640
LEAD_OFFSET = 3000


class NsError(ValueError):
    pass


def check_order(order):
    if isinstance(order, bool) or not isinstance(order, int):
        raise NsError(f"Ns {order!r} is not a whole number")
    if order < 2:
        raise NsError(f"Ns = {order} has no series stack; Ns = 1 is the conventional integrator's branch")
    return order


def plates(order):
    """(bottom, top) net of each capacitor, first to last.

    Every bottom plate is on the x side, so the virtual ground (out) sees
    the last capacitor's top plate. The bottom plate's parasitic on y Ns
    would be charged from vdac to vcm out of the virtual ground, while on
    a middle node about half of its charge reaches out.
    """
    return [(f"x{index}", f"y{index}") for index in range(1, check_order(order) + 1)]


def switches(order):
    """(name, a, b, clk, clkb) of every switch, grouped by capacitor.

    On phase 1 every x is driven from vin on p1 and every y from vdac
    on p1d. On phase 2 x1 is driven from vcm and each y joins the next x
    on p2d, and the last y reaches out on p2. p1 and p2 open first, so
    the vin switches open before the vdac switches, the order that gave
    the input path the lower third harmonic.
    """
    order = check_order(order)
    result = []
    for index in range(1, order + 1):
        if index == 1:
            result.append(("cm", "vcm", "x1", "p2d", "p2db"))
        else:
            result.append((f"series{index - 1}", f"y{index - 1}", f"x{index}", "p2d", "p2db"))
        result.append((f"in{index}", "vin", f"x{index}", "p1", "p1b"))
        result.append((f"dac{index}", "vdac", f"y{index}", "p1d", "p1db"))
    result.append(("out", f"y{order}", "out", "p2", "p2b"))
    return result


def via_stack(cell, x, y, vias):
    """VIAS stacked at (x, y), each metal between two of them padded to STACK_PAD."""
    for via in vias:
        cell.via(via, x, y)
    for via in vias[1:]:
        cell.paint(VIA_LAYERS[via][0], centered(x, y, STACK_PAD, STACK_PAD))


def ns_cell(order, unit, switch, name="ns_cap", kit=KIT, root="build/probe"):
    """Ns capacitors of UNIT with the switches that charge them in parallel
    on phase 1 and stack them in series on phase 2.

    SWITCH is a drawn transmission gate (ports a b clk clkb VDD VSS) that
    every switch repeats. The switches sit in one row, three under each
    capacitor and the out switch at the end, with the clock lines on
    Metal3 above them and the signal lines on Metal4 between the clocks
    and the capacitors. Ports: vin vdac vcm out, the eight clocks, VDD
    and VSS.
    """
    order = check_order(order)
    if not isinstance(unit, Mim):
        raise NsError(f"unit {unit!r} is not a MIM unit")
    missing = {"a", "b", "clk", "clkb", "VDD", "VSS"} - set(switch.ports)
    if missing:
        raise NsError(f"switch cell {switch.name} has no port {', '.join(sorted(missing))}")
    cell = Cell(name, kit)

    # Switch row
    box = switch.bbox()
    placed = []
    dx = -box.x0
    for entry in switches(order):
        cell.add(switch, dx=dx, prefix=f"{entry[0]}_")
        placed.append((entry, {port: pin.rect.moved(dx, 0) for port, pin in switch.ports.items()}))
        dx += box.width + (JOINT_GAP if entry[0].startswith("dac") else SWITCH_GAP)
    left = -SIDE_REACH - LINE
    right = dx + box.x0
    tops = {net for _, net in plates(order)}

    # Clock lines on Metal3, stubs on Metal2 from each gate line
    clock_base = box.y1 + CLOCK_GAP
    clock_y = {net: clock_base + index * LINE_PITCH + LINE // 2 for index, net in enumerate(CLOCKS)}
    for (_, _, _, clk, clkb), ports in placed:
        for port, net in (("clk", clk), ("clkb", clkb)):
            pad = ports[port]
            x = pad.center_x
            cell.via("via2", x, pad.center_y)
            cell.paint("metal2", Rect(x - LINE // 2, pad.center_y, x + LINE // 2, clock_y[net]))
            cell.via("via2", x, clock_y[net])
    for net, y in clock_y.items():
        line = cell.paint("metal3", Rect(left, y - LINE // 2, right, y + LINE // 2))
        cell.port(net, "metal3", Rect(line.x0, line.y0, line.x0 + LINE, line.y1))

    # Signal lines on Metal4: each switch terminal rises on Metal2. The y
    # nodes have no line (see the joints below).
    signal_base = clock_y[CLOCKS[-1]] + LINE // 2 + SIGNAL_GAP
    # out sits at the top and right, clear of every line whose node moves
    # on phase 2, and vcm, which ends at the first switch, below it
    nets = ["vin", "vdac"] + [bottom for bottom, _ in plates(order)] + ["vcm", "out"]
    signal_y = {net: signal_base + index * LINE_PITCH + LINE // 2 for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    for (_, a, b, _, _), ports in placed:
        for port, net in (("a", a), ("b", b)):
            if net in tops:
                continue
            pad = ports[port]
            x = pad.center_x
            y = signal_y[net]
            cell.paint("metal2", Rect(x - LINE // 2, pad.y0, x + LINE // 2, y + LINE // 2))
            via_stack(cell, x, y, ("via2", "via3"))
            reach[net].append(x)

    # y joints: the vdac switch's b faces the a of the next switch, which
    # also belongs to the y node, so the two meet in the gap between them
    # and the node rises there on one via stack, with no line of its own.
    # Its stray then is the switches' and the plate lead's alone.
    joints = {}
    for index, ((name, _, b, _, _), ports) in enumerate(placed):
        if not name.startswith("dac"):
            continue
        (_, a, _, _, _), following = placed[index + 1]
        if a != b:
            raise NsError(f"switch after {name} does not take {b} on a")
        low, high = ports["b"], following["a"]
        x = (low.x1 + high.x0) // 2
        x -= x % 10
        cell.paint("metal2", Rect(low.x0, low.y0, x + LINE // 2, low.y1))
        cell.paint("metal2", Rect(x - LINE // 2, high.y0, high.x1, high.y1))
        cell.paint("metal2", Rect(x - LINE // 2, min(low.y0, high.y0), x + LINE // 2, max(low.y1, high.y1)))
        y = high.center_y
        via_stack(cell, x, y, ("via2", "via3", "via4"))
        joints[b] = (x, y)

    # Capacitors, each with its top lead over its y joint
    cap_base = signal_y[nets[-1]] + LINE // 2 + CAP_GAP + PLATE_LEAD + M5_F
    for index, (bottom, top) in enumerate(plates(order)):
        x = joints[top][0] - LEAD_OFFSET
        unit_cell = cell.place(unit, x - unit.plate // 2, cap_base, root)
        plate = unit_cell.moved(unit_cell.layout.plate)
        contact = unit_cell.moved(unit_cell.layout.top)

        # Bottom plate lead on Metal5
        lead = plate.center_x - LEAD_OFFSET
        y = signal_y[bottom]
        cell.paint("metal5", Rect(lead - PLATE_LEAD // 2, y - LINE // 2 - END_CAP, lead + PLATE_LEAD // 2,
                                  plate.y0 + PLATE_LEAD))
        cell.via("via4", lead, y)
        reach[bottom].append(lead)

        # Top plate lead on TopMetal1 past the bottom plate, then Metal5
        lead = plate.center_x + LEAD_OFFSET
        drop = plate.y0 - M5_F - PLATE_LEAD // 2
        cell.paint("metal6", Rect(lead - TOP_LEAD // 2, drop - TOP_LEAD // 2, lead + TOP_LEAD // 2,
                                  contact.y0 + TOP_LEAD))
        cell.via("via5", lead, drop)
        if lead != joints[top][0]:
            raise NsError(f"top lead of {top} misses its joint")
        y = joints[top][1]
        cell.paint("metal5", Rect(lead - PLATE_LEAD // 2, y - PLATE_LEAD // 2, lead + PLATE_LEAD // 2, drop))

    # Signal lines; out leaves on the right, the other ports on the left
    for net in nets:
        points = reach[net]
        if not points:
            raise NsError(f"net {net} of {name} has nothing to join")
        start = left if net in INPUTS and net != "out" else min(points) - LINE
        end = right + SIDE_REACH + LINE if net == "out" else max(points) + LINE
        line = cell.paint("metal4", Rect(start, signal_y[net] - LINE // 2, end, signal_y[net] + LINE // 2))
        if net == "out":
            cell.port(net, "metal4", Rect(line.x1 - LINE, line.y0, line.x1, line.y1))
        elif net in INPUTS:
            cell.port(net, "metal4", Rect(line.x0, line.y0, line.x0 + LINE, line.y1))

    # Supplies below the row: VSS on Metal1, VDD on Metal2
    vss_y = box.y0 - POWER_GAP - LINE // 2
    vdd_y = vss_y - LINE_PITCH
    ring_y = box.y0 + RING_WIDTH // 2
    for _, ports in placed:
        pin = ports["VSS"]
        cell.paint("metal1", Rect(pin.x0, vss_y - LINE // 2, pin.x1, pin.y1))
        pin = ports["VDD"]
        cell.paint("metal1", Rect(pin.x0, ring_y - LINE // 2, pin.x1, pin.y1))
        cell.via("via1", pin.center_x, ring_y)
        cell.paint("metal2", Rect(pin.x0, vdd_y - LINE // 2, pin.x1, ring_y))
    for net, layer, y in (("VSS", "metal1", vss_y), ("VDD", "metal2", vdd_y)):
        line = cell.paint(layer, Rect(left, y - LINE // 2, right, y + LINE // 2))
        cell.port(net, layer, Rect(line.x0, line.y0, line.x0 + LINE, line.y1))
    return cell

# ------------------------------------------------------------------
# testcells.py   primitive test cells from the sizing source
# ------------------------------------------------------------------
from sg13hv import route
from sg13hv.cell import Cell
from sg13hv.devices import mos, split_width
from sg13hv.geometry import bounding
from sg13hv.guard import DEVICE_CLEARANCE, RINGS, guard_ring
from sg13hv.caparray import cap_array as cap_array_primitive
from sg13hv.mim import mim
from sg13hv.mirror import cascoded_mirror
from sg13hv.nscell import ns_cell
from sg13hv.pair import PORT_REACH
from sg13hv.pair import pair as pair_primitive
from sg13hv.switch import switch as switch_primitive

from .sizing import array_capacitors, sizes


def device(prefix, model, values=None):
    """The MOS that the schematic holds under size keys PREFIX_*."""
    values = values or sizes()
    fingers = values[f"{prefix}_fingers"]
    return mos(model, split_width(values[f"{prefix}_w"], fingers), values[f"{prefix}_l"], fingers)


def switch(values=None, root="build/probe"):
    return switch_primitive(device("switch_nmos", "sg13_hv_nmos", values),
                            device("switch_pmos", "sg13_hv_pmos", values),
                            device("switch_dummy_nmos", "sg13_hv_nmos", values),
                            device("switch_dummy_pmos", "sg13_hv_pmos", values),
                            name="switch", root=root)


def _guarded(name, kind, transistor, root):
    """One device in a guard ring, with ports d g s and the ring's net."""
    cell = Cell(name)
    placed = cell.place(transistor, 0, 0, root)
    strap = route.gate_strap(cell, placed)
    gate = route.gate_via(cell, strap)
    nets = ["s" if index % 2 == 0 else "d" for index in range(transistor.fingers + 1)]
    found = route.tracks(cell, [(placed, nets)], ["d", "s"], placed.core.y0 - route.TRACK_HEIGHT,
                         placed.core.x0, placed.core.x1)
    inner = bounding([placed.core, gate] + list(found.values()))
    ring = guard_ring(kind, inner.grown(DEVICE_CLEARANCE))
    cell.add(ring, prefix="ring_")
    cell.declare_ring("ring", kind, [placed])
    outside = ring.bbox()

    # Tracks out to the left, gate up over the ring
    for net, track in found.items():
        route.lead_out(cell, net, track, outside.x0 - PORT_REACH)
    top = outside.y1 + PORT_REACH
    route.lead_up(cell, "g", gate, top)
    net = RINGS[kind]["net"]
    pin = cell.pins[f"ring_{net}"]
    cell.port(net, pin.layer, pin.rect)
    return cell


def guard_ptap(values=None, root="build/probe"):
    return _guarded("guard_ptap", "ptap", device("guard_ptap_nmos", "sg13_hv_nmos", values), root)


def guard_nwell(values=None, root="build/probe"):
    return _guarded("guard_nwell", "nwell", device("guard_nwell_pmos", "sg13_hv_pmos", values), root)


def diffpair(values=None, root="build/probe"):
    values = values or sizes()
    return pair_primitive("sg13_hv_nmos", values["pair_w"], values["pair_l"], values["pair_fingers"],
                          "centroid", guard="ptap", name="diffpair", root=root)


def mirror(values=None, root="build/probe"):
    values = values or sizes()
    return cascoded_mirror("sg13_hv_nmos", values["mirror_w"], values["mirror_l"], values["cascode_w"],
                           values["cascode_l"], values["mirror_ratio"], guard="ptap", name="mirror",
                           root=root)


def cap_array(values=None, root="build/probe"):
    values = values or sizes()
    return cap_array_primitive(mim(values["cap_unit_w"]), array_capacitors(values), name="cap_array",
                               root=root)


def ns_cap(values=None, root="build/probe"):
    values = values or sizes()
    return ns_cell(values["ns_order"], mim(values["ns_unit_w"]), switch(values, root), name="ns_cap",
                   root=root)


CELLS = {
    "switch": switch,
    "guard_ptap": guard_ptap,
    "guard_nwell": guard_nwell,
    "diffpair": diffpair,
    "mirror": mirror,
    "cap_array": cap_array,
    "ns_cap": ns_cap,
}

from graphlib import CycleError, TopologicalSorter
from typing import NamedTuple

from nousel.tech.rules import check_grid, rule
from nousel.templates import via2, via3

SIDES = ("top", "bottom", "through")

HALF_WIRE = rule("Mn.a") // 2
HALF_VIA = rule("Vn.a") // 2
SPACE = rule("Mn.b")
SIDE = HALF_VIA + max(rule("Vn.c"), rule("Mn.c"))
ENDCAP = HALF_VIA + max(rule("Vn.c1"), rule("Mn.c1"))

# via pads with the endcap along the wire they sit on
HORIZONTAL_PAD = (-ENDCAP, -SIDE, ENDCAP, SIDE)
VERTICAL_PAD = (-SIDE, -ENDCAP, SIDE, ENDCAP)

WIRE_PITCH = max(2 * max(HALF_WIRE, SIDE) + SPACE, rule("Vn.a") + rule("Vn.b"))
# a top stub and a bottom stub at one x end on adjacent tracks, so their endcaps must keep Mn.b too
TRACK_PITCH = max(WIRE_PITCH, 2 * ENDCAP + SPACE)
GRID = rule("grid")
MIN_LENGTH = -(-rule("Mn.d") // rule("Mn.a") // GRID) * GRID


class Pin(NamedTuple):
    """A Metal2 wire ending at the bottom or top channel edge, or a Metal4 drop ("through") onto the track."""

    net: str
    x: int
    side: str


class Plan(NamedTuple):
    """Pins by net, Metal3 span and track of every routed net (tracks counted from the top), and the straight nets."""

    nets: dict
    spans: dict
    tracks: dict
    count: int
    straight: list


def _pins(pins):
    found = []
    for pin in pins:
        pin = Pin(*pin)
        if pin.side not in SIDES:
            raise ValueError(f"pin of net {pin.net} at x = {pin.x} nm is on side {pin.side!r}, "
                             f"not one of {', '.join(SIDES)}")
        check_grid(pin.x, f"pin of net {pin.net}")
        if pin not in found:
            found.append(pin)
    return found


def _check_pair(first, second, above):
    distance = abs(first.x - second.x)
    if distance >= WIRE_PITCH or (first.net == second.net and distance == 0):
        return
    where = f"at x = {first.x} and {second.x} nm"
    if first.side == second.side:
        layer = "Metal4" if first.side == "through" else "Metal2"
        owners = f"net {first.net}" if first.net == second.net else f"nets {first.net} and {second.net}"
        raise ValueError(f"{first.side} pins of {owners} {where} are closer than the {layer} pitch of "
                         f"{WIRE_PITCH} nm")
    if "through" in (first.side, second.side) or first.net == second.net:
        return
    upper, lower = (first, second) if first.side == "top" else (second, first)
    above[lower.net].add(upper.net)


def _span(pins, extent):
    left = min(pin.x for pin in pins) - ENDCAP
    right = max(pin.x for pin in pins) + ENDCAP
    if extent:
        left, right = min(left, extent[0]), max(right, extent[1])
    if right - left < MIN_LENGTH:
        grow = -(-(MIN_LENGTH - (right - left)) // (2 * GRID)) * GRID
        left, right = left - grow, right + grow
    return left, right


def assign(pins, extents=None):
    """Left-edge track assignment under the vertical constraints, with the pin checks."""
    pins = _pins(pins)
    extents = extents or {}
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)

    # nets and extents
    # a net with an extent runs to a port, so one pin is enough
    single = sorted(net for net, members in nets.items() if len(members) < 2 and net not in extents)
    if single:
        raise ValueError(f"nets with a single pin: {', '.join(single)}")
    for net, extent in extents.items():
        if net not in nets:
            raise ValueError(f"net {net} has an extent but no pins")
        left, right = (check_grid(value, f"extent of net {net}") for value in extent)
        if left >= right:
            raise ValueError(f"extent of net {net} runs from {left} to {right} nm, right to left")

    # pin spacing and vertical constraints
    above = {net: set() for net in nets}
    for index, first in enumerate(pins):
        for second in pins[index + 1:]:
            _check_pair(first, second, above)
    try:
        TopologicalSorter(above).prepare()
    except CycleError as error:
        cycle = error.args[1]
        raise ValueError(f"vertical constraints of nets {', '.join(sorted(set(cycle)))} form a cycle "
                         f"({' above '.join(cycle)})") from None

    # straight wires across
    straight = sorted(net for net, members in nets.items()
                      if net not in extents and len({pin.x for pin in members}) == 1
                      and all(pin.side != "through" for pin in members))
    spans = {net: _span(members, extents.get(net)) for net, members in nets.items() if net not in straight}

    # left edge, track by track from the top
    waiting = sorted(spans, key=lambda net: (spans[net], net))
    tracks = {}
    count = 0
    while waiting:
        right = None
        for net in list(waiting):
            if any(tracks.get(upper, count) >= count for upper in above[net]):
                continue
            if right is not None and spans[net][0] < right + SPACE:
                continue
            tracks[net] = count
            right = spans[net][1]
            waiting.remove(net)
        count += 1
    return Plan(nets, spans, tracks, count, straight)


def _clusters(xs):
    """Pin positions of one net, grouped where they lie closer than the pitch; one via serves a group."""
    groups = []
    for x in sorted(set(xs)):
        if groups and x - groups[-1][-1] < WIRE_PITCH:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


def channel_height(pins, extents=None):
    """Least channel height in nm for the tracks the pins need."""
    return assign(pins, extents).count * TRACK_PITCH


def route(cell, pins, y_bottom, y_top, extents=None):
    """Draw the channel between y_bottom and y_top and return the track centre y of every routed net.

    Tracks are packed down from y_top. Straight nets get no entry. The stubs continue the caller's Metal2
    wires, so Mn.d on Metal2 is left to the caller.
    """
    check_grid(y_bottom, "channel bottom")
    check_grid(y_top, "channel top")
    if y_top <= y_bottom:
        raise ValueError(f"channel top at {y_top} nm is not above its bottom at {y_bottom} nm")
    plan = assign(pins, extents)
    height = y_top - y_bottom
    needed = plan.count * TRACK_PITCH
    if height < needed:
        raise ValueError(f"the channel from {y_bottom} to {y_top} nm is {height} nm high, but nets "
                         f"{', '.join(sorted(plan.tracks))} need {plan.count} tracks and {needed} nm")

    # straight wires
    for net in plan.straight:
        x = plan.nets[net][0].x
        cell.rect("Metal2", x - HALF_WIRE, y_bottom, x + HALF_WIRE, y_top, netname=net)

    # tracks, stubs and vias
    ys = {}
    for net, track in plan.tracks.items():
        # half a pitch from the edge keeps every stub endcap half a space inside the channel
        y = y_top - TRACK_PITCH // 2 - track * TRACK_PITCH
        ys[net] = y
        left, right = plan.spans[net]
        cell.rect("Metal3", left, y - HALF_WIRE, right, y + HALF_WIRE, netname=net)
        for cluster in _clusters(pin.x for pin in plan.nets[net] if pin.side != "through"):
            cell.place(via2, (cluster[0], y), lower=VERTICAL_PAD, upper=HORIZONTAL_PAD)
            if len(cluster) > 1:
                cell.rect("Metal2", cluster[0] - HALF_WIRE, y - ENDCAP, cluster[-1] + HALF_WIRE, y + ENDCAP,
                          netname=net)
        for pin in plan.nets[net]:
            if pin.side == "bottom":
                cell.rect("Metal2", pin.x - HALF_WIRE, y_bottom, pin.x + HALF_WIRE, y + ENDCAP, netname=net)
            elif pin.side == "top":
                cell.rect("Metal2", pin.x - HALF_WIRE, y - ENDCAP, pin.x + HALF_WIRE, y_top, netname=net)
            else:
                cell.place(via3, (pin.x, y), lower=HORIZONTAL_PAD, upper=VERTICAL_PAD)
    return ys

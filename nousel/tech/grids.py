import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from nousel.tech.rules import rule

# track pitches in nm: width plus space of each metal
GRID = {
    "placement": rule("grid"),
    "Metal1": rule("M1.a") + rule("M1.b"),
    "Metal2": rule("Mn.a") + rule("Mn.b"),
    "Metal3": rule("Mn.a") + rule("Mn.b"),
}


def placement_grid():
    pitch = GRID["placement"]
    return PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, pitch], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, pitch], elements=[0]),
    )


def _layer(name, purpose):
    return CM([[name, purpose]], dtype=object)


def routing_grid(lower, upper, via_template, origin=(0, 0)):
    """Vertical tracks on one metal and horizontal on the other, one via between."""
    vertical, horizontal = {
        ("Metal1", "Metal2"): ("Metal2", "Metal1"),
        ("Metal2", "Metal3"): ("Metal2", "Metal3"),
    }[(lower, upper)]
    width = {"Metal1": rule("M1.a"), "Metal2": rule("Mn.a"), "Metal3": rule("Mn.a")}
    vpitch, hpitch = GRID[vertical], GRID[horizontal]
    x0, y0 = origin
    return RoutingGrid(
        name=f"{lower}_{upper}",
        vgrid=OneDimGrid(name=f"{vertical}_x", scope=[x0, x0 + vpitch], elements=[x0]),
        hgrid=OneDimGrid(name=f"{horizontal}_y", scope=[y0, y0 + hpitch], elements=[y0]),
        vwidth=CM([width[vertical]]),
        hwidth=CM([width[horizontal]]),
        vextension=CM([width[vertical] // 2]),
        hextension=CM([width[horizontal] // 2]),
        vlayer=_layer(vertical, "drawing"),
        hlayer=_layer(horizontal, "drawing"),
        pin_vlayer=_layer(vertical, "pin"),
        pin_hlayer=_layer(horizontal, "pin"),
        viamap=CMA(elements=np.array([[via_template]], dtype=object), dtype=object),
        xcolor=CM([None], dtype=object),
        ycolor=CM([None], dtype=object),
        primary_grid="vertical",
        vextension0=CM([width[vertical] // 2]),
        hextension0=CM([width[horizontal] // 2]),
    )


def mirrored_tracks(tracks, pitch, count):
    """Tracks of count cells in a line on pitch, every other cell mirrored.

    Both tracks and the result map a position to the width of its wire. Where two cells put a wire
    on the same position, the wider one is kept.
    """
    positions = {}
    for index in range(count):
        for track, width in tracks.items():
            position = index * pitch + (track if index % 2 == 0 else pitch - track)
            positions[position] = max(width, positions.get(position, 0))
    return dict(sorted(positions.items()))


def _axis(name, tracks):
    if not tracks:
        raise ValueError(f"grid {name} has no tracks")
    positions = sorted(tracks)
    # the scope runs one step past the last track, so the grid never repeats inside the tracks
    return OneDimGrid(name=name, scope=[positions[0], positions[-1] + rule("grid")], elements=positions)


def track_grid(vertical, horizontal, xs, ys, vextension=0, hextension=0):
    """Routing grid without vias whose tracks xs and ys map each position to the width of its wire.

    A wire ends on a crossing track, extended by vextension if it runs vertically and by hextension
    if it runs horizontally.
    """
    xs, ys = dict(sorted(xs.items())), dict(sorted(ys.items()))
    return RoutingGrid(
        name=f"{vertical}_{horizontal}_tracks",
        vgrid=_axis(f"{vertical}_x", xs),
        hgrid=_axis(f"{horizontal}_y", ys),
        vwidth=CM(list(xs.values())),
        hwidth=CM(list(ys.values())),
        vextension=CM([vextension] * len(xs)),
        hextension=CM([hextension] * len(ys)),
        vlayer=CM([[vertical, "drawing"]] * len(xs), dtype=object),
        hlayer=CM([[horizontal, "drawing"]] * len(ys), dtype=object),
        pin_vlayer=CM([[vertical, "pin"]] * len(xs), dtype=object),
        pin_hlayer=CM([[horizontal, "pin"]] * len(ys), dtype=object),
        viamap=CMA(elements=np.array([[None]], dtype=object), dtype=object),
        xcolor=CM([None] * len(xs), dtype=object),
        ycolor=CM([None] * len(ys), dtype=object),
        primary_grid="vertical",
        vextension0=CM([vextension] * len(xs)),
        hextension0=CM([hextension] * len(ys)),
    )

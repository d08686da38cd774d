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

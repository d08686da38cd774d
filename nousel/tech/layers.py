LAYERS = {
    "Activ": {"drawing": (1, 0), "pin": (1, 2)},
    "GatPoly": {"drawing": (5, 0), "pin": (5, 2)},
    "Cont": {"drawing": (6, 0)},
    "Metal1": {"drawing": (8, 0), "pin": (8, 2), "label": (8, 25)},
    "Metal2": {"drawing": (10, 0), "pin": (10, 2), "label": (10, 25)},
    "Metal3": {"drawing": (30, 0), "pin": (30, 2), "label": (30, 25)},
    "pSD": {"drawing": (14, 0)},
    "Via1": {"drawing": (19, 0)},
    "Via2": {"drawing": (29, 0)},
    "NWell": {"drawing": (31, 0)},
    "nBuLay": {"drawing": (32, 0)},
    "MIM": {"drawing": (36, 0)},
    "Via3": {"drawing": (49, 0)},
    "Metal4": {"drawing": (50, 0), "pin": (50, 2), "label": (50, 25)},
    "Via4": {"drawing": (66, 0)},
    "Metal5": {"drawing": (67, 0), "pin": (67, 2), "label": (67, 25)},
    "TopVia1": {"drawing": (125, 0)},
    "TopMetal1": {"drawing": (126, 0), "pin": (126, 2), "label": (126, 25)},
    "TopMetal2": {"drawing": (134, 0), "pin": (134, 2), "label": (134, 25)},
    "prBoundary": {"drawing": (189, 0)},
}


def gds_layer(name, purpose="drawing"):
    try:
        return LAYERS[name][purpose]
    except KeyError:
        raise KeyError(f"layer {name}/{purpose} is not in the SG13G2 layer map") from None

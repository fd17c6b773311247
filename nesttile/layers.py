"""Kit layer names (sky130A.lyp) mapped once to GDS (layer, datatype)."""

GDS = {
    "nwell.drawing": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.pin": (122, 16), "pwell.label": (64, 59),
    "diff.drawing": (65, 20), "tap.drawing": (65, 44),
    "poly.drawing": (66, 20), "licon1.drawing": (66, 44), "npc.drawing": (95, 20),
    "nsdm.drawing": (93, 44), "psdm.drawing": (94, 20), "hvtp.drawing": (78, 44),
    "li1.drawing": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon.drawing": (67, 44),
    "met1.drawing": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via.drawing": (68, 44), "met2.drawing": (69, 20),
    "areaid.sc": (81, 4), "outline": (236, 0), "text.drawing": (83, 44),
}


class LayerError(KeyError):
    pass


def gds(name):
    try:
        return GDS[name]
    except KeyError:
        raise LayerError(f"unknown kit layer name '{name}'") from None

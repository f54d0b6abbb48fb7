"""Small layouts for the tie-distance and wide-metal spacing checks, drawn with gdstk."""

import gdstk

# GDS numbers from the layer table of the SG13G2 Layout Rules
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# a legal N+ area, its tie and a Metal1 strip, far from every case
BASE_NPLUS = [("Activ", -200, -200, -196, -198)]
BASE_TIE = [("Activ", -195, -200, -194, -198), ("pSD", -195, -200, -194, -198)]
BASE_METAL = [("Metal1", -200, -190, -196, -189.8)]
BASE = BASE_NPLUS + BASE_TIE + BASE_METAL


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0, y0, x1, y1)]


def write(path, shapes, cell="top"):
    library = gdstk.Library()
    top = library.new_cell(cell)
    for name, x0, y0, x1, y1 in shapes:
        layer, datatype = LAYERS[name]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def clean():
    """Ties within reach, wells that hold no counted N+, and wide lines at their spaces."""
    return (
        tie(-0.5, 0, 0.5, 2) + [("Activ", 2, 0, 19.5, 2), ("Activ", -19.5, 0, -2, 2)]
        # an n-well 30 um from the nearest tie, with P+ and an N+ well tie in it
        + [("NWell", 40, -5, 60, 10), ("Activ", 42, 0, 58, 2), ("pSD", 41.5, -0.5, 58.5, 2.5), ("Activ", 42, 5, 58, 6)]
        + [("Metal1", 0, 10, 0.4, 20), ("Metal1", 0.62, 10, 0.82, 20)]
        + [("Metal1", 0, 30, 10.5, 45), ("Metal1", 11.1, 30, 11.3, 45)]
        + [("Metal2", 0, 50, 0.5, 60), ("Metal2", 0.74, 50, 0.94, 60)]
        + [("TopMetal2", 0, 70, 6, 130), ("TopMetal2", 11, 70, 13, 130)]
        + BASE_METAL
    )


def tie_straight(distance):
    """One N+ area whose far edge is the given distance from the tie's edge."""
    return tie(-1, 0, 0, 2) + [("Activ", 5, 0, distance, 2)] + BASE_METAL


def tie_diagonal(corner):
    """One N+ area whose far corner is corner times root 2 from the tie's corner."""
    return tie(-1, -1, 0, 0) + [("Activ", 0.5, 0.5, corner, corner)] + BASE_METAL


def tie_two_areas(left, right, left_first=True):
    """Two N+ areas either side of one tie, whose far edges are left and right from it."""
    areas = [("Activ", -0.5 - left, 0, -5, 2), ("Activ", 5, 0, 0.5 + right, 2)]
    return tie(-0.5, 0, 0.5, 2) + (areas if left_first else areas[::-1]) + BASE_METAL


def tie_one_area(left, right):
    """One N+ strip above a tie, reaching left and right of it; its worst point is a top corner."""
    return tie(-0.5, 0, 0.5, 1) + [("Activ", -left, 2, right, 3)] + BASE_METAL


def tie_missing():
    return [("Activ", 0, 0, 2, 2)] + BASE_METAL


def nplus_missing():
    return tie(0, 0, 2, 2) + BASE_METAL


def metal_missing():
    return BASE_NPLUS + BASE_TIE + [("Metal2", 0, 0, 1, 1)]


def metal_pair(layer, width, run, space, neighbour, origin=(0.0, 0.0)):
    """A line of the given width, and a narrower neighbour beside it over the given run."""
    x, y = origin
    return [(layer, x, y, x + width, y + run + 4), (layer, x + width + space, y + 2, x + width + space + neighbour, y + 2 + run)]


def metal_notch(width, run, space):
    """One Metal1 shape whose two wide arms face each other across a notch."""
    return [("Metal1", 0, 0, width, run + 2), ("Metal1", width + space, 0, 2 * width + space, run + 2),
            ("Metal1", 0, -1, 2 * width + space, 0)]


def metal_shielded():
    """A 10.5 um wide line, a 0.16 um line at 0.22 um and a third line 0.56 um away behind it."""
    return [("Metal1", 0, 0, 10.5, 20), ("Metal1", 10.72, 0, 10.88, 20), ("Metal1", 11.06, 2, 11.26, 18)]

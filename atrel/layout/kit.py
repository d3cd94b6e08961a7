# layer numbers and rule values of ihp-sg13g2, in nm
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

PIN_PURPOSE = 2
TEXT_PURPOSE = 25


class Cut:
    def __init__(self, layer, size, space, below, above, run=None, lines=None):
        self.layer = layer
        self.size = size
        self.space = space
        self.below = below
        self.above = above
        self.run = run
        self.lines = lines


# space is the array value (V1.b1, Vn.b1) and run the least space (V1.b, Vn.b, TV1.b), at which Magic's
# input rules merge neighbouring cuts into one contact; lines is how many lines at the least space may
# lie side by side before they count as an array, and enclosures are at least the end-cap values
CUTS = {
    "Via1": Cut("Via1", 190, 290, 60, 60, 220, 3),
    "Via2": Cut("Via2", 190, 290, 60, 60, 220, 3),
    "Via3": Cut("Via3", 190, 290, 60, 60, 220, 3),
    "Via4": Cut("Via4", 190, 290, 60, 60, 220, 3),
    "TopVia1": Cut("TopVia1", 420, 500, 150, 450, 420),
    "TopVia2": Cut("TopVia2", 900, 1100, 550, 550),
}

# bars of cuts at the least space keep this far from each other and from any other cut of their layer
BAR_SPACE = 300

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

CONT_SIZE = 160
CONT_PITCH = 400
METAL_SPACE = 600
TOP_METAL2_WIDE_SPACE = 5000

RPPD_MIN_UM = 0.5
CMIM_MIN_UM = 1.14
CMIM_MAX_AREA_UM2 = 5625.0
NPN_NX = (1, 10)
NMOS_L_MIN_UM = 0.13

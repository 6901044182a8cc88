"""SG13G2 layer numbers and the few rule values the generators draw to."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# drawn sizes in nm
CONT = 160
CONT_SPACE = 180
VIA = 190
VIA_SPACE = 220
VIA_PAD = 290           # 50 nm end cap on every side
LANDING_PAD = 400       # isolated Metal2 pad, above the 0.144 um2 minimum area
M1_SPACE = 180
MN_SPACE = 210
MN_WIDE_SPACE = 240     # next to a line wider than 0.39 um


def layer_of(name, purpose="drawing"):
    layer, datatype = LAYERS[name]
    if purpose == "pin":
        datatype = PIN_DATATYPE
    elif purpose == "text":
        datatype = TEXT_DATATYPE
    return layer, datatype

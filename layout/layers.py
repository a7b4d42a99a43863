"""GDS layer and datatype of each SG13G2 layer that the Amris layout draws or measures"""

# drawing datatypes, from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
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
    "TopMetal2": (134, 0),
}
# pin shapes and pin text on a metal's layer number
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

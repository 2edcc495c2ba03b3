"""GDS layers of ihp-sg13g2 that the generators draw and the layout rule reads."""

DRAWING = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
    "GatPoly": (5, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

# pin shapes and their labels
PINS = {"Metal1": (8, 2), "Metal3": (30, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}

# text labels, the only port names that the kit's KLayout LVS deck reads
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

LAYERS = {**DRAWING, **{f"{name}.pin": spec for name, spec in PINS.items()},
          **{f"{name}.text": spec for name, spec in TEXTS.items()}}

"""Process, supply and temperature of the locked corners and of the crossings run outside CI."""

import os

LOCKED = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ss_hot": ("ss", 1.62, 85),
    "ff_hot": ("ff", 1.98, 85),
}

CROSSINGS = {
    "ff_lowv_hot": ("ff", 1.62, 85),
    "ff_cold": ("ff", 1.98, -40),
    "ff_lowv_cold": ("ff", 1.62, -40),
    "tt_lowv": ("tt", 1.62, 27),
    "tt_highv": ("tt", 1.98, 27),
}

ALL = {**LOCKED, **CROSSINGS}

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                      "libs.tech", "combined", "sky130.lib.spice")

"""The one place where PVT corners are defined (names used by spec/dco.yaml).

A corner's `process` is a section of the kit's combined model library: a device corner (tt, ss, ff, sf, fs; every
resistor and capacitor at its typical value) or one of the kit's resistor/capacitor corners (ll, lh, hl, hh: tt
devices with the resistors' low/high and the capacitors' low/high parameter files, first letter R, second C;
the kit's res_xhigh_po spread is about +-15 %, its MIM's about +-11 %). A corner of a section the kit does not ship
is refused here, and deckread.compare refuses a deck whose section the kit's library does not define."""
from dataclasses import dataclass

DEVICE_SECTIONS = ("tt", "ss", "ff", "sf", "fs")
RC_SECTIONS = ("ll", "lh", "hl", "hh")      # resistor low/high, then capacitor low/high; tt devices
SECTIONS = DEVICE_SECTIONS + RC_SECTIONS

# The interconnect corners: the kit's Magic extraction style for each (sky130A.tech, `style ngspice variants
# (),(orig),(si),(hrhc),(lrhc),(hrlc),(lrlc)`: metal sheet R and area, perimeter and sidewall C; first letter the
# wiring R high/low, the `c` pair the wiring C high/low). `orig` and `si` are not corners (other units / an older
# rule set) and are not offered. spec/dco.yaml pairs each corner with one of these (its `interconnect`); pex.py
# extracts under that style and postlayout.py runs each corner's decks on its pair's extraction.
INTERCONNECT = {"nominal": "ngspice()", "hrhc": "ngspice(hrhc)", "lrhc": "ngspice(lrhc)",
                "hrlc": "ngspice(hrlc)", "lrlc": "ngspice(lrlc)"}


def magic_style(name: str) -> str:
    """The Magic extraction style of an interconnect corner; an unknown name raises ValueError naming the known."""
    if name not in INTERCONNECT:
        raise ValueError(f"interconnect corner '{name}' is not one of the kit's extraction styles "
                         f"({', '.join(f'{k} = {s}' for k, s in INTERCONNECT.items())})")
    return INTERCONNECT[name]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str   # model-library section (SECTIONS)
    temp_c: float
    vdd: float

    def __post_init__(self):
        if self.process not in SECTIONS:
            raise ValueError(f"corner {self.name}: process '{self.process}' is not a corner section of the kit "
                             f"(device corners {', '.join(DEVICE_SECTIONS)}; R/C corners {', '.join(RC_SECTIONS)})")


CORNERS = {
    "tt_27_1v80": Corner("tt_27_1v80", "tt", 27.0, 1.80),
    "ss_m40_1v62": Corner("ss_m40_1v62", "ss", -40.0, 1.62),
    "ss_125_1v62": Corner("ss_125_1v62", "ss", 125.0, 1.62),
    "ff_m40_1v98": Corner("ff_m40_1v98", "ff", -40.0, 1.98),
    "ff_125_1v98": Corner("ff_125_1v98", "ff", 125.0, 1.98),
    # the kit's R/C corners: low R (most tail current: the bias resistor sets it) at the high supply
    "ll_125_1v98": Corner("ll_125_1v98", "ll", 125.0, 1.98),
    "ll_m40_1v98": Corner("ll_m40_1v98", "ll", -40.0, 1.98),
    "lh_125_1v98": Corner("lh_125_1v98", "lh", 125.0, 1.98),
    "lh_m40_1v98": Corner("lh_m40_1v98", "lh", -40.0, 1.98),
    # high R (least tail current) at the low supply
    "hh_125_1v62": Corner("hh_125_1v62", "hh", 125.0, 1.62),
    "hh_m40_1v62": Corner("hh_m40_1v62", "hh", -40.0, 1.62),
    "hl_125_1v62": Corner("hl_125_1v62", "hl", 125.0, 1.62),
    "hl_m40_1v62": Corner("hl_m40_1v62", "hl", -40.0, 1.62),
}


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KeyError(f"unknown corner '{name}'; known: {', '.join(CORNERS)}")
    return CORNERS[name]

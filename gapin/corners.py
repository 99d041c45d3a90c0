# ---------------------------------------------------------------------------
# corners.py: the characterisation corners
# ---------------------------------------------------------------------------
from dataclasses import dataclass


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:      str
    vdd:       float
    temp:      float
    reference: tuple
    purpose:   str

    @property
    def process(self):
        return "tt"


# Corner table
CORNERS = [
    Corner("tt_025C_1v80", 1.80,  25, ("hd", "hdll"), "nominal, kit comparison"),
    Corner("tt_n40C_1v80", 1.80, -40, (),             "flight"),
    Corner("tt_000C_1v80", 1.80,   0, (),             "flight, thesis range"),
    Corner("tt_100C_1v80", 1.80, 100, ("hd",),        "flight, thesis range"),
    Corner("tt_125C_1v80", 1.80, 125, (),             "flight"),
    Corner("tt_n40C_0v50", 0.50, -40, (),             "flight"),
    Corner("tt_000C_0v50", 0.50,   0, (),             "flight, CI sample"),
    Corner("tt_025C_0v50", 0.50,  25, (),             "low-voltage reference point"),
    Corner("tt_100C_0v50", 0.50, 100, (),             "flight"),
    Corner("tt_125C_0v50", 0.50, 125, (),             "flight"),
    Corner("tt_025C_0v40", 0.40,  25, (),             "next release"),
]

BY_NAME = {corner.name: corner for corner in CORNERS}


def corner(name):
    try:
        return BY_NAME[name]
    except KeyError:
        raise CornerError(f"unknown corner {name!r}") from None

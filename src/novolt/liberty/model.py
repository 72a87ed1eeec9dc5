"""What the characteriser measures for a library, in ps and fF, before it is written."""

import dataclasses
from typing import Optional

import numpy as np

from novolt.kit import HeaderFacts

SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output")


class LibertyError(ValueError):
    pass


@dataclasses.dataclass
class ArcTables:
    """Delay and slew of one arc, indexed [slew, load]; an edge the arc never makes has None."""

    related: str
    pin: str
    sense: str
    when: Optional[str]
    slews_ps: np.ndarray
    loads_ff: np.ndarray
    cell_rise: Optional[np.ndarray]
    rise_transition: Optional[np.ndarray]
    cell_fall: Optional[np.ndarray]
    fall_transition: Optional[np.ndarray]


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    capacitance_ff: Optional[float]
    rise_capacitance_ff: Optional[float]
    fall_capacitance_ff: Optional[float]
    function: Optional[str] = None
    max_capacitance_ff: Optional[float] = None


@dataclasses.dataclass
class CellModel:
    name: str
    area_um2: float
    pins: list
    arcs: list


@dataclasses.dataclass
class LibraryModel:
    name: str
    header: HeaderFacts
    vdd: float
    temperature: float
    cells: list

"""Data model of a Liberty library: library, cells, pins, timing arcs and tables.

Units: time in ns, capacitance in pF, voltage in V, temperature in degrees C.
"""

from dataclasses import KW_ONLY, dataclass, field


@dataclass
class Table:
    """A two-dimensional lookup table: values[i][j] at index_1[i], index_2[j]."""

    index_1: list[float]  # input_net_transition, ns
    index_2: list[float]  # total_output_net_capacitance, pF
    values: list[list[float]]  # ns


@dataclass
class Arc:
    """One `timing ()` group: the arc from related_pin to the pin that holds it."""

    related_pin: str
    timing_sense: str | None = None  # positive_unate, negative_unate, non_unate
    timing_type: str | None = None  # combinational, three_state_enable, ...
    when: str | None = None
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None


@dataclass
class Pin:
    name: str
    direction: str  # input, output, inout
    capacitance: float | None = None  # pF
    rise_capacitance: float | None = None  # pF
    fall_capacitance: float | None = None  # pF
    function: str | None = None
    three_state: str | None = None
    max_capacitance: float | None = None  # pF
    max_transition: float | None = None  # ns
    arcs: list[Arc] = field(default_factory=list)


@dataclass
class Cell:
    name: str  # full name, e.g. sky130_fd_sc_hd__inv_1
    area: float
    pins: list[Pin]
    comment: str | None = None


@dataclass
class Library:
    name: str
    corner: str
    vdd: float  # V
    temp: float  # degrees C
    process: float = 1.0
    _: KW_ONLY
    cells: list[Cell]
    comment: str  # written in a /* ... */ block at the top of the file

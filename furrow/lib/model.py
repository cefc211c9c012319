# ----------------------------------------------------------------------------
# model.py: a cell's Liberty content as measured
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field


@dataclass
class Table:
    """Values in seconds, indexed by input transition (index_1) and output
    load (index_2), or by related and constrained transition."""

    variables: tuple
    index_1: list
    index_2: list = None
    values: list = None


@dataclass
class Arc:
    pin: str
    related: str
    kind: str
    sense: str = None
    tables: dict = field(default_factory=dict)
    note: str = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    three_state: str = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    attributes: dict = field(default_factory=dict)
    power: list = field(default_factory=list)

    @property
    def capacitance(self):
        if self.rise_capacitance is None:
            return None
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    arcs: list = field(default_factory=list)
    latch: tuple = None
    leakage: float = None

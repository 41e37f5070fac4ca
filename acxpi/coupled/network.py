"""The coupled pair as N pi sections a line, and its exact modes."""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.linalg import eigh

from acxpi.coupled import circuit
from acxpi.coupled.circuit import CoupledError

LINES = ("victim", "aggressor")


@dataclass(frozen=True)
class Wire:
    """One line of the pair over its whole length, as the process data gives it."""
    r: float            # ohm
    cg: float           # F, ground
    cc: float           # F, coupling over the parallel run
    parallel: float = 1.0   # share of the length beside the other line

    def __post_init__(self):
        if not (self.r > 0 and self.cg > 0 and self.cc >= 0):
            raise CoupledError(f"wire: r {self.r!r}, cg {self.cg!r}, cc {self.cc!r}")

    @classmethod
    def of(cls, net, rc: str, kit) -> "Wire":
        """A study net's wire from the kit's process data at one RC corner."""
        from acxpi.kit.process import process_data
        r, cg, cc = process_data(net, rc, kit).for_net(net)
        return cls(r, cg, cc, net.parallel_um / net.length_um)

    def scaled(self, ratio: float) -> "Wire":
        """The same wire with cc set so that cc/cg is `ratio`."""
        return Wire(self.r, self.cg, ratio * self.cg, self.parallel)


@dataclass(frozen=True)
class Network:
    """Both lines as `sections` pi sections each, a fixed capacitance at each far end
    (the receivers) and at each near end (the part of the driver's own capacitance that
    does not depend on its voltages). Nodes 0..N are the victim from its driver to its
    receiver, N+1..2N+1 the aggressor's."""
    wire: Wire
    sections: int
    far: tuple[float, float]        # F at the victim's and the aggressor's far end
    near: tuple[float, float] = (0.0, 0.0)

    def __post_init__(self):
        if any(not c >= 0 for c in (*self.far, *self.near)):
            raise CoupledError(f"network: end capacitances {self.far}, {self.near}")

    @property
    def nodes(self) -> int:
        return 2 * (self.sections + 1)

    def node(self, line: int, end: str) -> int:
        base = line * (self.sections + 1)
        return base if end == "near" else base + self.sections

    @cached_property
    def matrices(self) -> tuple[np.ndarray, np.ndarray]:
        """(G, C) of every node. G has no path to ground: the drivers hold the lines."""
        n, count = self.nodes, self.sections + 1
        ground, coupling = circuit.split(self.wire.cg, self.wire.cc, self.sections,
                                         self.wire.parallel)
        g = self.sections / self.wire.r
        G, C = np.zeros((n, n)), np.zeros((n, n))
        for line in (0, 1):
            base = line * count
            for k in range(count):
                C[base + k, base + k] += ground[k] + coupling[k]
            for k in range(1, count):
                a, b = base + k - 1, base + k
                G[a, a] += g
                G[b, b] += g
                G[a, b] -= g
                G[b, a] -= g
            C[self.node(line, "far"), self.node(line, "far")] += self.far[line]
            C[self.node(line, "near"), self.node(line, "near")] += self.near[line]
        for k in range(count):
            C[k, count + k] -= coupling[k]
            C[count + k, k] -= coupling[k]
        return G, C

    @cached_property
    def modes(self) -> tuple[np.ndarray, np.ndarray]:
        """(rates, vectors): G v = rate C v with vectors C-orthonormal. The rates are >= 0;
        each line's own level is a mode of rate 0."""
        G, C = self.matrices
        rates, vectors = eigh(G, C)
        scale = np.abs(rates).max()
        if rates.min() < -1e-9 * scale:
            raise CoupledError(f"network: negative mode rate {rates.min():g} 1/s")
        return np.maximum(rates, 0.0), vectors

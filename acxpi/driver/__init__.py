"""The current-source driver of one cell's arc, fitted from at most 8 points."""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .form import C_REF, FORMS, Surface, fit, simulate
from .measure import Point, run_drive

FORM = "phys-caps-timed"     # chosen by the form study (report "Driver-form study")

# The 8 fit points (slew, load): the four corners of the range and four inside, spread
# over the ratio of input ramp to load that decides the path through the (vin, vout) plane.
# Three of the inside points sit at loads under 10 fF, where a slow input's delay is a few
# millivolts of the transfer curve. The loads are given on an axis of 0.5 fF to 1 pF and
# map geometrically onto each cell's own load axis (driver.stage.fit_points).
FIT_POINTS = [Point(f"f{i}", s * 1e-12, c * 1e-15) for i, (s, c) in enumerate(
    [(10, 0.5), (10, 1000), (1500, 0.5), (1500, 1000), (80, 7), (500, 400), (1000, 25), (150, 1)])]
EDGES = ("rise", "fall")
RD_LOADS = (400e-15, 1000e-15)   # F, the two heavy loads of rd()
FIT_CODE = ("__init__.py", "form.py")   # hashed into the fit's cache key


class TheveninError(ValueError):
    """A refused hold state or Thevenin source; the message is one line."""


@dataclass
class Driver:
    """One cell's driver at one corner: the fitted surface and which input edge makes
    each output edge."""
    kit: str
    cell: str
    corner: str
    input: str
    output: str
    surface: Surface
    rising_input: dict        # output edge -> True when the input rises
    rms: float = float("nan")
    fit: dict = field(default_factory=dict)    # how each lmfit pass stopped

    @property
    def vdd(self) -> float:
        return self.surface.vdd

    def crossings(self, edge: str, slews, loads, strict: bool = True) -> np.ndarray:
        return simulate(self.surface, self.rising_input[edge], slews, loads, strict=strict)

    def predict(self, edge: str, slews, loads, strict: bool = True) -> tuple[np.ndarray, np.ndarray]:
        """(delay, slew) in s: input 50 % to output 50 %, output 20-80 %; with strict
        False an edge that never finishes gives nan."""
        x = self.crossings(edge, slews, loads, strict)
        return x[:, 4], x[:, 7] - x[:, 1]

    def rd(self, edge: str, slew: float = 10e-12, loads=RD_LOADS) -> float:
        """Effective resistance: delay difference over load difference between two heavy
        loads at one input slew, in ohms."""
        d, _ = self.predict(edge, [slew, slew], list(loads))
        return float((d[1] - d[0]) / (loads[1] - loads[0]))

    def intrinsic(self, edge: str, slew: float = 10e-12) -> float:
        """Delay at zero load, s."""
        d, _ = self.predict(edge, [slew], [0.0])
        return float(d[0])

    def _held(self, state: str) -> tuple[float, float]:
        """(input, output) voltages of the output held at a rail ('low' or 'high')."""
        if state not in ("low", "high"):
            raise TheveninError(f"hold state must be 'low' or 'high', not {state!r}")
        v = self.vdd
        rising = self.rising_input["fall"]           # the input level that holds it low
        return (v if (state == "low") == rising else 0.0), (0.0 if state == "low" else v)

    def hold(self, state: str) -> float:
        """Holding resistance of the output held at a rail ('low' or 'high') by its input
        at the other rail: 1 / (dI/dvout) at that corner of the surface, in ohms."""
        vi, vo = self._held(state)
        h, s = 1e-3, self.surface
        g = (s.current(np.array([vi]), np.array([vo + h])) - s.current(np.array([vi]), np.array([vo - h]))) / (2 * h)
        return float(-1 / g[0])

    def chord(self, state: str, excursion: float) -> float:
        """Holding resistance of the output held at a rail and pushed `excursion` volts off
        it: the excursion over the current the fitted surface gives there, in ohms. At
        small excursions it tends to hold()."""
        vi, rail = self._held(state)
        if not 0 < excursion < self.vdd:
            raise TheveninError(f"{self.kit} {self.cell}: excursion {excursion!r} V off the rail")
        vo = rail + excursion if state == "low" else rail - excursion
        current = float(self.surface.current(np.array([vi]), np.array([vo]))[0])
        if not current * (1 if state == "high" else -1) > 0:
            raise TheveninError(f"{self.kit} {self.cell}: held {state} pushed {excursion:g} V "
                                f"draws {current!r} A the wrong way")
        return abs(excursion / current)

    def to_json(self) -> dict:
        return {"kit": self.kit, "cell": self.cell, "corner": self.corner, "input": self.input,
                "output": self.output, "surface": self.surface.to_json(),
                "rising_input": self.rising_input, "rms": self.rms, "fit": self.fit}

    @classmethod
    def from_json(cls, d: dict) -> "Driver":
        return cls(d["kit"], d["cell"], d["corner"], d["input"], d["output"],
                   Surface.from_json(d["surface"]), d["rising_input"], d.get("rms", float("nan")),
                   d.get("fit", {}))


def fit_edges(meas: dict, points: list[str] | None = None) -> list[dict]:
    """The fit-point edges of a run_drive result, as form.samples() takes them."""
    # sorted, so that a fresh measurement and its cached copy give the same fit
    edges = []
    for name, p in sorted(meas["points"].items()):
        if points is not None and name not in points:
            continue
        for _, e in sorted(p["edges"].items()):
            if e.get("input_edge") not in ("rise", "fall"):
                raise ValueError(f"point {name}: edge without its input edge")
            edges.append({"slew": p["slew"], "load": p["load"], "wave": e["wave"],
                          "cross": e["cross"], "rising": e["input_edge"] == "rise"})
    return edges


def _inverting(meas) -> bool:
    senses = {"negative_unate": True, "positive_unate": False}
    if meas.get("sense") not in senses:
        raise ValueError(f"measurement of {meas.get('cell')}: sense {meas.get('sense')!r}")
    return senses[meas["sense"]]


def fit_driver(meas: dict, form: str = FORM, root=None, c_ref: float = C_REF) -> Driver:
    """Fit the driver of a run_drive result. With root, the fit is kept in
    <root>/cache/fit-<key>.json, key = sha256 of the measurements, the form's name and
    the bytes of the fit code (FIT_CODE), so that a re-run with the same inputs gives the
    same driver without fitting again."""
    key = None
    if root is not None:
        h = hashlib.sha256(json.dumps(meas, sort_keys=True).encode() + form.encode()
                           + repr(c_ref).encode())
        for name in FIT_CODE:
            h.update((Path(__file__).parent / name).read_bytes())
        key = Path(root) / "cache" / f"fit-{h.hexdigest()}.json"
        if key.is_file():
            return Driver.from_json(json.loads(key.read_text()))
    surf, rms, stops = fit(fit_edges(meas), meas["vdd"], form, c_ref)
    inv = _inverting(meas)
    drv = Driver(meas["kit"], meas["cell"], meas["corner"], meas["input"], meas["output"],
                 surf, {"fall": inv, "rise": not inv}, rms, stops)
    if key is not None:
        key.parent.mkdir(parents=True, exist_ok=True)
        key.write_text(json.dumps(drv.to_json(), sort_keys=True))
    return drv


__all__ = ["Driver", "fit_driver", "fit_edges", "FIT_POINTS", "FORM", "FORMS", "EDGES",
           "RD_LOADS", "Point", "run_drive", "TheveninError"]

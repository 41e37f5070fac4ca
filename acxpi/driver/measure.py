"""Drive decks: one per cell and corner, every fit point and the pin capacitance; and the
output sweep past the rails."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from acxpi import kit as kitmod
from acxpi.coupled.network import Wire
from acxpi.spice import render, run_deck, SpiceError

FRACTIONS = (10, 20, 30, 40, 50, 60, 70, 80, 90)   # output crossings, % of the swing
POST_VERSION = "drive-post-5"
# The predicted 80 % crossing uses a deliberately low current per square of the output
# devices and a high self-load per micron of their width, so that ten times it always
# holds the whole edge.
I_PER_SQUARE = 20e-6      # A
C_SELF_PER_UM = 1e-15     # F
WINDOW = 3.0              # stop = input ramp + WINDOW x predicted 80 % crossing
STEP_MIN, STEP_MAX = 0.25e-12, 2e-12
STEP_SHARE = 400          # max step = predicted 80 % crossing / STEP_SHARE, within the two

# Load axis
SLEW_AXIS_END = 1.5e-9    # s, the Liberty slew axis end and every output's max_transition
LOAD_AXIS_START = 0.5e-15     # F
STUDY_HEADROOM = 1.5      # the axis reaches this multiple of the study's heaviest load
# input slews of the pin-charge runs: the input's charge up to its own 50 % point, from
# which the tables' receiver is fitted (acxpi.coupled.model.receiver_fit)
PIN_SLEWS = (25e-12, 100e-12, 200e-12, 400e-12, 1000e-12)
PIN_GAP = 1e-9            # s, from the end of the rising ramp to the falling one
# The receiver's pin capacitance is not measured when the axis is set, so it is predicted
# from the gate area on its switching input. The drive decks measure about 8 fF/um^2 on
# inv_8 in both kits; 10 keeps the axis past the heaviest load the tables will see.
GATE_CAP_PER_UM2 = 10e-15     # F


@dataclass(frozen=True)
class Point:
    name: str
    slew: float     # s, 20-80 % of the input
    load: float     # F

    @property
    def ramp(self) -> float:
        return self.slew / 0.6


def ports(subckt: str) -> list[str]:
    head = subckt.strip().splitlines()[0].split()
    if head[0].lower() != ".subckt":
        raise kitmod.KitError(f"not a .subckt: {head!r}")
    return head[2:]


def _nodes(cell, subckt: str, inp: str, out: str) -> str:
    """The instance's node list: switching input -> inp, output -> out, side inputs tied."""
    nodes = []
    for p in ports(subckt):
        up = p.upper()
        if up in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif up in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif p == cell.switching:
            nodes.append(inp)
        elif cell.pins.get(p) == "output":
            nodes.append(out)
        elif p in cell.side:
            nodes.append("vpwr" if int(cell.side[p]) else "vgnd")
        else:
            raise kitmod.KitError(f"{cell.name}: pin {p} has no side state")
    return " ".join(nodes)


def output_stage(subckt: str, out: str) -> tuple[float, float]:
    """(squares W*m/L of the weaker network on the output, total width in um)."""
    sq = {"n": 0.0, "p": 0.0}
    width = 0.0
    for d in kitmod.devices(subckt):
        if out not in (d["nodes"][0], d["nodes"][2]):
            continue
        p = d["params"]
        w = _um(p["w"]); l = _um(p["l"]); m = float(p.get("m", 1)) * float(p.get("mult", 1))
        kind = "p" if "pfet" in d["model"] else "n"
        sq[kind] += w * m / l
        width += w * m
    if not sq["n"] or not sq["p"]:
        raise kitmod.KitError(f"no output devices on {out}")
    return min(sq.values()), width


def _um(v: str) -> float:
    v = v.lower()
    return float(v[:-1]) * 1e-6 if v.endswith("u") else float(v)


def predicted_t80(point: Point, squares: float, width_um: float, vdd: float) -> float:
    i = I_PER_SQUARE * squares
    return point.ramp + 0.8 * vdd * (point.load + C_SELF_PER_UM * width_um) / i


@dataclass(frozen=True)
class LoadAxis:
    """A cell's load axis end at one corner, a rule known before its drive deck runs: the
    smaller of its two bounds, each rounded on its safe side to 3 significant digits in fF."""
    end: float          # F
    study: float        # F, STUDY_HEADROOM x (heaviest study wire + predicted receiver pin)
    transition: float   # F, where the stage rule's 20-80 % transition reaches SLEW_AXIS_END

    @property
    def decided_by(self) -> str:
        return "study" if self.study <= self.transition else "transition"


def gate_area(subckt: str, pin: str) -> float:
    """Sum of W*L*m of the devices whose gate is `pin`, in um^2."""
    area = 0.0
    for d in kitmod.devices(subckt):
        if d["nodes"][1] != pin:
            continue
        p = d["params"]
        area += _um(p["w"]) * _um(p["l"]) * float(p.get("m", 1)) * float(p.get("mult", 1))
    if not area > 0:
        raise kitmod.KitError(f"no device has its gate on {pin}")
    return area


def predicted_pincap(kit, cell) -> float:
    """The switching input's capacitance by GATE_CAP_PER_UM2, in F: a prediction, not the
    drive deck's measurement."""
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    return GATE_CAP_PER_UM2 * gate_area(kitmod.subckt_text(k, c), c.switching)


def transition_limit(kit, cell, corner) -> float:
    """The load in F at which the stage rule's output 20-80 % transition,
    0.6 VDD (C + self-load) / I, reaches SLEW_AXIS_END."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    squares, width = output_stage(kitmod.subckt_text(k, c), arc_names(c)[1])
    return SLEW_AXIS_END * I_PER_SQUARE * squares / (0.6 * cn.vdd) - C_SELF_PER_UM * width


def study_load(kit, cell, study) -> float:
    """The heaviest load the cell drives in the study, in F: the largest wire cg + cc over
    the study's nets and RC corners, and the same cell's switching input at the far end."""
    k = kitmod.kit(kit)
    wires = [Wire.of(net, rc, k) for net in study.nets for rc in study.rc]
    if not wires:
        raise kitmod.KitError(f"{k.name} {kitmod.cell(cell).name}: the study has no net")
    return max(w.cg + w.cc for w in wires) + predicted_pincap(k, cell)


def _tidy(farad: float, up: bool) -> float:
    """Rounded to 3 significant digits in fF, up or down."""
    femto = farad * 1e15
    unit = 10.0 ** (math.floor(math.log10(femto)) - 2)
    steps = math.ceil(femto / unit - 1e-9) if up else math.floor(femto / unit + 1e-9)
    return float(f"{steps * unit * 1e-15:.3g}")


def load_axis(kit, cell, corner, study) -> LoadAxis:
    """The cell's load axis end at the corner, bounded by the study's nets and RC corners."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    study_bound = STUDY_HEADROOM * study_load(k, c, study)
    transition_bound = transition_limit(k, c, cn)
    if not transition_bound > LOAD_AXIS_START:
        raise kitmod.KitError(f"{k.name} {c.name} {cn.name}: the stage rule reaches "
                              f"{SLEW_AXIS_END * 1e9:g} ns below {LOAD_AXIS_START * 1e15:g} fF")
    end = min(_tidy(study_bound, up=True), _tidy(transition_bound, up=False))
    return LoadAxis(end, study_bound, transition_bound)


def arc_names(cell) -> tuple[str, str, str, str]:
    """(input, output, output edge while the input rises, output edge while it falls)."""
    inp = cell.switching
    arc = next(a for a in cell.arcs if a["related"] == inp and "sense" in a)
    out = arc["pin"]
    if arc["sense"] == "negative_unate":
        return inp, out, "fall", "rise"
    if arc["sense"] == "positive_unate":
        return inp, out, "rise", "fall"
    raise kitmod.KitError(f"{cell.name}: arc {inp}->{out} is {arc['sense']}")


def sense(cell) -> str:
    e1 = arc_names(cell)[2]
    return "negative_unate" if e1 == "fall" else "positive_unate"


def drive_deck(kit, cell, corner, points: list[Point], waves: bool = True,
               pincap: bool = True) -> tuple[str, list[str], dict]:
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    sub = kitmod.subckt_text(k, c)
    name = kitmod.full_name(k, c)
    inp, out, e1, e2 = arc_names(c)
    squares, width = output_stage(sub, out)
    vdd = cn.vdd
    plan = {}
    blocks = []
    for pt in points:
        t80 = predicted_t80(pt, squares, width, vdd)
        window = WINDOW * t80
        t1 = 20e-12
        t2 = t1 + pt.ramp + window
        stop = t2 + pt.ramp + window
        step = min(STEP_MAX, max(STEP_MIN, t80 / STEP_SHARE))
        plan[pt.name] = dict(slew=pt.slew, load=pt.load, t1=t1, t2=t2, stop=stop, step=step)
        cross = [f"meas tran tin1 when v(a)={vdd / 2:.6g} rise=1\n",
                 f"meas tran tin2 when v(a)={vdd / 2:.6g} fall=1\n"]
        for edge_no, (edge, in_edge, t0) in enumerate(((e1, "rise", t1), (e2, "fall", t2)), 1):
            arc = f"{inp}->{out}_{edge}"
            # echo keeps six digits, so each crossing is taken from its input's 50 % in
            # the deck, where it is small, and not as a time of the whole run
            for f in FRACTIONS:
                v = vdd * f / 100 if edge == "rise" else vdd * (1 - f / 100)
                cross.append(f"meas tran e{edge_no}x{f} when v(y)={v:.6g} {edge}=1 from={t0:.6e}\n")
                cross.append(f"let d{edge_no}x{f} = e{edge_no}x{f} - tin{edge_no}\n")
                cross.append(f'echo "ACXPI meas {pt.name} {arc} d{edge_no}x{f} $&d{edge_no}x{f}"\n')
            cross.append(f'echo "ACXPI meas {pt.name} {arc} tin{edge_no} $&tin{edge_no}"\n')
        save = f"wrdata {pt.name}.txt v(a) v(y) i(Vm)\n" if waves else ""
        blocks.append(render("drive_point.sp", point=pt.name, slew_ps=pt.slew * 1e12,
                             load_ff=pt.load * 1e15, t1_ps=t1 * 1e12, t2_ps=t2 * 1e12,
                             slew_s=pt.slew, load_f=pt.load, t1_s=t1, t2_s=t2, tpc_s=1.0,
                             step_s=step, stop_s=stop, measures="".join(cross), save=save))
    pc_text = ""
    pc_ramp = 100e-12 / 0.6
    if pincap:
        pc_text = render("pincap.sp", pin=inp, pc_slew_ps=100, pc_load_ff=1,
                         pc_ramp_s=pc_ramp, pc_side_sources="",
                         pc_ports=_nodes(c, sub, "apc", "ypc"), subckt=name)
        tpc = 20e-12
        meas = render("pincap_meas.sp", point="pincap", pin=inp, pc_r0=tpc - 1e-12, pc_r1=tpc + 2e-9 - 1e-12,
                      pc_f0=tpc + 2e-9 - 1e-12, pc_f1=tpc + 4e-9 - 1e-12,
                      pc_rh=tpc + pc_ramp / 2, pc_fh=tpc + 2e-9 + pc_ramp / 2)
        for tag, slew in enumerate(PIN_SLEWS):
            ramp = slew / 0.6
            down = ramp + PIN_GAP
            pc_text += "\n" + render("pincharge.sp", pin=inp, tag=tag, pq_slew_ps=slew * 1e12,
                                     pq_gap_ps=PIN_GAP * 1e12, pc_load_ff=1, pq_ramp_s=ramp,
                                     pq_down_s=down, pq_end_s=down + ramp, pc_side_sources="",
                                     pq_ports=_nodes(c, sub, f"apq{tag}", f"ypq{tag}"),
                                     subckt=name)
            meas += render("pincharge_meas.sp", point="pincap", pin=inp, tag=tag,
                           pq_r0=tpc - 1e-12, pq_rh=tpc + ramp / 2,
                           pq_f0=tpc + down - 1e-12, pq_fh=tpc + down + ramp / 2)
        blocks.append(render("drive_point.sp", point="pincap", slew_ps=0, load_ff=0,
                             t1_ps=1e12, t2_ps=2e12, slew_s=1e-10, load_f=1e-15, t1_s=1.0,
                             t2_s=2.0, tpc_s=tpc, step_s=1e-12, stop_s=tpc + 4e-9,
                             measures=meas, save=""))
    deck = render("drive.sp", cell=name, kit=k.name, corner=cn.name, npoints=len(points),
                  pin=inp, models=k.models, process=cn.process, netlist=sub.strip(),
                  temp=cn.temp, vdd=vdd, side_sources="",
                  dut_ports=_nodes(c, sub, "a", "y"), subckt=name, pincap=pc_text,
                  points="\n".join(blocks))
    names = [p.name for p in points] + (["pincap"] if pincap else [])
    return deck, names, plan


def _edge_samples(t, vi, vo, io, t0, t_end, n_arc=500, n_time=300):
    m = (t >= t0) & (t < t_end)
    tt, x, y, i = t[m], vi[m], vo[m], io[m]
    if len(tt) < 10:
        raise SpiceError("waveform too short")
    s = np.r_[0, np.cumsum(np.hypot(np.diff(x), np.diff(y)))]
    idx = set(np.searchsorted(s, np.linspace(0, s[-1], n_arc)).clip(0, len(tt) - 1).tolist())
    # time-uniform samples until the output has settled to 0.1 % of its swing
    final = y[-1]
    moving = np.nonzero(np.abs(y - final) > 1e-3 * abs(y[0] - final))[0]
    t_settle = tt[moving[-1]] if len(moving) else tt[-1]
    idx |= set(np.searchsorted(tt, np.linspace(tt[0], t_settle, n_time)).clip(0, len(tt) - 1).tolist())
    idx = sorted(idx)
    r = lambda a: [float(f"{v:.7g}") for v in a]
    return {"t": r(tt[idx] - t0), "vi": r(x[idx]), "vo": r(y[idx]), "io": r(i[idx])}


def deck_label(kit, cell, corner, waves: bool = True) -> str:
    """The drive deck's name in logs, run folders and written files."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    return f"{k.signoff_name}-{c.name}-{cn.name}" + ("" if waves else "-sweep")


def run_drive(kit, cell, corner, points: list[Point], waves: bool = True, pincap: bool = True,
              root="build", log=print) -> dict:
    """Run (or read from the cache) the drive deck; returns JSON-able measurements."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    deck, names, plan = drive_deck(k, c, cn, points, waves, pincap)
    inp, out, e1, e2 = arc_names(c)
    label = deck_label(k, c, cn, waves)

    def post(res):
        # the cache writes sorted keys, so the sense is stored and never read from key order
        value = {"kit": k.name, "cell": c.name, "corner": cn.name, "vdd": cn.vdd,
                 "input": inp, "output": out, "sense": sense(c), "points": {}}
        for pt in points:
            p = plan[pt.name]
            vals = res.values[pt.name]
            edges = {}
            for no, edge, in_edge, t0, t_end in ((1, e1, "rise", p["t1"], p["t2"]),
                                                 (2, e2, "fall", p["t2"], p["stop"] + 1)):
                arc = f"{inp}->{out} {edge}"
                x = {f: vals[f"d{no}x{f}"] for f in FRACTIONS}
                e = {"delay": x[50], "slew": x[80] - x[20], "input_edge": in_edge,
                     "cross": {str(f): x[f] for f in FRACTIONS}}
                if waves:
                    d = np.loadtxt(res.folder / f"{pt.name}.txt", skiprows=1)
                    if d.ndim != 2 or d.shape[1] != 4:
                        raise SpiceError(f"{label}: point {pt.name}: garbled waveform file")
                    e["wave"] = _edge_samples(d[:, 0], d[:, 1], d[:, 2], d[:, 3], t0, t_end)
                    e["t_in"] = vals[f"tin{no}"] - t0
                edges[arc] = e
            value["points"][pt.name] = {"slew": pt.slew, "load": pt.load, "edges": edges,
                                        "step": p["step"], "stop": p["stop"]}
        if pincap:
            v = res.values["pincap"]
            value["pincap"] = {inp: {"rise": -v["qpc_rise"] / cn.vdd, "fall": v["qpc_fall"] / cn.vdd}}
            half = cn.vdd / 2
            value["pincap_half"] = {inp: {"rise": -v["qpc_rise_half"] / half,
                                          "fall": v["qpc_fall_half"] / half}}
            value["pin_charge"] = {inp: {
                "slews_s": list(PIN_SLEWS),
                "rise": [-v[f"qpq{tag}_rise"] / half for tag in range(len(PIN_SLEWS))],
                "fall": [v[f"qpq{tag}_fall"] / half for tag in range(len(PIN_SLEWS))]}}
        return value

    return run_deck(deck, label, names, post=post, post_version=POST_VERSION, root=root, log=log)


# OUTPUT SWEEP
SWEEP_PAST = 0.5          # V, the output is forced this far past each rail
SWEEP_STEP = 0.01         # V
SWEEP_VERSION = "output-sweep-1"


def output_sweep_deck(kit, cell, corner) -> str:
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    sub = kitmod.subckt_text(k, c)
    return render("output_sweep.sp", cell=kitmod.full_name(k, c), kit=k.name, corner=cn.name,
                  pin=c.switching, vlo=-SWEEP_PAST, vhi=cn.vdd + SWEEP_PAST, step=SWEEP_STEP,
                  models=k.models, process=cn.process, netlist=sub.strip(), temp=cn.temp,
                  vdd=cn.vdd, side_sources="", dut_ports=_nodes(c, sub, "a", "y"),
                  subckt=kitmod.full_name(k, c))


def read_sweep_file(path: Path, label: str) -> dict:
    """One level's wrdata file as lists {vout, current}."""
    if not path.is_file():
        raise SpiceError(f"{label}: no sweep file {path.name}")
    try:
        d = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise SpiceError(f"{label}: garbled sweep file {path.name} ({exc})") from None
    if d.shape[1] != 2:
        raise SpiceError(f"{label}: sweep file {path.name} has {d.shape[1]} columns, not 2")
    return {"vout": d[:, 0].tolist(), "current": d[:, 1].tolist()}


def sweep_curves(value: dict, label: str) -> dict:
    """{input level in V: (vout, current)} of an output sweep's value. Every level must hold
    the whole sweep, rail - SWEEP_PAST to rail + SWEEP_PAST, step by step and finite."""
    try:
        vdd = float(value["vdd"])
        levels = {name: (float(value["levels"][name]["vin"]),
                         np.asarray(value["levels"][name]["vout"], float),
                         np.asarray(value["levels"][name]["current"], float))
                  for name in ("low", "high")}
    except (KeyError, TypeError, ValueError) as exc:
        raise SpiceError(f"{label}: garbled output sweep ({type(exc).__name__}: {exc})") from None
    count = round((vdd + 2 * SWEEP_PAST) / SWEEP_STEP) + 1
    curves = {}
    for name, (vin, vout, current) in levels.items():
        where = f"{label}: input {name}"
        if vout.shape != (count,) or current.shape != (count,):
            raise SpiceError(f"{where}: {vout.size} and {current.size} sweep points, not {count}")
        if not (np.isfinite(vout).all() and np.isfinite(current).all()):
            raise SpiceError(f"{where}: sweep holds a value that is not a number")
        if not np.allclose(np.diff(vout), SWEEP_STEP, rtol=1e-3):
            raise SpiceError(f"{where}: sweep steps are not {SWEEP_STEP} V")
        if not (abs(vout[0] + SWEEP_PAST) < 1e-6 and abs(vout[-1] - vdd - SWEEP_PAST) < 1e-6):
            raise SpiceError(f"{where}: sweep runs {vout[0]:g} to {vout[-1]:g} V")
        curves[vin] = (vout, current)
    if sorted(curves) != [0.0, vdd]:
        raise SpiceError(f"{label}: sweep input levels {sorted(curves)}, not 0 and {vdd}")
    return curves


def run_output_sweep(kit, cell, corner, root="build", log=print) -> dict:
    """DC sweep of the cell's output with its input held at each rail; returns
    {input level in V: (vout, current)}, the current out of the output into the forced
    node (positive charges the output, as in the driver)."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    deck = output_sweep_deck(k, c, cn)
    label = f"{deck_label(k, c, cn)}-output-sweep"

    def post(res):
        levels = {name: {"vin": vin, **read_sweep_file(res.folder / f"{name}.txt", label)}
                  for name, vin in (("low", 0.0), ("high", cn.vdd))}
        value = {"kit": k.name, "cell": c.name, "corner": cn.name, "vdd": cn.vdd,
                 "levels": levels}
        sweep_curves(value, label)
        return value

    value = run_deck(deck, label, ["low", "high"], post=post, post_version=SWEEP_VERSION,
                     root=root, log=log)
    return sweep_curves(value, label)

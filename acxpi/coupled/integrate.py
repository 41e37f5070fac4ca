"""The coupled network driven by fitted driver surfaces, carried by its exact modes."""
from __future__ import annotations

import ctypes
import ctypes.util
from dataclasses import dataclass
from functools import partial

import numpy as np

from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.network import Network

NEWTON = 12             # iterations a step may take before the point is refused
TOLERANCE = 1e-6        # V, last Newton move of a converged step
DELTA = 1e-5            # V, difference step of the driver's slope
REUSE = 3               # a receiver step that takes more iterations refreshes the Jacobian
MAX_STEPS = 400_000     # steps a batch may take before its unfinished lanes are refused
COMPACT = 32            # finished lanes are dropped every this many steps
SERIES = 1e-4           # below this rate x step the mode weights take their series
FEW = 128               # under this many lanes, each lane takes its own copy of the matrices


M_TRIM_THRESHOLD, M_MMAP_THRESHOLD = -1, -3     # glibc's mallopt() parameters


def keep_heap() -> None:
    """Keep freed arrays in the process heap. glibc maps each temporary over 128 kB afresh
    and hands it back when freed, so every array operation of a large batch faults its
    pages in again; that tripled the surface's time at 4096 lanes."""
    try:
        mallopt = ctypes.CDLL(ctypes.util.find_library("c") or "libc.so.6").mallopt
    except (OSError, AttributeError):
        return
    mallopt(M_MMAP_THRESHOLD, 32 << 20)
    mallopt(M_TRIM_THRESHOLD, 256 << 20)


keep_heap()


class NotConverged(CoupledError):
    """Newton or the step count gave up on some lanes; `lanes` are their indices."""

    def __init__(self, message: str, lanes):
        super().__init__(message)
        self.lanes = [int(k) for k in lanes]


@dataclass
class Inputs:
    """Input ramps of one line over a batch: level before and after, start, length (s)."""
    before: np.ndarray
    after: np.ndarray
    start: np.ndarray
    length: np.ndarray

    @property
    def end(self) -> np.ndarray:
        return self.start + self.length


@dataclass
class Watch:
    """What each lane records and when it ends. A settled lane ends once both inputs are
    over and every moving far end sits past its 90 % level, because what is left of either
    edge can no longer pull the victim back through 50 %."""
    half: float                     # V
    victim_level: np.ndarray        # V, 90 % level of the victim's own edge
    victim_sense: np.ndarray        # +1 rising, -1 falling, 0 quiet
    aggressor_level: np.ndarray
    aggressor_sense: np.ndarray
    until_passed: np.ndarray        # bool per lane
    settle: np.ndarray              # bool per lane
    until_first: np.ndarray | None = None   # bool per lane: ends at its first 50 % crossing


@dataclass
class Result:
    first: np.ndarray       # s, first 50 % crossing of the victim far end, nan if none
    last: np.ndarray        # s, last one
    victim90: np.ndarray    # s, victim far end passes its 90 % level
    aggressor90: np.ndarray
    high: np.ndarray        # V, highest victim far end
    low: np.ndarray         # V, lowest
    initial: np.ndarray     # V, the victim far end's rest level
    steps: int              # steps of the batch
    trace: tuple | None = None  # (times, victim near end, victim far end), steps x lanes, when asked
    output_first: np.ndarray | None = None  # s, the victim receiver output's first 50 % crossing
    output_last: np.ndarray | None = None   # and its last; nan without a receiver surface


def weights(rates: np.ndarray, step: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """exp(-rate h) and the closed-form step and ramp weights of each mode over a step h:
    phi1 = int_0^h exp(-rate (h - s)) ds, phi2 = int_0^h exp(-rate (h - s)) s / h ds."""
    x = rates * step
    decay = np.exp(-x)
    small = x < SERIES
    safe = np.where(small, 1.0, x)
    phi1 = np.where(small, step * (1 - x / 2 + x * x / 6), -np.expm1(-safe) / safe * step)
    ramp = (1 - np.exp(-safe) * (1 + safe)) / (safe * safe) * step
    phi2 = np.where(small, step * (0.5 - x / 6 + x * x / 24), phi1 - ramp)
    return decay, phi1, phi2


def _blocks(blocks, matrices, x):
    """x @ matrices[k] for the lanes of each network's block."""
    out = np.empty((x.shape[0], matrices.shape[2]))
    for k, (first, last) in enumerate(zip(blocks[:-1], blocks[1:])):
        if last > first:
            out[first:last] = x[first:last] @ matrices[k]
    return out


class _Products:
    """x @ the matrix of each lane's network. A few lanes take one batched product over
    their own copies, because a product per network block costs more in calls than in
    arithmetic there."""

    def __init__(self, matrices: dict, lane_net: np.ndarray, count: int):
        self.matrices = matrices
        self.lane = ({name: m[lane_net] for name, m in matrices.items()}
                     if len(lane_net) < FEW else None)
        self.blocks = np.searchsorted(lane_net, np.arange(count + 1))

    def __call__(self, name: str, x: np.ndarray) -> np.ndarray:
        if self.lane is not None:
            return np.matmul(x[:, None, :], self.lane[name])[:, 0, :]
        return _blocks(self.blocks, self.matrices[name], x)


def rest(surface, vin: np.ndarray) -> np.ndarray:
    """Output level where a surface draws no current with its input held, by Newton
    from the rail its input drives it to."""
    z = np.where(vin > surface.vdd / 2, 0.0, surface.vdd).astype(float)
    for _ in range(50):
        current = surface.current(vin, z)
        slope = (surface.current(vin, z + DELTA) - current) / DELTA
        move = current / slope
        z = z - move
        if np.all(np.abs(move) < 1e-12):
            return z
    raise CoupledError("driver surface: no rest level with the input held")


class Driven:
    """The network with a driver surface at each near end, and optionally the receiver
    cell's own surface at each far end, whose input gives up Miller charge as its output
    moves. Several networks of the same size may share one batch: each lane names its own
    network, so that every table point of a setup runs in one batch."""

    def __init__(self, network, surface, receiver=None, step: float = 1e-12, ground=None):
        networks = list(network) if isinstance(network, (list, tuple)) else [network]
        if not networks or len({(n.sections, n.nodes) for n in networks}) != 1:
            raise CoupledError(f"driven: networks of unequal size {[n.sections for n in networks]}")
        self.networks, self.network = networks, networks[0]
        self.surface, self.receiver, self.step = surface, receiver, step
        # with a receiver, ground(far end voltages) is the far ends' capacitance to ground
        # over what the network holds there, F
        self.ground = ground
        self.vdd = surface.vdd
        near = [self.network.node(line, "near") for line in (0, 1)]
        self.far = [self.network.node(line, "far") for line in (0, 1)]
        self.ports = near + (self.far if receiver is not None else [])

        # per network, stacked on a first axis
        parts = {name: [] for name in ("rates", "vectors", "port_vectors", "far_vectors", "decay",
                                       "carry", "phi2", "P", "P_inv", "Q", "Q_now", "near_fixed", "C")}
        for net in networks:
            rates, vectors = net.modes
            pv = vectors[self.ports, :].T.copy()        # modes x ports
            decay, phi1, phi2 = weights(rates, step)
            parts["rates"].append(rates)
            parts["vectors"].append(vectors)            # nodes x modes
            parts["port_vectors"].append(pv)
            parts["far_vectors"].append(vectors[self.far, :].T.copy())     # modes x 2
            parts["decay"].append(decay)
            parts["carry"].append(phi1 - phi2)
            parts["phi2"].append(phi2)
            parts["P"].append(pv.T @ (phi2[:, None] * pv))
            parts["P_inv"].append(np.linalg.inv(parts["P"][-1]))
            parts["Q"].append(pv.T @ ((1 - rates * phi2)[:, None] * pv))
            parts["Q_now"].append(pv.T @ pv)    # dz/dt at the ports per unit of port current, at once
            parts["near_fixed"].append(np.array(net.near))
            parts["C"].append(net.matrices[1])
        self.stack = {name: np.array(values) for name, values in parts.items()}
        self.to_modes = np.swapaxes(self.stack["port_vectors"], 1, 2).copy()   # networks x ports x modes

    # INTEGRATION
    def run(self, victim: Inputs, aggressor: Inputs, stop: np.ndarray, watch: Watch,
            which: np.ndarray | None = None, probe: bool = False) -> Result:
        """`which` gives each lane's network (an index into the networks); all the first
        when None. With `probe`, the result also holds the victim's near- and far-end
        voltage at every step (nan once a lane is over)."""
        lanes = len(victim.start)
        h = self.step
        with_receiver = self.receiver is not None
        which = np.zeros(lanes, int) if which is None else np.asarray(which, int)

        # lanes sorted by network, so that each network's lanes form one block
        order = np.argsort(which, kind="stable")
        which = which[order]
        victim = Inputs(*(getattr(victim, f)[order] for f in ("before", "after", "start", "length")))
        aggressor = Inputs(*(getattr(aggressor, f)[order]
                             for f in ("before", "after", "start", "length")))
        stop = np.asarray(stop)[order]
        first_only = (np.zeros(lanes, bool) if watch.until_first is None
                      else np.asarray(watch.until_first, bool))
        watch = Watch(watch.half, *(np.asarray(getattr(watch, f))[order] for f in (
            "victim_level", "victim_sense", "aggressor_level", "aggressor_sense",
            "until_passed", "settle")), first_only[order])
        net = {name: values[which] for name, values in self.stack.items()
               if name in ("decay", "carry", "phi2", "rates", "P", "P_inv", "Q", "Q_now", "near_fixed")}
        lane_net = which
        matrices = {"modes": self.to_modes, "ports": self.stack["port_vectors"],
                    "far": self.stack["far_vectors"]}
        products = _Products(matrices, lane_net, len(self.networks))
        blocks = products.blocks

        # inputs of both lines as lanes x 2
        before = np.c_[victim.before, aggressor.before]
        delta = np.c_[victim.after, aggressor.after] - before
        start = np.c_[victim.start, aggressor.start]
        rate = 1 / np.maximum(np.c_[victim.length, aggressor.length], 1e-30)
        ends = np.maximum(victim.end, aggressor.end)
        half = watch.half
        level = np.c_[watch.victim_level, watch.aggressor_level]
        sense = np.c_[watch.victim_sense, watch.aggressor_sense]
        until, settle, first_only = watch.until_passed, watch.settle, watch.until_first

        # each line at its driver's rest level
        vin = before + delta * np.clip(-start * rate, 0.0, 1.0)
        line_level = rest(self.surface, vin)
        count = self.network.sections + 1
        x = np.repeat(line_level, count, axis=1)
        q = np.empty((lanes, self.stack["rates"].shape[1]))
        for k, (first, last) in enumerate(zip(blocks[:-1], blocks[1:])):
            q[first:last] = x[first:last] @ self.stack["C"][k] @ self.stack["vectors"][k]
        ports = len(self.ports)
        u = np.zeros((lanes, ports))
        miller = np.zeros((lanes, 2))
        beta = np.zeros((lanes, ports))
        slope_old = np.zeros((lanes, 2))
        z_old = x[:, self.ports]
        z_older = z_old.copy()
        z_oldest = z_old.copy()
        state = None
        if with_receiver:
            y = rest(self.receiver, x[:, self.far])
            # y and y one and two steps back, dy/dt, each lane's inverse Jacobian, and
            # whether it is to be taken afresh
            state = [y, y.copy(), y.copy(), np.zeros((lanes, 2)), None, None]

        far = x[:, self.far]
        out = Result(*(np.full(lanes, np.nan) for _ in range(4)), far[:, 0].copy(),
                     far[:, 0].copy(), far[:, 0].copy(), 0)
        out.output_first, out.output_last = np.full(lanes, np.nan), np.full(lanes, np.nan)
        passed = np.full((lanes, 2), np.nan)        # victim90, aggressor90
        alive = np.arange(lanes)
        vin_prev = vin
        eye = np.eye(ports)
        trace = [(0.0, z_old[:, 0].copy(), far[:, 0].copy())] if probe else None

        step = 0
        while len(alive):
            if step >= MAX_STEPS:
                raise NotConverged(f"{len(alive)} lanes unfinished after {MAX_STEPS} steps",
                                   order[alive])
            step += 1
            t0, t1 = (step - 1) * h, step * h
            vin = before + delta * np.clip((t1 - start) * rate, 0.0, 1.0)
            slope = (vin - vin_prev) / h
            modes = partial(products, "modes")
            ports_of = partial(products, "ports")

            # Where the input slope changes, the Miller current steps, and so does dz/dt and
            # with it the drivers' own capacitive current. Both are taken at once, the way the
            # nodes share a charge, so that the step's current starts where it truly is.
            kick = np.zeros((len(alive), ports))
            kick[:, :2] = miller * (slope - slope_old)
            kicked = np.nonzero(np.any(kick, axis=1))[0]
            if len(kicked):
                share = eye - beta[kicked, :, None] * net["Q_now"][kicked]
                kick[kicked] = np.linalg.solve(share, kick[kicked, :, None])[..., 0]
            u_start = u + kick
            carried = net["decay"] * q + modes(u_start) * net["carry"]
            a = ports_of(carried)
            c = -ports_of(carried * net["rates"])

            guess = (3 * (z_old - z_older) + z_oldest if with_receiver
                     else 2 * z_old - z_older)
            try:
                if with_receiver:
                    y_before = state[0][:, 0]
                    z_new, u, miller, beta, state = self._newton_receivers(
                        guess, vin, slope, a, c, alive, state, net)
                else:
                    z_new, u, miller, beta = self._newton_drivers(guess, vin, slope, a, c,
                                                                  alive, net)
            except NotConverged as exc:
                raise NotConverged(str(exc), order[exc.lanes]) from None
            q = carried + modes(u) * net["phi2"]
            slope_old, vin_prev = slope, vin
            z_oldest, z_older, z_old = z_older, z_old, z_new

            # far ends
            far_new = products("far", q)
            self._cross(out.first, out.last, alive, far[:, 0], far_new[:, 0], half, t0,
                        start[:, 0])
            if with_receiver:
                self._cross(out.output_first, out.output_last, alive, y_before, state[0][:, 0],
                            half, t0, start[:, 0])
            self._pass(passed, alive, far, far_new, level, sense, t0, start)
            out.high[alive] = np.maximum(out.high[alive], far_new[:, 0])
            out.low[alive] = np.minimum(out.low[alive], far_new[:, 0])
            far = far_new
            if probe:
                near_now, far_now = np.full(lanes, np.nan), np.full(lanes, np.nan)
                near_now[alive], far_now[alive] = z_new[:, 0], far_new[:, 0]
                trace.append((t1, near_now, far_now))

            # lanes that are over
            if step % COMPACT == 0:
                moving = sense != 0
                seen = np.all(~moving | np.isfinite(passed[alive]), axis=1)
                beyond = np.all(~moving | ((far - level) * sense >= 0), axis=1)
                found = first_only & np.isfinite(out.first[alive])
                done = (t1 >= stop) | (until & seen) | (settle & beyond & (t1 >= ends)) | found
                if done.any():
                    keep = ~done
                    alive = alive[keep]
                    before, delta, start, rate, ends = (before[keep], delta[keep], start[keep],
                                                        rate[keep], ends[keep])
                    level, sense, until, settle, stop = (level[keep], sense[keep], until[keep],
                                                         settle[keep], stop[keep])
                    first_only = first_only[keep]
                    q, u, miller, beta = q[keep], u[keep], miller[keep], beta[keep]
                    slope_old, vin_prev = slope_old[keep], vin_prev[keep]
                    z_old, z_older, far = z_old[keep], z_older[keep], far[keep]
                    z_oldest = z_oldest[keep]
                    net = {name: values[keep] for name, values in net.items()}
                    lane_net = lane_net[keep]
                    products = _Products(matrices, lane_net, len(self.networks))
                    if with_receiver:
                        state = [None if part is None else part[keep] for part in state]
        out.victim90, out.aggressor90 = passed[:, 0], passed[:, 1]
        back = np.argsort(order)
        for name in ("first", "last", "victim90", "aggressor90", "high", "low", "initial",
                     "output_first", "output_last"):
            setattr(out, name, getattr(out, name)[back])
        out.steps = step
        if probe:
            out.trace = (np.array([t for t, _, _ in trace]),
                         np.array([v for _, v, _ in trace])[:, back],
                         np.array([v for _, _, v in trace])[:, back])
        return out

    # NEWTON ON THE PORTS
    def _drivers(self, vin, z, slope, near_fixed, slopes: bool = True):
        """Both driver currents as u = alpha + beta dz/dt, with their slopes in z when
        `slopes` is set."""
        if not slopes:
            current, cs, cm = self.surface.terms(vin, z)
            return current + cm * slope, -(cs + cm - near_fixed), cm
        current, cs, cm = self.surface.terms(vin[None], np.stack([z, z + DELTA]))
        alpha = current + cm * slope
        beta = -(cs + cm - near_fixed)
        return (alpha[0], beta[0], (alpha[1] - alpha[0]) / DELTA, (beta[1] - beta[0]) / DELTA,
                cm[0])

    def _newton_drivers(self, z, vin, slope, a, c, alive, net):
        """Near-end voltages at the end of a step. Each driver's current depends on its own
        node alone, so one surface call per iteration gives both values and slopes, and
        every 2 x 2 system is solved in closed form. The iteration runs on ports x lanes,
        so that each port's row is contiguous."""
        P = np.ascontiguousarray(np.moveaxis(net["P"], 0, -1))     # ports x ports x lanes
        Q = np.ascontiguousarray(np.moveaxis(net["Q"], 0, -1))
        z, vin, slope, a, c, near_fixed = (np.ascontiguousarray(x.T) for x in (
            z, vin, slope, a, c, net["near_fixed"]))
        found = [np.empty(z.shape) for _ in range(4)]
        todo = np.arange(z.shape[1])

        # The slopes of the first iteration serve the later ones, which move z by well
        # under a millivolt, so each of those takes one surface call instead of two.
        for iteration in range(NEWTON):
            if iteration == 0:
                alpha, beta, dalpha, dbeta, cm = self._drivers(vin, z, slope, near_fixed)
            else:
                alpha, beta, cm = self._drivers(vin, z, slope, near_fixed, slopes=False)

            # u = alpha + beta (c + Q u)
            m11 = 1 - beta[0] * Q[0, 0]
            m12 = -beta[0] * Q[0, 1]
            m21 = -beta[1] * Q[1, 0]
            m22 = 1 - beta[1] * Q[1, 1]
            det = m11 * m22 - m12 * m21
            rhs = alpha + beta * c
            u0 = (m22 * rhs[0] - m12 * rhs[1]) / det
            u1 = (m11 * rhs[1] - m21 * rhs[0]) / det
            zdot0 = c[0] + Q[0, 0] * u0 + Q[0, 1] * u1
            zdot1 = c[1] + Q[1, 0] * u0 + Q[1, 1] * u1
            r0 = z[0] - a[0] - P[0, 0] * u0 - P[0, 1] * u1
            r1 = z[1] - a[1] - P[1, 0] * u0 - P[1, 1] * u1

            # du/dz_j = M^-1 e_j (dalpha_j + dbeta_j dz_j/dt)
            g0 = (dalpha[0] + dbeta[0] * zdot0) / det
            g1 = (dalpha[1] + dbeta[1] * zdot1) / det
            d00, d10, d01, d11 = m22 * g0, -m21 * g0, -m12 * g1, m11 * g1
            j11 = 1 - P[0, 0] * d00 - P[0, 1] * d10
            j12 = -P[0, 0] * d01 - P[0, 1] * d11
            j21 = -P[1, 0] * d00 - P[1, 1] * d10
            j22 = 1 - P[1, 0] * d01 - P[1, 1] * d11
            jdet = j11 * j22 - j12 * j21
            move0 = (j22 * r0 - j12 * r1) / jdet
            move1 = (j11 * r1 - j21 * r0) / jdet
            z = z - np.stack([move0, move1])

            # Lanes that have settled leave the iteration once they are a quarter of those
            # left, because taking them out costs a copy of every lane array.
            settled = np.maximum(np.abs(move0), np.abs(move1)) < TOLERANCE
            count = np.count_nonzero(settled)
            unsettled = todo[~settled]
            if count == len(todo) or 4 * count >= len(todo):
                u = np.stack([u0 - d00 * move0 - d01 * move1, u1 - d10 * move0 - d11 * move1])
                for store, value in zip(found, (z, u, cm, beta)):
                    store[:, todo[settled]] = value[:, settled]
                if count == len(todo):
                    return tuple(x.T for x in found)
                left = ~settled
                todo = todo[left]
                z, vin, slope, a, c, near_fixed, dalpha, dbeta, P, Q = (
                    x[..., left] for x in (z, vin, slope, a, c, near_fixed, dalpha, dbeta, P, Q))
        raise NotConverged(f"Newton did not settle in {NEWTON} iterations", alive[unsettled])

    def _newton_receivers(self, z, vin, slope, a, c, alive, state, net):
        """Near and far ends and both receiver outputs at the end of a step. The receiver's
        output has no load but its own, so (Cs + Cm) dy/dt = I + Cm dvin/dt, and its input
        gives up Cm (dvin/dt - dy/dt) at the far end; its output is carried by the
        trapezoid rule. Each lane iterates until its own move is below TOLERANCE and then
        leaves the iteration, so that its values do not depend on the other lanes of its
        batch. Its Jacobian is taken by differences and serves its steps after it until one
        needs more than REUSE iterations; a lane that does not settle on it takes a fresh
        one before it is refused."""
        h = self.step
        y_now, y_back, y_back2, y_rate, inverse, stale = state
        start = np.concatenate([z, 3 * (y_now - y_back) + y_back2], axis=1)
        every = {"vin": vin, "slope": slope, "a": a, "c": c, "P": net["P"], "Q": net["Q"],
                 "near_fixed": net["near_fixed"], "y_now": y_now, "y_rate": y_rate}
        eye = np.eye(4)

        def subset(lanes, keep):
            return {name: values[keep] for name, values in lanes.items()}

        def drivers(z, lanes):
            current, cs, cm = self.surface.terms(lanes["vin"], z)
            return current + cm * lanes["slope"], -(cs + cm - lanes["near_fixed"]), cm

        def receivers(zf, y):
            """(alpha, beta) of the far ends, the receivers' current and Cm, and Cs + Cm."""
            rcurrent, rcs, rcm = self.receiver.terms(zf, y)
            total = rcs + rcm
            beta = -rcm * rcs / total
            if self.ground is not None:
                beta = beta - self.ground(zf)
            return rcm * rcurrent / total, beta, rcurrent, rcm, total

        def assemble(w, alpha, beta, rcurrent, rcm, total, lanes):
            P, Q, c = lanes["P"], lanes["Q"], lanes["c"]
            system = eye - beta[..., :, None] * Q
            u = np.linalg.solve(system, (alpha + beta * c)[..., None])[..., 0]
            zdot = c + np.einsum("...lq,lpq->...lp", u, Q)
            rate = (rcurrent + rcm * zdot[..., 2:]) / total
            return np.concatenate([
                w[..., :4] - lanes["a"] - np.einsum("...lq,lpq->...lp", u, P),
                w[..., 4:] - lanes["y_now"] - h / 2 * (lanes["y_rate"] + rate)], axis=-1)

        def residual(w, lanes):
            da, db, cm = drivers(w[:, :2], lanes)
            ra, rb, rcurrent, rcm, total = receivers(w[:, 2:4], w[:, 4:])
            beta = np.concatenate([db, rb], axis=1)
            r = assemble(w, np.concatenate([da, ra], axis=1), beta, rcurrent, rcm, total, lanes)
            return r, cm, beta

        def jacobian(w, lanes):
            """The inverse Jacobian at w. Each driver depends on its own near end only, and
            each receiver on its own far end and output, so three surface calls of each
            kind give every column."""
            da, db, _ = drivers(w[:, :2], lanes)
            ra, rb, rcurrent, rcm, total = receivers(w[:, 2:4], w[:, 4:])
            da1, db1, _ = drivers(w[:, :2] + DELTA, lanes)
            far = receivers(w[:, 2:4] + DELTA, w[:, 4:])
            out = receivers(w[:, 2:4], w[:, 4:] + DELTA)
            base = (np.c_[da, ra], np.c_[db, rb], rcurrent, rcm, total)
            trials = [tuple(part.copy() for part in base) for _ in range(7)]
            points = np.broadcast_to(w, (7,) + w.shape).copy()
            for port in range(2):
                alpha, beta = trials[1 + port][:2]
                alpha[:, port], beta[:, port] = da1[:, port], db1[:, port]
                for row, moved in ((3 + port, far), (5 + port, out)):
                    alpha, beta, current, miller, both = trials[row]
                    alpha[:, 2 + port], beta[:, 2 + port] = moved[0][:, port], moved[1][:, port]
                    current[:, port], miller[:, port] = moved[2][:, port], moved[3][:, port]
                    both[:, port] = moved[4][:, port]
            for k in range(6):
                points[1 + k][:, k] += DELTA
            r = assemble(points, *(np.stack([trial[i] for trial in trials]) for i in range(5)),
                         lanes)
            return np.linalg.inv(np.moveaxis((r[1:] - r[0]) / DELTA, 0, -1))

        count = len(start)
        fresh = np.ones(count, bool) if inverse is None else stale.copy()
        if inverse is None:
            inverse = jacobian(start, every)
        elif fresh.any():
            lanes = np.flatnonzero(fresh)
            inverse = inverse.copy()
            inverse[lanes] = jacobian(start[lanes], subset(every, lanes))
        w_out, cm_out = start.copy(), np.empty((count, 2))
        beta_out, taken = np.empty((count, 4)), np.zeros(count, int)
        todo = np.arange(count)
        while True:
            lanes = every if len(todo) == count else subset(every, todo)
            w, jac = start[todo], inverse[todo]
            r, cm, beta = residual(w, lanes)
            for iteration in range(1, NEWTON + 1):
                move = np.einsum("...pq,...q->...p", jac, r)
                w = w - move
                done = np.abs(move).max(axis=1) < TOLERANCE
                if done.any():
                    ended = todo[done]
                    w_out[ended], cm_out[ended], beta_out[ended] = w[done], cm[done], beta[done]
                    taken[ended] = iteration
                    if done.all():
                        todo = todo[:0]
                        break
                    keep = ~done
                    todo, w, jac = todo[keep], w[keep], jac[keep]
                    lanes = subset(lanes, keep)
                r, cm, beta = residual(w, lanes)
            if not len(todo):
                break
            if fresh[todo].any():
                worst = todo[fresh[todo]]
                raise NotConverged(f"Newton did not settle in {NEWTON} iterations", alive[worst])
            inverse[todo] = jacobian(start[todo], subset(every, todo))
            fresh[todo] = True

        # the settled lanes' currents and output slopes, from their own equations
        u = np.einsum("lpq,lq->lp", net["P_inv"], w_out[:, :4] - a)
        zdot = c + np.einsum("lq,lpq->lp", u, net["Q"])
        _, _, rcurrent, rcm, total = receivers(w_out[:, 2:4], w_out[:, 4:])
        rate = (rcurrent + rcm * zdot[:, 2:]) / total
        return (w_out[:, :4], u, cm_out, beta_out,
                [w_out[:, 4:], y_now, y_back, rate, inverse, taken > REUSE])

    # MEASUREMENTS
    def _cross(self, firsts, lasts, alive, before, after, level, t0, start):
        """First and last pass of `level` in either direction after each lane's start, into
        `firsts` and `lasts`."""
        s0, s1 = before - level, after - level
        hit = (s0 >= 0) != (s1 >= 0)
        if not hit.any():
            return
        time = t0 + self.step * s0 / np.where(hit, s0 - s1, 1.0)
        hit &= time > start
        lanes = alive[hit]
        first = firsts[lanes]
        firsts[lanes] = np.where(np.isnan(first), time[hit], first)
        lasts[lanes] = time[hit]

    def _pass(self, passed, alive, before, after, level, sense, t0, start):
        """First pass of each line's 90 % level in its own direction after its start."""
        s0, s1 = (before - level) * sense, (after - level) * sense
        hit = (s0 < 0) & (s1 >= 0)
        if not hit.any():
            return
        time = t0 + self.step * s0 / np.where(hit, s0 - s1, 1.0)
        hit &= (time > start) & np.isnan(passed[alive])
        rows, cols = np.nonzero(hit)
        passed[alive[rows], cols] = time[rows, cols]

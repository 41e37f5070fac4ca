"""Driver forms: the output current of a cell's output stage as a current source
I(Vin, Vout) with output and Miller capacitance, sampled along the whole output edges of
the fit points.

At every sample of a fit point's waveform the load current io = C_load dVout/dt is known,
and so is the input slope (a straight ramp). The form says
    io = I(vin, vout) - Cs(vin, vout) dvout/dt + Cm(vin, vout) (dvin/dt - dvout/dt)
and its parameters are fitted to all samples of all fit points at once. Forms:

  spline      the pilot's: I as a tensor cubic B-spline over the (vin, vout) plane,
              constant Cs and Cm, linear least squares (no physical prior)
  phys        I = Ip - In, each a transistor current with a smooth overdrive
              (subthreshold to strong inversion), alpha-power saturation current,
              a saturation voltage, channel-length modulation and DIBL; constant Cs, Cm;
              fitted with lmfit. Signs and monotonicity in vin and vout hold by
              construction, between the paths too. An output pushed past a rail
              exchanges the source and drain of the network whose vds turns negative,
              so its gate drive grows with the excursion as in the transistor.
  phys-caps   phys, with Cs and Cm each a constant plus a part of each transistor's
              channel charge that is present while it is on and in its linear region.
  phys-caps-timed-vt
              phys-caps, then its Miller capacitances and both thresholds refitted with
              lmfit to the fit points' own measured delays and slews (the same 8 points;
              the sweep's other points are not used), to its own tolerance.
  phys-caps-timed
              the same refit of the Miller capacitances, thresholds, slope factors and
              DIBL.
  phys-caps-timed-all
              the same refit of every parameter but the saturation shape and the
              channel-length modulation.
  phys-caps-timed-self
              phys-caps-timed with the self capacitances refitted too.
  phys-spline phys, plus a tensor B-spline correction of I fitted to what phys leaves
              of the load current (same knots and penalty as spline).
  phys-caps-sample-weight
              phys-caps with each sample weighed by its own current instead of its
              edge's largest (see samples()).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

PHI_T = 0.02585          # thermal voltage at 300 K, V; scaled by the fitted slope factor n
C_REF = 5e-15            # F: weight of dvout/dt in each edge's sample weight (see samples())
FORMS = ("spline", "phys", "phys-caps", "phys-caps-timed-vt", "phys-caps-timed",
         "phys-caps-timed-all", "phys-caps-timed-self", "phys-spline", "phys-caps-sample-weight")
SAMPLE_FLOOR = 0.05      # phys-caps-sample-weight: a sample's weight is capped at 1 / (this x edge peak)
# The timed refit leaves the self capacitances (cs, csn, csp) at the sample fit's values,
# which the load current measures. The eight points' delays and slews hardly see them, and
# refitted they drift along a nearly flat valley to their bound of zero.
_CAPS_VT = ("cm", "cmn", "cmp", "n_vt", "p_vt")
_SLOPE = ("n_eta", "p_eta", "n_n", "p_n")
TIMED = {"phys-caps-timed-vt": _CAPS_VT,
         "phys-caps-timed": _CAPS_VT + _SLOPE,
         "phys-caps-timed-self": _CAPS_VT + ("cs", "csn", "csp") + _SLOPE,
         "phys-caps-timed-all": _CAPS_VT + _SLOPE + ("n_a", "p_a", "n_kv", "p_kv", "n_k", "p_k")}
TIMED_STEPS = 1500
REFIT_COUNT = 60         # residual evaluations of the timed refit, Jacobians not counted
REFIT_TOL = 1e-10        # its ftol, xtol and gtol
REFIT_STEP = 1e-3        # its difference step, relative to max(1, |parameter|)


def _softplus(x):
    # log(1 + exp(x)) without overflow; numpy's logaddexp is several times slower
    return np.maximum(x, 0.0) + np.log1p(np.exp(-np.abs(x)))


def device(vgs, vds, p: dict, pre: str, region: bool = False):
    """Drain current of one network (n or p), >= 0 for vds >= 0, 0 at vds = 0; with
    region, also its (on, linear) factors in [0, 1]: gate above threshold, drain below
    saturation."""
    nphi = p[pre + "n"] * PHI_T
    vov = 2 * nphi * _softplus((vgs - p[pre + "vt"] + p[pre + "eta"] * vds) / (2 * nphi))

    # powers as exp and log, which numpy vectorises and pow it does not; a zero base
    # gives log -inf and so a zero power, as pow does
    with np.errstate(divide="ignore"):
        power = p[pre + "a"] * np.log(vov)
        idsat = p[pre + "k"] * np.exp(power)
        vdsat = p[pre + "kv"] * np.exp(power / 2) + 0.02
        u = vds / vdsat
        m = p[pre + "m"]
        f = u * np.exp(-np.log1p(np.exp(m * np.log(np.abs(u)))) / m)
    i = idsat * f * (1 + p[pre + "lam"] * np.abs(vds))
    if not region:
        return i
    on = 1 / (1 + np.exp(-(vgs - p[pre + "vt"]) / (2 * nphi)))
    lin = 1 / (1 + u * u)
    return i, on, lin


def channel(vgs, vds, p: dict, pre: str, region: bool = False):
    """device() with source and drain exchanged where vds < 0, as in the transistor: the
    current there is -device(vgs - vds, -vds), and the region factors are those of the
    exchanged terminals."""
    vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
    back = vds < 0
    sign = 1.0 - 2.0 * back
    out = device(vgs - vds * back, np.abs(vds), p, pre, region)
    if not region:
        return sign * out
    i, on, lin = out
    return sign * i, on, lin


def _with_mirror(x, v: float) -> np.ndarray:
    """x and v - x stacked on a first axis."""
    out = np.empty((2,) + x.shape)
    out[0] = x
    np.subtract(v, x, out=out[1])
    return out


def _both(p: dict, ndim: int) -> dict:
    """The n and p parameters of device() stacked on a first axis of two, shaped to
    broadcast against arrays of `ndim` axes whose last axis may hold one value a lane."""
    both = {}
    for name in PHYS_PARAMS:
        pair = np.stack(np.broadcast_arrays(np.asarray(p["n_" + name], float),
                                            np.asarray(p["p_" + name], float)))
        both[name] = pair.reshape((2,) + (1,) * (ndim + 1 - pair.ndim) + pair.shape[1:])
    return both


# name: (start, min, max); k in A, vt in V, capacitances in fF
PHYS_PARAMS = {
    "k": (3e-3, 1e-5, 0.1), "vt": (0.5, 0.1, 1.2), "a": (1.3, 0.8, 2.2),
    "kv": (0.8, 0.05, 3.0), "lam": (0.05, 0.0, 1.0), "m": (2.0, 0.7, 6.0),
    "n": (1.4, 1.0, 2.5), "eta": (0.02, 0.0, 0.3),
}
CAP_PARAMS = {"cs": (1.0, 0.0, 50.0), "cm": (3.0, 0.0, 50.0)}
REGION_CAP_PARAMS = {"cmn": (0.5, 0.0, 50.0), "cmp": (0.5, 0.0, 50.0),
                     "csn": (0.5, 0.0, 50.0), "csp": (0.5, 0.0, 50.0)}


@dataclass
class Surface:
    """A fitted form: output current and capacitances as functions of (vin, vout)."""
    form: str
    vdd: float
    params: dict = field(default_factory=dict)
    spline: dict | None = None       # knots and coefficients of the spline form
    _stacked: tuple | None = field(default=None, init=False, repr=False, compare=False)

    def current(self, vi, vo):
        return self.terms(vi, vo)[0]

    def caps(self, vi, vo):
        return self.terms(vi, vo)[1:]

    def terms(self, vi, vo):
        """(I, Cs, Cm) at (vin, vout): output current in A, capacitances in F."""
        p, v = self.params, self.vdd
        if self.form.startswith("phys-caps"):
            # both networks in one call of channel(), n first, to halve the array calls
            vi, vo = np.broadcast_arrays(vi, vo)
            i, on, lin = channel(_with_mirror(vi, v), _with_mirror(vo, v),
                                 self._both(vo.ndim), "", True)
            share = on * lin
            cm = p["cm"] * 1e-15 + 1e-15 * (p["cmn"] * share[0] + p["cmp"] * share[1])
            cs = p["cs"] * 1e-15 + 1e-15 * (p["csn"] * share[0] + p["csp"] * share[1])
            return i[1] - i[0], cs, cm
        shape = np.shape(vo)
        cs = np.full(shape, p["cs"] * 1e-15)
        cm = np.full(shape, p["cm"] * 1e-15)
        if self.form == "spline":
            return _spline_eval(self.spline, vi, vo), cs, cm
        i = channel(v - vi, v - vo, p, "p_") - channel(vi, vo, p, "n_")
        if self.form == "phys-spline":
            i = i + _spline_eval(self.spline, vi, vo)
        return i, cs, cm

    def _both(self, ndim: int) -> dict:
        """_both() of the current parameters, kept while the dict and each of its values
        are the same objects, so that a parameter set in place is seen too."""
        p = self.params
        kept = self._stacked
        if (kept is None or kept[0] is not p or len(kept[1]) != len(p)
                or any(p.get(name) is not value for name, value in kept[1].items())):
            kept = self._stacked = (p, dict(p), {})
        held = kept[2]
        if ndim not in held:
            held[ndim] = _both(self.params, ndim)
        return held[ndim]

    def lanes(self, idx) -> "Surface":
        """The surface of lanes idx, where a parameter may hold one value a lane."""
        params = {k: (v[idx] if np.ndim(v) else v) for k, v in self.params.items()}
        return Surface(self.form, self.vdd, params, self.spline)

    def to_json(self) -> dict:
        return {"form": self.form, "vdd": self.vdd, "params": self.params, "spline": self.spline}

    @classmethod
    def from_json(cls, d: dict) -> "Surface":
        return cls(d["form"], d["vdd"], d["params"], d.get("spline"))


# ---- samples ---------------------------------------------------------------------

def samples(edges: list[dict], vdd: float, c_ref: float = C_REF,
            per_sample: bool = False) -> np.ndarray:
    """Rows (vi, vo, dvi, dvo, io, weight) from fit-point edges. Each edge is a dict with
    slew, load, rising (input direction) and wave {t, vi, vo, io}. dvo = io / load; dvi is
    the ramp's slope inside the ramp. Each edge's samples weigh 1 / max |(load + c_ref) dvo|
    so that a light load's edge counts as much as a heavy one's; with per_sample, each
    sample weighs 1 / |(load + c_ref) dvo| at that sample, at most 1 / (SAMPLE_FLOOR x the
    edge's largest)."""
    rows = []
    for e in edges:
        w = e["wave"]
        t = np.asarray(w["t"]); vi = np.asarray(w["vi"]); vo = np.asarray(w["vo"])
        io = np.asarray(w["io"])
        if not (len(t) == len(vi) == len(vo) == len(io)) or len(t) < 10:
            raise ValueError("garbled waveform")
        ramp = e["slew"] / 0.6
        slope = (vdd / ramp) * (1 if e["rising"] else -1)
        dvi = np.where((t > 0) & (t < ramp), slope, 0.0)
        dvo = io / e["load"]
        q = np.abs((e["load"] + c_ref) * dvo)
        weight = 1 / np.maximum(q, SAMPLE_FLOOR * q.max()) if per_sample else np.full(len(t), 1 / q.max())
        rows.append(np.c_[vi, vo, dvi, dvo, io, weight])
    return np.vstack(rows)


# ---- fitting ---------------------------------------------------------------------

def fit(edges: list[dict], vdd: float, form: str, c_ref: float = C_REF) -> tuple[Surface, float, dict]:
    """Fit a form to the samples of the given edges; returns the surface, the weighted rms
    residual as a share of the largest load current, and how each lmfit pass stopped.
    numpy's BLAS runs one thread here, because its summation order, which follows the
    thread count, otherwise decides where an iterative fit stops."""
    from threadpoolctl import threadpool_limits
    if form not in FORMS:
        raise ValueError(f"unknown driver form {form!r}")
    with threadpool_limits(limits=1):
        D = samples(edges, vdd, c_ref, per_sample=form == "phys-caps-sample-weight")
        if form == "spline":
            surf, rms = _fit_spline(D, vdd)
            return surf, rms, {}
        if form in TIMED:
            surf, rms, first = _fit_phys(D, vdd, "phys-caps")
            surf, refit = _refit_timing(surf, edges, form)
            return surf, rms, {"samples": first, "timing": refit}
        if form == "phys-spline":
            return _fit_phys_spline(D, vdd)
        surf, rms, first = _fit_phys(D, vdd, form)
        return surf, rms, {"samples": first}


def timing_residuals(surf: Surface, edges: list[dict], names) -> callable:
    """residuals(sets): for each row of parameter values (names, in order) on top of surf,
    the fit edges' 50 % delay and 20-80 % slew errors as multiples of max(5 %, 2 ps), one
    row per set. Every set runs in one batch of lanes. A set that cannot finish an edge
    counts 50 on every edge of that input direction."""
    base = dict(surf.params)
    groups = {}
    for e in edges:
        groups.setdefault(e["rising"], []).append(e)

    def residuals(sets):
        sets = np.atleast_2d(np.asarray(sets, float))
        rows = []
        for rising, group in groups.items():
            count = len(group)
            lanes = {n: np.repeat(sets[:, j], count) for j, n in enumerate(names)}
            trial = Surface(surf.form, surf.vdd, {**base, **lanes})
            slews = np.tile([e["slew"] for e in group], len(sets))
            loads = np.tile([e["load"] for e in group], len(sets))
            x = simulate(trial, rising, slews, loads, n_steps=TIMED_STEPS, strict=False)
            x = x.reshape(len(sets), count, 9)
            meas = np.array([[e["cross"][q] for q in ("20", "50", "80")] for e in group])
            delay, slew = x[:, :, 4], x[:, :, 7] - x[:, :, 1]
            md, ms = meas[:, 1], meas[:, 2] - meas[:, 0]
            r = np.concatenate([(delay - md) / np.maximum(0.05 * np.abs(md), 2e-12),
                                (slew - ms) / np.maximum(0.05 * np.abs(ms), 2e-12)], axis=1)
            r[~np.isfinite(r).all(axis=1)] = 50.0
            rows.append(r)
        return np.concatenate(rows, axis=1)

    return residuals


def timing_jacobian(residuals, x, lower, upper) -> np.ndarray:
    """d residuals / d x by central differences of REFIT_STEP x max(1, |x|), one-sided
    where a step would leave the bounds; one column per parameter."""
    x = np.asarray(x, float)
    h = REFIT_STEP * np.maximum(1.0, np.abs(x))
    up, down = np.minimum(x + h, upper), np.maximum(x - h, lower)
    sets = []
    for j in range(len(x)):
        for v in (up[j], down[j]):
            trial = x.copy()
            trial[j] = v
            sets.append(trial)
    r = residuals(np.array(sets))
    return np.stack([(r[2 * j] - r[2 * j + 1]) / (up[j] - down[j]) for j in range(len(x))],
                    axis=1)


def _refit_timing(surf: Surface, edges: list[dict], form: str) -> tuple[Surface, dict]:
    """Refit the form's TIMED parameters to the fit edges' measured delays and slews
    (timing_residuals). Capacitances stay >= 0, thresholds within 0.1 V of the current
    fit, other parameters within their PHYS_PARAMS range. The fitted surface must finish
    every fit edge, or the fit raises. Returns the surface and how the refit stopped."""
    import lmfit
    names = TIMED[form]
    pars = lmfit.Parameters()
    for n in names:
        v = surf.params[n]
        if n.endswith("vt"):
            pars.add(n, v, min=v - 0.1, max=v + 0.1)
        elif n[0] == "c":
            pars.add(n, v, min=0.0, max=3 * v + 2)
        else:
            lo, hi = PHYS_PARAMS[n[2:]][1:]
            pars.add(n, v, min=lo, max=hi)
    lower = np.array([pars[n].min for n in names])
    upper = np.array([pars[n].max for n in names])
    residuals = timing_residuals(Surface(form, surf.vdd, dict(surf.params)), edges, names)

    def resid(p):
        return residuals([p[n].value for n in names])[0]

    def jacobian(p):
        return timing_jacobian(residuals, [p[n].value for n in names], lower, upper)

    out = lmfit.minimize(resid, pars, method="least_squares", Dfun=jacobian,
                         max_nfev=REFIT_COUNT, ftol=REFIT_TOL, xtol=REFIT_TOL, gtol=REFIT_TOL)
    fitted = Surface(form, surf.vdd, {**surf.params,
                                      **{k: float(v.value) for k, v in out.params.items()}})
    for rising in (True, False):    # raises if the fitted surface leaves an edge unfinished
        group = [e for e in edges if e["rising"] == rising]
        if group:
            simulate(fitted, rising, [e["slew"] for e in group], [e["load"] for e in group],
                     n_steps=TIMED_STEPS)
    stop = {"evaluations": int(out.nfev), "stopped": "tolerance" if out.success else "count",
            "message": str(out.message), "cost": float(np.sum(resid(out.params) ** 2) / 2)}
    return fitted, stop


def _fit_phys(D, vdd, form):
    import lmfit
    vi, vo, dvi, dvo, io, w = D.T
    scale = np.abs(io).max()
    w = w / w.mean()
    pars = lmfit.Parameters()
    for pre, vt in (("n_", 0.45), ("p_", 0.6)):
        for k, (v0, lo, hi) in PHYS_PARAMS.items():
            pars.add(pre + k, vt if k == "vt" else v0, min=lo, max=hi)
    for k, (v0, lo, hi) in CAP_PARAMS.items():
        pars.add(k, v0, min=lo, max=hi)
    if form.startswith("phys-caps"):
        for k, (v0, lo, hi) in REGION_CAP_PARAMS.items():
            pars.add(k, v0, min=lo, max=hi)
    surf = Surface(form, vdd)

    def resid(p):
        surf.params = p.valuesdict()
        i, cs, cm = surf.terms(vi, vo)
        return w * (i - cs * dvo + cm * (dvi - dvo) - io) / scale

    out = lmfit.minimize(resid, pars, method="least_squares")
    if not out.success:
        raise RuntimeError(f"driver fit ({form}) did not converge: {out.message}")
    surf.params = {k: float(v.value) for k, v in out.params.items()}
    r = resid(out.params)
    stop = {"evaluations": int(out.nfev), "stopped": "tolerance", "message": str(out.message)}
    return surf, float(np.sqrt(np.mean(r ** 2))), stop


SPLINE_KNOTS, SPLINE_LAMBDA = 8, 1e-4
DEG = 3


def _knots(n, lo, hi):
    return np.r_[[lo] * DEG, np.linspace(lo, hi, n), [hi] * DEG]


def _basis(x, kn):
    from scipy.interpolate import BSpline
    return BSpline.design_matrix(np.clip(x, kn[0], kn[-1] - 1e-12), kn, DEG).toarray()


def _spline_eval(sp, vi, vo):
    ki, ko = np.asarray(sp["ki"]), np.asarray(sp["ko"])
    c = np.asarray(sp["coef"])
    vi = np.broadcast_to(np.asarray(vi, float), np.shape(vo)).ravel()
    vo_ = np.asarray(vo, float).ravel()
    return np.einsum("ni,ij,nj->n", _basis(vi, ki), c, _basis(vo_, ko)).reshape(np.shape(vo))


def _spline_lstsq(vi, vo, target, weight, vdd, penalty, extra=None):
    """Least squares of a tensor B-spline over (vi, vo), vout spanning the rails +-0.5 V,
    with `penalty` on its second differences, plus the columns of `extra` unpenalised;
    returns (spline, extra coefficients, fitted values)."""
    ki, ko = _knots(SPLINE_KNOTS, 0.0, vdd), _knots(SPLINE_KNOTS, -0.5, vdd + 0.5)
    nb = len(ki) - DEG - 1
    Bi, Bo = _basis(vi, ki), _basis(vo, ko)
    X = (Bi[:, :, None] * Bo[:, None, :]).reshape(len(vi), -1)
    n_extra = 0 if extra is None else extra.shape[1]
    if n_extra:
        X = np.c_[X, extra]
    I = np.eye(nb); D2 = np.diff(I, 2, axis=0)
    P = np.vstack([np.kron(D2, I), np.kron(I, D2)])
    P = np.c_[P, np.zeros((len(P), n_extra))]
    A = np.vstack([weight[:, None] * X, math.sqrt(penalty) * P])
    b = np.r_[weight * target, np.zeros(len(P))]
    cn = np.linalg.norm(A, axis=0); cn[cn == 0] = 1
    sol = np.linalg.lstsq(A / cn, b, rcond=None)[0] / cn
    spline = {"ki": ki.tolist(), "ko": ko.tolist(),
              "coef": sol[:nb * nb].reshape(nb, nb).tolist()}
    return spline, sol[nb * nb:], X @ sol


def _fit_spline(D, vdd):
    """The pilot's trajectory-sampled form: constant Cs and Cm, unweighted samples."""
    vi, vo, dvi, dvo, io, w = D.T
    scale = np.abs(io).max()
    extra = np.c_[-dvo * 1e-15, (dvi - dvo) * 1e-15] / scale
    # the pilot penalised the coefficients in amperes: SPLINE_LAMBDA x scale^2 on them in
    # units of the largest current
    spline, caps, fitted = _spline_lstsq(vi, vo, io / scale, np.ones(len(io)), vdd,
                                         SPLINE_LAMBDA * scale ** 2, extra)
    spline["coef"] = (np.asarray(spline["coef"]) * scale).tolist()
    surf = Surface("spline", vdd, {"cs": float(caps[0]), "cm": float(caps[1])}, spline)
    r = fitted - io / scale
    return surf, float(np.sqrt(np.mean(r ** 2)))


def _fit_phys_spline(D, vdd):
    """phys, then a spline over what it leaves of the load current, with phys's weights."""
    surf, _, first = _fit_phys(D, vdd, "phys")
    vi, vo, dvi, dvo, io, w = D.T
    i, cs, cm = surf.terms(vi, vo)
    left = io - (i - cs * dvo + cm * (dvi - dvo))
    scale = np.abs(io).max()
    w = w / w.mean()
    spline, _, fitted = _spline_lstsq(vi, vo, left / scale, w, vdd, SPLINE_LAMBDA * scale ** 2)
    spline["coef"] = (np.asarray(spline["coef"]) * scale).tolist()
    surf = Surface("phys-spline", vdd, surf.params, spline)
    r = w * (fitted - left / scale)
    return surf, float(np.sqrt(np.mean(r ** 2))), {"samples": first}


# ---- simulation ------------------------------------------------------------------

N_STEPS = 4000
FRACTIONS = np.arange(1, 10) / 10


def simulate(surf: Surface, rising_input: bool, slews, loads, n_steps: int = N_STEPS,
             strict: bool = True):
    """Output crossings at 10 %..90 % of the swing, in s after the input's 50 % point,
    for each (slew, load): the input ramps rail to rail in slew/0.6, the output starts at
    the other rail and obeys (C_load + Cs + Cm) dvo/dt = I + Cm dvi/dt. A point whose
    edge does not finish is run again over twice the time, up to 6 times; then it raises,
    or with strict False its crossings stay nan. Each step is the linearised trapezoid
    rule (second order, A-stable) about the input at the middle of the step."""
    slews = np.atleast_1d(np.asarray(slews, float))
    loads = np.atleast_1d(np.asarray(loads, float))
    slews, loads = np.broadcast_arrays(slews, loads)
    out = np.full(slews.shape + (9,), np.nan)
    imax = np.abs(surf.current(np.full(slews.shape, surf.vdd if rising_input else 0.0),
                               np.full(slews.shape, surf.vdd / 2)))
    imax = np.where(imax > 0, imax, 1e-3)
    span = slews / 0.6 + 4 * (loads + 20e-15) * surf.vdd / imax + 20e-12
    todo = np.ones(slews.shape, bool)
    for _ in range(7):
        idx = np.nonzero(todo)[0]
        if not len(idx):
            break
        out[idx] = _integrate(surf.lanes(idx), rising_input, slews[idx], loads[idx], span[idx],
                              n_steps)
        todo = np.isnan(out).any(axis=1)
        span = span * 2
    if todo.any() and strict:
        bad = [(float(s), float(c)) for s, c in zip(slews[todo], loads[todo])]
        raise RuntimeError(f"driver simulation did not finish the edge at (slew, load) {bad[:3]}")
    return out


def _integrate(surf, rising_input, slews, loads, span, n_steps):
    v = surf.vdd
    T = slews / 0.6
    dt = span / n_steps
    lanes = len(slews)
    vo = np.full(lanes, v if rising_input else 0.0)
    sgn = 1.0 if rising_input else -1.0
    targets = (v * (1 - FRACTIONS)) if rising_input else (v * FRACTIONS)
    out = np.full((lanes, 9), np.nan)
    h = 2e-3

    # the rate at vo, vo + h and vo - h in one call of the surface
    triple = surf.lanes(np.tile(np.arange(lanes), 3))
    loads3 = np.tile(loads, 3)
    shifts = np.repeat([0.0, h, -h], lanes)
    for k in range(1, n_steps + 1):
        t = (k - 0.5) * dt
        x = np.clip(t / T, 0, 1)
        vin = x * v if rising_input else (1 - x) * v
        dvin = np.where(t <= T, sgn * v / T, 0.0)
        i, cs, cm = triple.terms(np.tile(vin, 3), np.tile(vo, 3) + shifts)
        rate = (i + cm * np.tile(dvin, 3)) / (loads3 + cs + cm)
        f = rate[:lanes]
        df = (rate[lanes:2 * lanes] - rate[2 * lanes:]) / (2 * h)
        vn = vo + dt * f / (1 - 0.5 * dt * np.minimum(df, 0))   # linearised trapezoid

        if rising_input:
            hit = (vo[:, None] > targets) & (vn[:, None] <= targets)
        else:
            hit = (vo[:, None] < targets) & (vn[:, None] >= targets)
        hit &= np.isnan(out)
        if hit.any():
            rows, cols = np.nonzero(hit)
            fr = (vo[rows] - targets[cols]) / (vo[rows] - vn[rows])
            out[rows, cols] = (k - 1) * dt[rows] + fr * dt[rows]
            if not np.isnan(out).any():
                break
        vo = vn
    return out - (T / 2)[:, None]

import numpy as np
from scipy.optimize import brentq
from acxpi.coupled.circuit import Pi
from acxpi.coupled.response import step
from acxpi.coupled.transfer import (TwoPole, coupling_form, exact_poles, victim_form,
                                    victim_moments)

CL = 16.45e-15
NETS = {"local": (44.6, 1.40e-15, 5.27e-15), "global": (313.3, 51.65e-15, 216.62e-15)}


def exact_step(pi, rv, ra):
    pairs = exact_poles(pi, rv, ra, "victim")
    return lambda t: sum((r / p * (np.exp(p * t) - 1)).real for p, r in pairs)


def half(response):
    return brentq(lambda t: response(t) - 0.5, 1e-15, 1e-10, xtol=1e-20) * 1e12


# fraction 0.2 on the local net
pi = Pi(44.6, 1.40e-15, 0.2 * 5.27e-15, CL)
m0, m1, m2, m3 = victim_moments(pi, 396, 189)
det = m1 * m1 - m0 * m2
a1, a2 = (m0 * m3 - m1 * m2) / det, (m2 * m2 - m1 * m3) / det
rejected = TwoPole(m0, m1 + a1 * m0, a1, a2)
chosen = victim_form(pi, 396, 189)
print("four-moment a1, a2, poles:", a1, a2, rejected.poles())
print("chosen:", chosen.origin, chosen.poles())
p1, p2 = (p.real for p in rejected.poles())
unstable = lambda t: m0 + sum((m0 + rejected.n1 * p) / (a2 * p * (p - q)) * np.exp(p * t)
                              for p, q in ((p1, p2), (p2, p1)))
print("step 50 % (ps): exact", half(exact_step(pi, 396, 189)),
      "chosen", half(lambda t: float(step(chosen, t))), "four-moment", half(unstable))

# replaced forms over the parallel fraction
fractions = np.round(np.arange(0, 1.001, 0.01), 2)
for name, (r, cg, cc) in NETS.items():
    for edge in (396, 918):
        for held in (189, 591):
            pis = [Pi(r, cg, f * cc, CL) for f in fractions]
            vic = [f for f, p in zip(fractions, pis)
                   if victim_form(p, edge, held).origin != "matched"]
            agg = [f for f, p in zip(fractions, pis)
                   if coupling_form(p, held, edge).origin != "matched"]
            moments = [victim_moments(p, edge, held, 3) for p in pis]
            negative = [f for f, m in zip(fractions, moments) if m[1] ** 2 - m[0] * m[2] < 0]
            print(name, edge, held, "H_vv replaced", vic[0], "to", vic[-1], len(vic),
                  "times, H_va replaced", len(agg), "times, m1^2 - m0 m2 < 0 from",
                  negative[0])

# largest residue terms against the two slowest poles
pi = Pi(44.6, 1.40e-15, 0.02 * 5.27e-15, CL)
pairs = exact_poles(pi, 396, 591, "victim")
print("poles, |r/p|:", [(p.real, abs(r / p)) for p, r in pairs])
t = np.linspace(0, 100e-12, 20001)
exact = exact_step(pi, 396, 591)(t)
m0, m1 = victim_moments(pi, 396, 591, 2)
q1, q2 = pairs[0][0], pairs[1][0]
a1 = float(-(1 / q1 + 1 / q2).real)
slowest = TwoPole(m0, m1 + a1 * m0, a1, float((1 / (q1 * q2)).real))
for label, form in (("residue", victim_form(pi, 396, 591)), ("slowest", slowest)):
    print(label, "worst step error (VDD):", np.abs(step(form, t) - exact).max())

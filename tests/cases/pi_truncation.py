"""Prints the coupled-pi noise peaks: exact, truncated two-pole and moment-matched two-pole.

    .venv/bin/python tests/cases/pi_truncation.py
"""
import numpy as np
from numpy.polynomial import polynomial as P

RD, R = 200.0, 300.0         # ohm
CG, CC = 0.150, 0.200        # pF, so every time constant is in ps


# STAGE-1 PI
def circuit():
    """Nodes: aggressor near, aggressor far, victim near, victim far."""
    G = np.zeros((4, 4))
    C = np.zeros((4, 4))
    for near, far in ((0, 1), (2, 3)):
        G[near, near] += 1 / RD
        G[[near, far], [near, far]] += 1 / R
        G[[near, far], [far, near]] -= 1 / R
        C[[near, far], [near, far]] += CG / 2
    for aggressor, victim in ((0, 2), (1, 3)):
        C[[aggressor, victim], [aggressor, victim]] += CC / 2
        C[[aggressor, victim], [victim, aggressor]] -= CC / 2
    B = np.array([1 / RD, 0, 0, 0])
    return G, C, B


def moments(G, C, B, count):
    x = np.linalg.solve(G, B)
    found = [x[3]]
    for _ in range(count - 1):
        x = -np.linalg.solve(G, C @ x)
        found.append(x[3])
    return np.array(found)


# STEP RESPONSE
def step_peak(numerator, denominator):
    """Peak of the step response of N(s)/D(s), ascending coefficients, distinct poles."""
    t = np.arange(0, 3000, 0.01)
    y = np.full(t.shape, numerator[0] / denominator[0], dtype=complex)
    for pole in P.polyroots(denominator):
        residue = P.polyval(pole, numerator) / (pole * P.polyval(pole, P.polyder(denominator)))
        y += residue * np.exp(pole * t)
    if np.abs(y.imag).max() > 1e-9:
        raise SystemExit("step response is not real")
    return y.real.max()


def main():
    G, C, B = circuit()
    taus = np.sort(1 / np.linalg.eigvals(np.linalg.solve(C, G)).real)
    print("time constants " + ", ".join(f"{tau:.2f}" for tau in taus) + " ps")

    # exact N(s)/D(s) from the poles and the moments
    denominator = np.array([1.0])
    for tau in taus:
        denominator = P.polymul(denominator, [1, tau])
    m = moments(G, C, B, 5)
    numerator = P.polymul(m, denominator)[:5]
    if abs(numerator[4]) > 1e-9 * abs(m[4] * denominator[0]) or abs(m[0]) > 1e-12:
        raise SystemExit(f"exact numerator check failed: {numerator}")
    print(f"exact         peak {step_peak(numerator[:4], denominator):.3f} VDD")

    # truncated
    b1, a1, a2 = numerator[1], denominator[1], denominator[2]
    print(f"truncated     b1 {b1:.2f} ps, a1 {a1:.2f} ps, "
          f"a2 {a2:.1f} ps^2, peak {step_peak([numerator[0], b1], [1, a1, a2]):.3f} VDD")

    # matched to m1, m2, m3 with b0 = m0 = 0
    b1 = m[1]
    a1 = -m[2] / m[1]
    a2 = -(m[3] + a1 * m[2]) / m[1]
    print(f"matched       b1 {b1:.2f} ps, a1 {a1:.2f} ps, a2 {a2:.1f} ps^2, "
          f"peak {step_peak([0, b1], [1, a1, a2]):.3f} VDD")


if __name__ == "__main__":
    main()

# Coupled-RC closed form

acxpi predicts crosstalk on a pair of coupled RC lines with the closed-form model of
"Noise and Delay Uncertainty Studies for Coupled RC Interconnects" (Kahng, Muddu,
Vidhani). The stored text of the paper has lost its equations, so we derive them here
(design review, R13). Each line is reduced to a π behind a Thevenin source, the coupled π
is solved in Laplace, the two transfer functions to the victim's far end are reduced to
two poles, and the response to ramp inputs follows in closed form. The code is in
`acxpi/coupled/` (`circuit.py`, `transfer.py`, `response.py`, `pair.py`) and the names
below are the code's own.

The stored text numbers only Section 3, where the paper analyses the π. Its other parts
are cited by their headings.

## The coupled π

The paper reduces each line to a π driven by a source behind a resistance (Section 3 and
its Figure 2). The line's capacitance is taken in two parts, to ground and to the other
line, and we place half of each part at either end of the line. The two lines have the
same `R` and `Cg`, and each far end carries the same receiver pin, as in the paper's
experiments ("Simulation Results").

Nodes 1 and 2 are the victim's near and far ends, nodes 3 and 4 the aggressor's.

| element | between | value | code |
|---|---|---|---|
| victim source $V_v$ behind $R_v$ | source and node 1 | driver edge or holding resistance | `rv` |
| line resistance $R$ | 1 and 2, 3 and 4 | $r L$ | `Pi.r` |
| ground capacitance $C_g/2$ | each of 1, 2, 3, 4 and ground | $C_g = c_g L$ | `Pi.cg` |
| coupling capacitance $C_c/2$ | 1 and 3, 2 and 4 | $C_c = c_c L_p$ | `Pi.cc` |
| receiver pin $C_L$ | 2 and ground, 4 and ground | pin capacitance | `Pi.cl` |
| aggressor source $V_a$ behind $R_a$ | source and node 3 | driver edge or holding resistance | `ra` |

`Pi` holds the totals $C_g$ and $C_c$, never the halves. $C_c$ covers only the parallel
run $L_p \le L$, which starts at the drivers. The π still places half of it at the far
nodes, the same split as for a run over the whole length. $C_c = 0$ is a valid π.

## Nodal equations

With the node voltages $x = (x_1, x_2, x_3, x_4)^T$ in Laplace, the nodal equations are

$$
(G + sC)\,x = B_v V_v + B_a V_a,
\qquad B_v = \begin{pmatrix} 1/R_v \\ 0 \\ 0 \\ 0 \end{pmatrix},
\qquad B_a = \begin{pmatrix} 0 \\ 0 \\ 1/R_a \\ 0 \end{pmatrix},
$$

$$
G = \begin{pmatrix}
1/R_v + 1/R & -1/R & 0 & 0 \\
-1/R & 1/R & 0 & 0 \\
0 & 0 & 1/R_a + 1/R & -1/R \\
0 & 0 & -1/R & 1/R
\end{pmatrix},
\qquad
C = \begin{pmatrix}
c_1 & 0 & -k & 0 \\
0 & c_2 & 0 & -k \\
-k & 0 & c_1 & 0 \\
0 & -k & 0 & c_2
\end{pmatrix},
$$

where

$$
k = \frac{C_c}{2}, \qquad c_1 = \frac{C_g}{2} + \frac{C_c}{2}, \qquad c_2 = c_1 + C_L .
$$

`matrices()` in `transfer.py` builds these two. $G$ has no coupling, so its
inverse is two $2 \times 2$ blocks in closed form:

$$
G^{-1} = \begin{pmatrix}
R_v & R_v & 0 & 0 \\
R_v & R_v + R & 0 & 0 \\
0 & 0 & R_a & R_a \\
0 & 0 & R_a & R_a + R
\end{pmatrix}.
$$

The two transfer functions to the victim's far end are

$$
H_{vv}(s) = \left.\frac{x_2}{V_v}\right|_{V_a = 0},
\qquad
H_{va}(s) = \left.\frac{x_2}{V_a}\right|_{V_v = 0}.
$$

Every voltage is taken relative to the level the node held before any source moved, and
in units of VDD.

## Moments

We expand $x = \sum_j x_j s^j$. Matching powers of $s$ gives

$$
G x_0 = B, \qquad x_{j+1} = -G^{-1} C\, x_j ,
$$

and the moments of $H$ are $m_j = (x_j)_2$. Write $x_j = (p_1, p_2, q_1, q_2)$, with $p$
on the victim's nodes and $q$ on the aggressor's. One step $x' = -G^{-1} C x$ needs the
node currents $C x$,

$$
i_1 = c_1 p_1 - k q_1, \quad i_2 = c_2 p_2 - k q_2, \quad
j_1 = c_1 q_1 - k p_1, \quad j_2 = c_2 q_2 - k p_2,
$$

and the block form of $G^{-1}$ turns it into

$$
p_1' = -R_v (i_1 + i_2), \quad p_2' = p_1' - R\, i_2, \quad
q_1' = -R_a (j_1 + j_2), \quad q_2' = q_1' - R\, j_2 .
$$

This is `_step` in `transfer.py`, where $i$ and $j$ are named `vic` and `agg`.
`victim_moments` starts from $x_0 = G^{-1} B_v = (1, 1, 0, 0)$, so $m_0 = 1$. One step
gives the Elmore delay of the victim's far end, with the coupling seen as ground because
the aggressor's nodes sit at zero:

$$
m_1 = -\Big( R_v (C_g + C_c + C_L) + R \big(\tfrac{C_g}{2} + \tfrac{C_c}{2} + C_L\big) \Big)
    = -\big( R_v (c_1 + c_2) + R\, c_2 \big).
$$

The second step gives

$$
m_2 = m_1^2 - R_v R\, c_1 c_2
      + \frac{C_c^2}{2} \Big( R_v R_a + (R_v + R)\big(R_a + \tfrac{R}{2}\big) \Big).
$$

At $C_c = 0$ this is $m_1^2 - R_v R\, c_1 c_2$, the second moment of a single RC π. Note
that $m_1^2 - m_0 m_2$, the determinant of the system in the next section, changes sign
as $C_c$ grows.

### The aggressor's transfer function

From $x_0 = G^{-1} B_a = (0, 0, 1, 1)$ the victim's entries are zero, so $H_{va}$ has
$m_0 = 0$. The first step gives $i_1 = i_2 = -k$ and

$$
m_1 = C_c \big( R_v + \tfrac{R}{2} \big).
$$

The victim's nodes are driven only through the terms in $k$, so every victim entry of
$x_j$ with $j \ge 1$, and with it every moment of $H_{va}$, carries the factor $C_c$:

$$
H_{va}(s) = C_c\, s\, G(s), \qquad G(s) = \sum_j g_j s^j, \qquad g_j = m_{j+1} / C_c ,
$$

where $G(s)$ is a function and not the conductance matrix.

`coupling_moments` computes $g_j$ directly, so that $G$ stays finite at $C_c = 0$
(design review, F2). It keeps the victim's entries divided by $C_c$,
$\tilde p = p / C_c$, and the step becomes (the `scaled` branch of `_step`)

$$
\tilde i_1 = c_1 \tilde p_1 - \tfrac{1}{2} q_1, \quad
\tilde i_2 = c_2 \tilde p_2 - \tfrac{1}{2} q_2, \quad
j_1 = c_1 q_1 - k C_c\, \tilde p_1, \quad
j_2 = c_2 q_2 - k C_c\, \tilde p_2,
$$

followed by the same four updates with $\tilde i$ in place of $i$. `coupling_moments`
writes the first step out, which gives $\tilde p = (R_v,\ R_v + R/2)$,
$q_1 = -R_a (c_1 + c_2)$ and $q_2 = q_1 - R\, c_2$, so $g_0 = R_v + R/2$.

## Two-pole forms

Every form is a `TwoPole`,

$$
H(s) \approx \frac{n_0 + n_1 s}{1 + a_1 s + a_2 s^2}.
$$

### Victim, four moments

The tables use the form that holds $m_0 \ldots m_3$ (a Padé [1/2] approximant). We write
its numerator as $b_0 + b_1 s$, held in `TwoPole` as `n0`, `n1`. Multiplying out
$(1 + a_1 s + a_2 s^2) \sum_j m_j s^j = b_0 + b_1 s$ and matching $s^0 \ldots s^3$ gives

$$
b_0 = m_0, \qquad b_1 = m_1 + a_1 m_0,
$$

$$
\begin{pmatrix} m_1 & m_0 \\ m_2 & m_1 \end{pmatrix}
\begin{pmatrix} a_1 \\ a_2 \end{pmatrix}
= -\begin{pmatrix} m_2 \\ m_3 \end{pmatrix},
$$

$$
a_1 = \frac{m_0 m_3 - m_1 m_2}{m_1^2 - m_0 m_2}, \qquad
a_2 = \frac{m_2^2 - m_1 m_3}{m_1^2 - m_0 m_2}.
$$

This is `victim_form(..., "matched")`.

### Aggressor, as $C_c\, s\, G(s)$

$G$ is matched on $g_0, g_1, g_2$ with a constant numerator,

$$
H_{va}(s) \approx \frac{C_c\, g_0\, s}{1 + a_1 s + a_2 s^2}, \qquad
a_1 = -\frac{g_1}{g_0}, \qquad a_2 = -\frac{g_2 + a_1 g_1}{g_0},
$$

so $n_0 = 0$ and $n_1 = C_c g_0$. The form holds $H_{va}$'s $m_0 = 0$ and
$m_1 \ldots m_3 = C_c g_0 \ldots C_c g_2$, four moments as for the victim, and it is
finite at $C_c = 0$, where it is zero. $g_0 > 0$ always, so the form has no singular
case.

We do not give $G$ a numerator $\beta_0 + \beta_1 s$. $H_{va}$ would then tend to
$C_c \beta_1 / a_2$ at high frequency, a direct term whose step response jumps at
$t = 0$. The exact $H_{va}$ is strictly proper, because $(G + sC)^{-1}$ falls as $1/s$,
and its response starts from zero.

### The paper's truncation

The paper approximates its noise transfer function "to second moment only" (Section 3,
"Peak Noise Estimation on Victim Line"). We take this as dropping the higher powers of
$s$ from the exact transfer function $N(s)/D(s)$, where

$$
D(s) = \frac{\det(G + sC)}{\det G} = \det(I + sM) = 1 + d_1 s + d_2 s^2 + \ldots,
\qquad M = G^{-1} C,
$$

$$
d_1 = \operatorname{tr} M, \qquad
d_2 = \tfrac{1}{2} \big( (\operatorname{tr} M)^2 - \operatorname{tr} M^2 \big),
$$

and the polynomial $N = H D$ has $n_0 = m_0$ and $n_1 = m_1 + d_1 m_0$. The truncation
keeps $n_0$, $n_1$, $d_1$ and $d_2$ (`form="truncated"`, from `_denominator`), which holds
$m_0$ and $m_1$ only. The eigenvalues of $M$ are the π's time constants, which are
positive, so $d_1$ and $d_2$ are always positive and the truncated form is stable. Its
poles can still be complex (design review, R4). We keep it for the paper's figures only.
On the default global net it misses the exact π's noise peak by several hundredths of
VDD (design review, C6).

## Stability

Matching moments does not make a stable form (design review, F1). A quadratic
$1 + a_1 s + a_2 s^2$ has both roots in the open left half-plane exactly when $a_1 > 0$
and $a_2 > 0$. A matched form with $a_1 \le 0$ or $a_2 \le 0$, which is the same as a
pole with a non-negative real part, is therefore replaced. So is a victim form whose
$2 \times 2$ system is singular ($m_1^2 = m_0 m_2$), where $a_1$ and $a_2$ are not
defined (`_stable` sees them as not finite).

The replacement uses the exact π's poles. $G$ and $C$ are symmetric and positive
definite, so the poles $p_i$, the eigenvalues of $-C^{-1} G$, are real and negative.
`exact_poles` finds them numerically, because a $4 \times 4$ has no useful closed form.
With $-C^{-1} G = V \Lambda V^{-1}$ the residues of $H = \sum_i r_i / (s - p_i)$ at the
victim's far end are $r_i = V_{2i} \big(V^{-1} C^{-1} B\big)_i$. The step response is
$\sum_i (r_i / p_i)(e^{p_i t} - 1)$, so $|r_i / p_i|$ is how much of the step a pole
carries. `_dominant` keeps the two poles $p_1$, $p_2$ with the largest $|r_i / p_i|$ and
sets

$$
a_1 = -\Big(\frac{1}{p_1} + \frac{1}{p_2}\Big), \qquad a_2 = \frac{1}{p_1 p_2},
$$

with the numerator holding $m_0$ and $m_1$, $b_0 = m_0$ and $b_1 = m_1 + a_1 m_0$. For
$H_{va}$ the numerator $C_c g_0 s$ already holds $m_0 = 0$ and $m_1$. The form is marked
`exact-poles`.

We rank by residue and not by speed because at small $C_c$ the aggressor line's own
poles sit in $H_{vv}$ with almost no weight. On the local net at a parallel fraction of
0.02, with $R_v$ 396 ohm and $R_a$ 591 ohm, the slowest exact pole
($-8.81 \times 10^{10}$ 1/s) belongs to the aggressor line, which sits behind the larger
resistance, and has $|r/p| = 2.2 \times 10^{-4}$. Keeping the two slowest poles misses
the exact step response by up to 0.0036 VDD, and keeping the two largest residue terms by 0.00015 VDD
(see "Runs").

The replacement is needed on short parallel runs. On the local net at a parallel
fraction of 0.2, with the victim falling behind $R_v$ 396 ohm and the aggressor held
low behind $R_a$ 189 ohm, the four-moment form has $a_1 = 7.06$ ps and
$a_2 = -9.76 \times 10^{-24}\ \mathrm{s}^2$, with a pole at $+8.45 \times 10^{11}$ 1/s.
Its step response crosses 50 % at 4.14 ps. The replacement's poles are
$-1.212 \times 10^{11}$ and $-2.327 \times 10^{11}$ 1/s, and its step response crosses
50 % at 5.742 ps against 5.743 ps for the exact π. Over parallel fractions from
0 to 1 in steps of 0.01, with $C_c$ scaled and $R$ and $C_g$ as drawn, $H_{vv}$ was
replaced at these fractions:

| net | $R_v$ (ohm) | $R_a$ (ohm) | $H_{vv}$ replaced |
|---|---|---|---|
| local | 396 | 189 | 0.03 to 0.55 |
| local | 396 | 591 | 0.01 to 0.24 |
| local | 918 | 189 | 0.04 to 0.56 |
| local | 918 | 591 | 0.01 to 0.25 |
| global | 396 | 189 | 0.07 to 0.24 |
| global | 396 | 591 | 0.03 to 0.12 |
| global | 918 | 189 | 0.09 to 0.29 |
| global | 918 | 591 | 0.04 to 0.14 |

Each range is unbroken, and it ends one step before $m_1^2 - m_0 m_2$ turns negative.
The same scan, with the aggressor behind 396 or 918 ohm and the victim held behind 189 or
591 ohm, never replaced $H_{va}$.

## Step and ramp responses

For a form with $a_1, a_2 > 0$ the denominator is $a_2 (s - p_1)(s - p_2)$ with

$$
p_{1,2} = \frac{-a_1 \pm \sqrt{a_1^2 - 4 a_2}}{2 a_2}.
$$

We work from the response to a unit ramp $u(t) = t$,

$$
\rho(t) = \mathcal{L}^{-1}\Big[\frac{H(s)}{s^2}\Big]
        = n_0 t + m_1 + \text{pole terms}, \qquad t \ge 0,
$$

because $H(s)/s^2 = n_0/s^2 + m_1/s + \ldots$ with $m_1 = H'(0) = n_1 - a_1 n_0$
(`TwoPole.m1`). The step response is $y(t) = \rho'(t)$. `ramp_integral` and `step` in
`response.py` give them, each with its own closed form per kind of pole pair.

Real distinct poles:

$$
\rho(t) = n_0 t + m_1 + c_1 e^{p_1 t} + c_2 e^{p_2 t}, \qquad
c_i = \frac{n_0 + n_1 p_i}{a_2\, p_i^2 (p_i - p_j)},
$$

$$
y(t) = n_0 + c_1 p_1 e^{p_1 t} + c_2 p_2 e^{p_2 t}.
$$

A repeated pole $p = -a_1 / (2 a_2)$, with $a_2$ set to $a_1^2/4$:

$$
\rho(t) = n_0 t + m_1 + (K_1 + K_2 t)\, e^{p t}, \qquad
K_2 = \frac{n_0 + n_1 p}{a_2 p^2}, \qquad
K_1 = -\frac{2 n_0 + n_1 p}{a_2 p^3},
$$

$$
y(t) = n_0 + (K_2 + p K_1 + p K_2 t)\, e^{p t}.
$$

A complex pair $-\sigma \pm j\omega$, with $p = -\sigma + j\omega$ and
$c = (n_0 + n_1 p) / (a_2 p^2 (p - \bar p))$:

$$
\rho(t) = n_0 t + m_1 + 2 e^{-\sigma t}\big(\operatorname{Re} c \cos \omega t
          - \operatorname{Im} c \sin \omega t\big),
$$

and $y(t)$ is the same with $c\,p$ in place of $c$.

The kind is chosen from the discriminant $\Delta = a_1^2 - 4 a_2$. The pair is taken as
repeated when $|\Delta| \le 10^{-6} a_1^2$ (`REPEATED`), as real when $\Delta$ is larger
and as complex when it is more negative. The real and complex forms divide by
$p_1 - p_2$, which vanishes at a double pole. Inside the band $a_2$ moves by at most
about $10^{-6}$ of itself, far below any bound. The truncated form gives complex pairs
at low $C_c/C_g$ (design review, R4). Every kind is valid, and so is $C_c = 0$.

$\rho(0) = 0$ in every case, so the ramp response is continuous. By the initial-value
theorem $\rho(0^+) = \lim_{s\to\infty} H(s)/s = 0$ and
$y(0^+) = \lim_{s\to\infty} H(s) = 0$, because $H$ is strictly proper. In the closed
forms this is $m_1 + c_1 + c_2 = 0$. In the repeated case it holds only with
$a_2 = a_1^2/4$ exactly, for then $p = -2/a_1$ and $K_1 = a_1 n_0 - n_1 = -m_1$. This is
why `_terms` sets $a_2$ rather than using the form's own value.

### Ramp inputs

A source ramps from 0 to 1 over $T$ and then holds. A 20-80 % slew is a ramp of
$T$ = slew / 0.6. The input is $(u(t) - u(t - T))/T$, in Laplace
$(1 - e^{-sT})/(T s^2)$ as in the paper (Section 3), so the response is

$$
y_T(t) = \begin{cases}
\rho(t)/T, & 0 \le t \le T \quad \text{(linear region)}, \\
\big(\rho(t) - \rho(t - T)\big)/T, & t > T \quad \text{(saturated region)}.
\end{cases}
$$

As $T \to 0$ the difference quotient tends to $\rho'(t)$, the step response. `ramp` in
`response.py` takes `length == 0` as the step.

## The victim's far end

By superposition the victim's far end is

$$
v(t) = s_v\, y_{vv}(t - t_v) + s_a\, y_{va}(t - t_a),
$$

with each term the ramp response of its form to its own source's ramp (start $t_v$ or
$t_a$, length $T_v$ or $T_a$). The swings $s_v$, $s_a$ are $+1$ rising, $-1$ falling
and $0$ quiet, in VDD. For a switching victim the paper's factor $\alpha = s_a / s_v$ is
$+1$ for the same direction and $-1$ for the opposite, and $\alpha = 0$ when one line is
quiet (Section 3). The offset $t_a - t_v$ is a parameter, and zero is the paper's setup.
`Pair.far_end` computes $v(t)$.

### Resistance schedule

A driver is behind its edge resistance $R_d$ while it ramps and behind its holding
resistance before and after (design review, F3). Superposition needs one fixed circuit
per term, so `Pair` applies this per term. Each term's own source is behind its $R_d$.
The other source is behind the resistance it has while the term's source ramps:

| other source | its resistance in the term |
|---|---|
| quiet | its holding resistance |
| ramps overlap ($t_a \le t_v + T_v$ and $t_v \le t_a + T_a$) | its $R_d$ |
| ramps after the term's source | holding resistance of the rail it starts from (`rh_start`) |
| ramped before the term's source | holding resistance of the rail it ends at (`rh_end`) |

So when the two ramps overlap, both terms use both $R_d$. This is an approximation. In
its own term a source stays behind $R_d$ after its ramp has ended, and the other source
keeps one resistance for the whole term. The transistor playback, where the drivers
change resistance by themselves, judges it (architecture, section 3.7).

## Delay, noise and settle time

The far end is evaluated over a window from the first moving source's start to the last
ramp's end plus `SETTLE` (15) times the slowest time constant $1/|\operatorname{Re} p|$
among the poles of the forms in use that carry at least `WEIGHT` ($10^{-4}$) of their
form's step response. A pole that its zero all but cancels would otherwise stretch the
window, and with it the sampling interval, by two orders of magnitude. The window is
sampled at `SAMPLES` (8000) intervals, and each crossing of a level between two samples
is refined by Brent's method. Two crossings inside one
interval are not seen.

Delay is the far end's 50 % crossing less the victim ramp's own time to 50 %,

$$
D = t_{50} - \big(t_v + \tfrac{1}{2} T_v\big),
$$

as in the paper (Section 3). A victim pushed back through 50 % crosses more than once.
The worst delay takes the last crossing and the best delay the first (design review,
C2). The driver's intrinsic delay is not part of $D$. The delay tables add it.

Peak noise is the quiet victim's largest excursion in the aggressor's direction,
$\max_t s_a v(t)$, as a share of VDD. The largest sample is refined by a bounded search
between its two neighbours.

The settle time (`settled`) is when the victim's far end, with the aggressor replaced by
a quiet source behind its holding resistance, first passes 90 % of its swing. The
offsets searched for the worst delay end with an aggressor that starts at this time
(architecture, section 3.7). An aggressor that arrives later disturbs a settled net,
which the noise tables judge (design review, F3).

## The driver as a source

Each line's source comes from its fitted current-source driver (`acxpi/driver/thevenin.py`)
by an effective-capacitance iteration, as STA delay calculators do. $R_d$ is the driver's
delay slope between 400 fF and 1 pF at the input slew. Starting from $C_{eff} = C_1 +
C_2$, each round reads the driver's output 50 % time and 20-80 % slew into the lumped
$C_{eff}$, fits a ramp of length $T$ behind $R_d$ to them ($T = 0$ when even a step is
slower than the driver), and sets the new $C_{eff}$ to the lumped capacitance that this
source charges to 50 % at the same time as it charges the near end of the π. The near end
is solved on the whole coupled π with the other line held at the level this edge leaves.
On the global net with the coupling counted to ground, $C_{eff}$ came out 1.85 times as
large and the quiet far-end delay 26 ps slower than the playback's 85 ps, against 12 ps
slower with the other line held behind its small-signal holding resistance (hdll
`inv_8`, falling, 10 ps input; `acxpi verify ci` and a scratch computation of both models
on 2026-12-20).

The held line is pushed well off its rail on the global net (0.66 V of 1.8 V in that
playback), where the small-signal slope at the rail is too stiff. Its resistance is
therefore the chord of the fitted current at the peak of its own bounce
(`Driver.chord`), found together with the source: the source on the π with the line behind
$R_h$ gives the line's peak excursion, the chord there gives a new $R_h$, and the rounds
stop when $R_h$ moves by under $10^{-3}$ of itself (at most 10 rounds). The quiet
aggressor of the `delay_quiet` table sits behind the same resistance.

$C_L$ at each far end is the receiver input's charge up to its own 50 % point over half
the swing, measured in the drive deck for the receiver's input edge. Up to that point the
receiver's output has hardly moved and its Miller charge is still to come, so this is 78 to
95 % of the pin capacitance that Liberty carries (hd and hdll `inv_8`, `acxpi run ci`). The iteration stops when $C_{eff}$ moves by under
$10^{-4}$ of $C_1 + C_2$ and is refused after 20 rounds. The source's ramp starts $t_0$
after the input's 50 % crossing, and $t_0 + T/2$ is the intrinsic delay added to $D$.

## Tables

The delay tables (`acxpi/coupled/tables.py`) run from the victim input's 50 % crossing to
the victim receiver's input at 50 %, over the aggressor's input slew (rows, 10 ps to 1 ns)
and the victim's input slew (columns, 10 ps to 400 ps), per victim edge:

| table | aggressor | crossing | offset |
|---|---|---|---|
| `delay_quiet` | held at the level the victim leaves | last | none |
| `delay_same` | same edge | first | the least delay over the range |
| `delay_opposite` | opposite edge | last | the greatest delay over the range |
| `delay_same_zero_offset` | same edge | first | zero |
| `delay_opposite_zero_offset` | opposite edge | last | zero |

The offset is the aggressor input's start less the victim input's start. Its range runs
from $-a_{90}$, where the aggressor's far end has passed 90 % as the victim input starts,
to $+v_{90}$, where the aggressor starts as the quiet victim's far end passes 90 %
(`settled`). Over it the model searches its own waveforms as playback searches ngspice's
(`acxpi/coupled/search.py`): 15 equal offsets, then at most 8 golden-section steps around
the greatest or least of them.

## Check against ngspice

The same π with ideal ramp sources is simulated by ngspice from
`acxpi/spice/templates/pi.sp`, with one `pi_point.sp` block per point. Its `.meas` lines
give the first and last crossings of half the victim's swing and the extremes of the far
end. `pispice.py` writes and runs the deck. Each point has one $R_v$ and one $R_a$, so
the check judges the reduction to two poles and the closed-form responses, not the
resistance schedule. The bounds are 0.01 VDD for noise, and 2.5 % of the delay or 1 ps,
whichever is larger, for delay (architecture, section 3.5). The results are in the
report "Coupled model against the exact pi".

## Runs

The figures in "Stability" come from `python tests/cases/method_figures.py`, run from
the repository root on 2026-12-20. The nets are the default study's at nominal RC, as
the report "Process data" gives them. The resistances and $C_L$ are those of the hd
`inv_8` driver at `tt_025C_1v80` that `acxpi run ci` fits, rounded: $R_d$ 918 ohm (rise)
and 396 ohm (fall), holding resistance 189 ohm (low) and 591 ohm (high), and input pin
16.45 fF.

# Coupled-RC closed form

acxpi predicts crosstalk on a pair of coupled RC lines with the closed-form model of
"Noise and Delay Uncertainty Studies for Coupled RC Interconnects" (Kahng, Muddu,
Vidhani). The stored text of the paper has lost its equations, so we derive them here
(design review, R13). Each line is reduced to a π behind a Thevenin source, the coupled π
is solved in Laplace, the two transfer functions to the victim's far end are reduced to
two poles, and the response to ramp inputs follows in closed form. The code is in
`acxpi/coupled/` (`circuit.py`, `transfer.py`, `response.py`, `pair.py`) and the names
below are the code's own. The delay tables take another form on the same network, the
fitted drivers' currents integrated on $N$ coupled π sections a line ("The tables'
form"), and the closed form stands beside every table value.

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
`response.py` takes `length == 0` as the step. In the saturated region the linear parts
of the two $\rho$ leave $n_0$, and each pole term $c\,e^{pt}$ leaves
$c\,e^{pu}(e^{pT} - 1)/T$ with $u = t - T$, so the grid takes one exponential a pole and
the two large $\rho$ never cancel. The crossings are refined by `brentq` on the same
difference quotient taken in floats, one time at a call.

## The exact-pole form

Beside the two-pole forms we keep every pole of the π, as form `exact` (`Modal` and
`modal_form` in `transfer.py`). It is not a reduction, so it stands for the π itself
wherever a two-pole form and `pi.sp` disagree. $G$ is symmetric and $C$ symmetric and
positive definite, so the generalised eigenproblem $G v = \lambda C v$ (`scipy.linalg.eigh`)
gives real $\lambda_i > 0$ and modes with $V^T C V = I$. Then
$(G + sC)^{-1} = V (\Lambda + sI)^{-1} V^T$, and from a source behind $R$ at node $n$

$$
H(s) = \sum_i \frac{r_i}{s - p_i}, \qquad p_i = -\lambda_i, \qquad
r_i = \frac{V_{2i} V_{ni}}{R}.
$$

The responses follow term by term:

$$
y(t) = \sum_i \frac{r_i}{p_i}\big(e^{p_i t} - 1\big), \qquad
\rho(t) = \sum_i \frac{r_i}{p_i^2}\big(e^{p_i t} - 1 - p_i t\big),
$$

and a ramp of length $T$ takes $\rho$ as in "Ramp inputs". Both vanish at $t = 0$, so
no constant needs holding as in the repeated two-pole case. The window's slowest time
constant is taken over the poles with $|r_i/p_i|$ at least `WEIGHT` of the sum.

A `Modal` refuses a complex pole, a pole that is not negative and two poles within
$10^{-9}$ of each other (`COINCIDENT`), since a double pole would need a $t e^{pt}$ term
that the sum does not have. The π itself gives equal poles only when the lines are alike
and uncoupled ($C_c = 0$, $R_v = R_a$). Their modes then mix freely and only the summed
residue is defined, so `modal_form` merges them into one pole. $C_c = 0$ gives
$H_{va}$ with zero residues, a valid form whose response is zero.

On the check grid of the default nets (600 points, see "Check against ngspice") the
exact form came within 0.04 of the bound of `pi.sp` at every point and within 0.073 ps
of every ngspice delay. The matched form missed 40 points of the global net, by up to
3.47 times the bound (a scratch run of the report's grid with the exact form added, on
2026-12-20). `Pair(..., form="exact")` and `check.closed_form(case, "exact")` take it,
and so does the tables' closed-form model (`acxpi/coupled/paper.py`).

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

The schedule makes the delay jump with the offset. The other line's resistance in both
terms changes at the two offsets where the aggressor's ramp end passes the victim's ramp
start and where its start passes the victim's ramp end, while the transistors change
resistance gradually. At zero offset each source's ramp starts $0.5\,s/0.6 + t_0$ after
its input starts, so both ramps move with the slews, and a step along a slew axis can carry
zero offset across a switch. This is where the steps in the zero-offset tables' `paper`
column come from. On the hd global net, for a rising victim beside a falling 10 ps
aggressor (`delay_opposite_zero_offset`, matched form), the aggressor's source is a step
(see "The driver as a source"). The 50 ps victim's ramp starts 2.4 ps before that step and
the 100 ps victim's ramp after it. At 50 ps the delay jumps from 346.2 to 457.7 ps where an
offset of −2.3 ps carries the step into the victim's ramp, and the table falls from
458.6 ps at 50 ps to 356.2 ps at 100 ps. The largest jump that zero offset crosses between
neighbouring grid points is 112 ps (hd) and 101 ps (hdll) on the global net and about
2 ps on the local net. The report "The form of the crosstalk delay tables" lists them; the
figures are from its run of 2026-12-21 at c4c381c, by its `schedule_study` on the driver
records of `acxpi run ci`. The tables' own form integrates the drivers' currents and has
no such schedule.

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
C2). The driver's intrinsic delay is not part of $D$. The tables' `paper` column adds it
(see "The driver as a source").

Peak noise is the quiet victim's largest excursion in the aggressor's direction,
$\max_t s_a v(t)$, as a share of VDD. The largest sample is refined by a bounded search
between its two neighbours.

The settle time (`settled`) is when the victim's far end, with the aggressor replaced by
a quiet source behind its holding resistance, first passes 90 % of its swing. The
offsets searched for the worst delay end with an aggressor that starts at this time
(architecture, section 3.7). An aggressor that arrives later disturbs a settled net,
which the noise tables judge (design review, F3).

## The fitted driver

Each arc's driver is fitted in two lmfit passes from the same 8 drive points
(`acxpi/driver/form.py`, form `phys-caps-timed`). The points run from 0.5 fF, the start of
the cell's load axis, to its end, and three of the four inside points sit under 10 fF,
where a slow input's delay is a few millivolts of the transfer curve (report
"Driver-form study", section "Fit points"). The first fits the current-source
surface, its output current with its self capacitance $C_s$ and Miller capacitance $C_m$,
to the load current at every sample of the 16 edges. The second refits the Miller
capacitances, both thresholds, both slope factors and both DIBL terms to the edges' own
50 % delays and 20-80 % slews, each error taken as a multiple of max(5 %, 2 ps).

The fit must be unique, so that the same measurements give the same driver on any
machine and core count (design review, G15). We hold to this in three ways.

- The self capacitances `cs`, `csn` and `csp` are fixed in the second pass at the values
  of the first, which the load current measures. The delays and slews of the eight
  points hardly see them. With them in the refit, its Jacobian's three smallest singular
  values fall to 0.03 to 0.15 of the bound per fF, against 0.10 and more without them,
  and a refit run to its tolerance takes all three to their bound of zero. We would
  rather keep a measured capacitance than let the bound decide it.
- The second pass stops on its own tolerance (1e-10 on the cost, the step and the
  gradient) within a count of 60 evaluations, and the driver record says which stopped it
  (`fit.timing.stopped`). The earlier count of 40, Jacobian columns included, stopped it
  after about three steps, wherever they had reached.
- numpy's BLAS runs one thread in both passes, because its summation order follows the
  thread count and decides where an iterative fit stops in a flat valley.

The figures are in the report "Driver-form study", section "A unique fit", from
`python -m acxpi.driver.study` on 2026-12-22, on the shipped fit points.

## The driver as a source

Each line's source comes from its fitted current-source driver (`acxpi/coupled/thevenin.py`)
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

A source whose ramp is clamped to a step says so (`Thevenin.clamped`, with the driver's
own 20-80 % into $C_{eff}$ and the step's $R_d C_{eff} \ln 4$), and `Paper.zero_ramps`
lists the edges and input slews where this happened. On the global net it is the falling
edge at input slews of 10 to 50 ps in both kits. There the driver's own 20-80 % (60.2 ps
hd, 67.3 ps hdll) is 0.03 to 0.45 ps faster than the step's, so the step is the nearest
ramp the fit can give. The local net has none at the table slews (a scratch run of
`Paper.zero_ramps` on the driver records of `acxpi run ci`, 2026-12-20). Note that the fit
is not continuous at the clamp. Every ramp up to $0.464\,R_d C_{eff}$ has exactly a step's
20-80 %, because both points fall after the ramp has ended, so the fitted ramp jumps from
zero to that length as the driver's 20-80 % passes the step's. Where the driver's 20-80 % falls
below the step's as $C_{eff}$ grows, the rounds can alternate across this jump with no
$C_{eff}$ on either side that holds (hdll `inv_8`, global net at $C_c/C_g = 3$, falling,
10 ps input, held line at 691 ohm, the driver fitted on 2026-12-21). We then take
$C_{eff}$ where the driver's 20-80 % equals the step's, and of the ramps up to
$0.464\,R_d C_{eff}$, which all have that 20-80 %, the one whose near end gives back
this $C_{eff}$ (`on_clamp_edge` in the table record).

The held line is pushed well off its rail on the global net (0.66 V of 1.8 V in that
playback), where the small-signal slope at the rail is too stiff. Its resistance is
therefore the chord of the fitted current at the peak of its own bounce
(`Driver.chord`), found together with the source: the source on the π with the line behind
$R_h$ gives the line's peak excursion, the chord there gives a new $R_h$, and the rounds
stop when $R_h$ moves by under $10^{-3}$ of itself (at most 10 rounds). The quiet
aggressor of the `delay_quiet` table's `paper` column sits behind the same resistance.

$C_L$ at each far end is the receiver input's charge up to its own 50 % point over half
the swing, measured in the drive deck for the receiver's input edge. Up to that point the
receiver's output has hardly moved and its Miller charge is still to come, so this is 78 to
95 % of the pin capacitance that Liberty carries (hd and hdll `inv_8`, `acxpi run ci`). The iteration stops when $C_{eff}$ moves by under
$10^{-4}$ of $C_1 + C_2$ and is refused after 20 rounds. The source's ramp starts $t_0$
after the input's 50 % crossing, and $t_0 + T/2$ is the intrinsic delay added to $D$.

## The tables' form

The delay tables do not take the closed form. They integrate the fitted driver surfaces
themselves on the coupled network, carried from the π to $N$ sections a line. A surface
gives the driver's output current $I(v_{in}, v_{out})$ with its output capacitance $C_s$
and its Miller capacitance $C_m$ (`Surface.terms` in `acxpi/driver/form.py`). The network
stays linear and is solved through its exact modes, so the step and ramp responses of
the sections above do the integration and only the drivers are approximated. The code is
`network.py`, `integrate.py` and `model.py` in `acxpi/coupled/`.

We left the paper's driver because a linear source cannot hold a switching victim. In
mid-swing the transistor is close to a current source (the fitted surface's output
resistance is 2.3 to 3.1 kohm at half swing), while the Thevenin source holds the
aggressor's charge through its 400 to 900 ohm. With each driver a ramp behind $R_d$ the
written tables met playback on 10 of 40 `inv_8` tables (`acxpi verify ci` in the
clean-clone CI run of 4da4be0, report "Crosstalk delay tables against playback" of that
run). In the coupled-form study (`python -m acxpi.reports.coupled_form`, report "The form
of the crosstalk delay tables", run of 2026-12-21 at c4c381c) the closed form meets 6 of
40 tables at six study points each in its matched form and 7 with the exact poles, and the
surfaces on $N$ sections meet 33 of 40. That study ranked the receiver taken as its
input's charge up to its own 50 % point first (33 of 40 against 17 for the whole pin
capacitance and 27 for the receiver's own surface, unfitted). The tables take the
receiver's own surface fitted to its pin charges (section "The receiver"). A fixed charge
misses where the far end is slow: the receiver then switches before its input reaches
50 %, and its Miller charge comes early. The drive deck's charge of a rising
`inv_8` input up to its 50 % point grows from 13.7 fF at a 25 ps input to 19.0 fF at 1 ns
(hd), and with a 15.7 fF capacitor in place of each receiver cell ngspice puts the quiet
rising hd global far end 6.1 ps early, at 258.1 ps against 264.2 ps with the cell (a
scratch pair deck at a 10 ps victim input, 2026-12-22).

### The network

Each line is cut into $N$ equal π sections of resistance $R/N$. The victim's nodes
$1 \ldots N+1$ run from its driver to its receiver and the aggressor's nodes
$N+2 \ldots 2N+2$ likewise, so $N = 1$ numbers the nodes as the π does. Each section
carries $C_g/N$ to ground, half at each of its ends. The coupling lies evenly over the
parallel run, which is the first share $p = L_p / L$ of the length, and section $k$
takes the part

$$
f_k = \frac{\max\big(0,\ \min(k/N,\ p) - (k-1)/N\big)}{p}
$$

of $C_c$, again half at each of its ends. Node $j$ of a line thus has $C_g/(2N)$ to
ground at the ends of the line and $C_g/N$ between, and

$$
k_j = \frac{C_c}{2}\,(f_{j-1} + f_j), \qquad f_0 = f_{N+1} = 0,
$$

to node $j$ of the other line. At $N = 1$, $f_1 = 1$ and this is the π's $C_g/2$ and
$C_c/2$ at each end. `split` in `circuit.py` gives both lists.

Each end of a line carries one more capacitor to ground. With the tables' receiver the
far end carries the lower level $C_{L-}$ of the receiver's ground part (section "The
receiver"), and the step to its upper level is taken beside the receiver's surface. With
a fixed receiver charge (the form study's receivers) it carries the charge of the edge
its own line makes, or the mean of the rise and fall values on a quiet line, so that
every pair of edges is a network of its own (a network kind). The near end carries the
fixed part of its driver's capacitance, $C_d = C_s + C_m$ of the surface's constant
terms, so that only the part that depends on the voltages is left to the driver.

With $x$ the node voltages and $u = (u_v, u_a)^T$ the currents the two drivers push into
nodes $1$ and $N+2$, the nodal equations are

$$
C\,\frac{dx}{dt} + G\,x = B\,u,
$$

where $B$ has the columns $e_1$ and $e_{N+2}$. $G$ holds only the sections' conductances
$N/R$ between neighbouring nodes of a line. There is no source resistance and no path
to ground, because the drivers hold the lines through their currents. $G$ is therefore
singular, and each line's level (one on its own nodes, zero on the other's) is a mode of
rate 0. `Network.matrices` builds $G$ and $C$.

### Exact modes

$G$ is symmetric and positive semi-definite and $C$ symmetric and positive definite, so
$G v = \lambda C v$ (`Network.modes`, `scipy.linalg.eigh`) gives rates $\lambda_i \ge 0$
and vectors with $V^T C V = I$ and $V^T G V = \Lambda$. A rate below $-10^{-9}$ of the
largest is refused, and round-off about zero is set to zero. With $x = V q$, or
$q = V^T C x$,

$$
\frac{dq}{dt} = -\Lambda\, q + V^T B\, u = -\Lambda\, q + V_p^T u,
$$

where $V_p = B^T V$ holds the rows of $V$ at the two near ends. This is the Laplace
solution of "The exact-pole form" carried to $N$ sections. There as here
$(G + sC)^{-1} = V (\Lambda + sI)^{-1} V^T$, so from a current into port $n$ to node $m$

$$
Z_{mn}(s) = \sum_i \frac{V_{mi} V_{ni}}{s + \lambda_i},
$$

with poles $p_i = -\lambda_i$ and residues $V_{mi} V_{ni}$. The drivers now enter as
currents and not as voltages behind a resistance, which is where the poles at zero come
from.

Over a step from $t_0$ to $t_1 = t_0 + h$ the port currents are taken as a straight
ramp from $u_0$ to $u_1$. Each mode then sees a step of $u_0$ and a ramp of
$u_1 - u_0$ over $h$, whose responses are those of one term $1/(s + \lambda)$, the $y$
and $\rho$ of "The exact-pole form" at $r = 1$ and $p = -\lambda$:

$$
\phi_1 = \int_0^h e^{-\lambda (h - \tau)}\,d\tau = y(h) = \frac{1 - e^{-\lambda h}}{\lambda},
$$

$$
\phi_2 = \int_0^h e^{-\lambda (h - \tau)}\,\frac{\tau}{h}\,d\tau = \frac{\rho(h)}{h}
       = \phi_1 - \frac{1 - e^{-\lambda h}(1 + \lambda h)}{\lambda^2 h}.
$$

With $\Phi_1$ and $\Phi_2$ the diagonal matrices of these weights,

$$
q_1 = e^{-\Lambda h} q_0 + (\Phi_1 - \Phi_2)\, V_p^T u_0 + \Phi_2\, V_p^T u_1 .
$$

Below $\lambda h = 10^{-4}$ (`SERIES`) both closed forms lose their digits to
cancellation, and the weights take their series in $\xi = \lambda h$,

$$
\phi_1 = h\Big(1 - \frac{\xi}{2} + \frac{\xi^2}{6}\Big), \qquad
\phi_2 = h\Big(\frac{1}{2} - \frac{\xi}{6} + \frac{\xi^2}{24}\Big),
$$

so a mode of rate 0 takes $h$ and $h/2$, a line's charge integrating the current
(`weights` in `integrate.py`). The paper's step and ramp responses are thus the
integrator. The update is exact for the network at any $h$, and the only approximation
is the straight line through the drivers' currents, which is second order in $h$.

A lane starts with every node of a line at its driver's rest level, where the surface
gives no current at the input's start level, and $q_0 = V^T C x_0$. A quiet line's driver
is the same surface with its input held at the level that holds its output at the rail
asked for. The step is 1 ps on nets shorter than 500 um and 2 ps on longer ones
(`STEP`). On four table lanes per net in `tests/test_integrate.py`, halving the step
moves no delay by 0.1 ps, and a fixed-step BDF2 on every node at a quarter of the step
comes within 0.1 ps of the modes.

### Newton on the near ends

Write $\tilde q = e^{-\Lambda h} q_0 + (\Phi_1 - \Phi_2) V_p^T u_0$ for the part of $q_1$
that the step carries over. The near-end voltages $z = V_p q$ and their rates at $t_1$
are then affine in $u_1$:

$$
z_1 = a + P\,u_1, \qquad \dot z_1 = c + Q\,u_1,
$$

$$
a = V_p \tilde q, \qquad P = V_p \Phi_2 V_p^T, \qquad
c = -V_p \Lambda \tilde q, \qquad Q = V_p (I - \Lambda \Phi_2) V_p^T .
$$

Each driver's current into its near end is

$$
u = I(v_{in}, z) + C_m\, \dot v_{in} - (C_s + C_m - C_d)\, \dot z
  = \eta(z) + \beta(z)\, \dot z,
$$

with $C_d$ already in the network, $I$, $C_s$ and $C_m$ taken at $v_{in}(t_1)$ and $z_1$,
and $\dot v_{in}$ the input's mean slope over the step. We write $\eta$ for the code's
`alpha`, since $\alpha$ is the paper's factor. The current is affine in $\dot z$, so for
given $z_1$ the currents solve

$$
u_1 - \operatorname{diag}(\beta)\, Q\, u_1 = \eta + \operatorname{diag}(\beta)\, c,
$$

a $2 \times 2$ system per lane, solved in closed form. The network is solved already,
so Newton runs on the two near-end voltages only, on the residual
$z_1 - a - P u_1(z_1)$. The slopes of $\eta$ and $\beta$ in $z$ are taken by a
difference of 10 µV in the step's first iteration and serve its later ones, which move
$z$ by well under a millivolt. Each step starts from the straight extrapolation of the
two steps before, and a lane's Newton stops when its last move is under 1 µV. Settled
lanes leave the iteration once they make up a quarter of those left, because taking
them out copies every lane array; the others iterate on. After `NEWTON` (12)
iterations the point is refused, with a message that names the kit, cell, corner, RC
corner and net, the point (each line's edge and slew) and the offset. A batch that
reaches 400 000 steps (`MAX_STEPS`) refuses the lanes still running. Once $u_1$ is known,
$q_1$ follows, and the far ends are $x = V q_1$ at nodes $N+1$ and $2N+2$.

### A change of input slope

Each step takes the input's mean slope over the step, so the slope changes from one step
to the next where a ramp starts or ends. The Miller current $C_m \dot v_{in}$ steps
there. A step of current into the network moves the node rates at once, by

$$
\Delta \dot z = Q_0\, \Delta u, \qquad Q_0 = V_p V_p^T,
$$

the ports' block of $C^{-1} = V V^T$, and the drivers' own capacitive current
$\beta \dot z$ steps with it. The nodes share the charge, and the current's step solves

$$
\Delta u - \operatorname{diag}(\beta)\, Q_0\, \Delta u = C_m\, \Delta \dot v_{in} .
$$

`kick` in `Driven.run` adds $\Delta u$ to $u_0$, so the step's straight line starts
where the current truly is. Without it the line runs from the current before the change
and spreads the jump over a whole step, an error of first order. In a run of `Model.run`
at steps of 4 to 0.25 ps on the hdll `inv_8` driver of the CI sample (global net, four
sections, 18 fF at each far end), the last 50 % crossing of a quiet rising 10 ps victim
moved by 0.057, 0.024 and 0.010 ps from 2 to 1, 1 to 0.5 and 0.5 to 0.25 ps without
the kick, each move about 0.4 of the one before. With it the moves were 0.020, 0.007 and
0.002 ps, and the ratio fell from a third to a quarter, as a second-order error's does.

### The receiver

Each far end carries the receiver cell's own surface, so that its Miller charge follows
its output (`receiver_fit` in `model.py`, receiver `surface-fit`). The pair is one cell,
so it is the driver's surface, with its Miller capacitances $C_m$, $C_{mn}$ and $C_{mp}$
multiplied by one scale $\kappa$, beside a ground part. The driver's timed refit sets its
Miller capacitances to the output's delays and slews, not to the charge its input takes,
so the receiver takes its own scale.

The ground part's charge is a function of the input voltage alone, as a gate's is, so a
rising and a falling input that cross the same voltages take the same charge. It has
two levels, $C_{L-}$ under VDD/2 and $C_{L+}$ over it, joined by a logistic step of
50 mV (`ground_step`):

$$
C_L(v) = C_{L-} + (C_{L+} - C_{L-})\,\frac{1}{1 + e^{-(v - V_{DD}/2)/0.05\,\mathrm{V}}} .
$$

A rising input's first half sees mostly $C_{L-}$ and a falling input's mostly $C_{L+}$;
the step leaves the share $s = 0.05\,\mathrm{V}\,(\ln 2 - \ln(1 + e^{-V_{DD}/0.1\,\mathrm{V}}))/(V_{DD}/2)$,
0.0385 at 1.8 V, of the other level in each first half (`step_charge`). Over a whole
swing either way the ground part takes $(C_{L-} + C_{L+})/2$.

The drive deck measures the input's charge up to its own 50 % point over VDD/2, per input
edge, at input slews of 25, 100, 200, 400 and 1000 ps, with the output into 1 fF (`pin_charge_F`
in the driver record). For a given $\kappa$ the scaled surface is integrated on the same
ramps into the same 1 fF (`miller_charges`, explicit Euler, 2000 steps up to the 50 %
point). The means $\bar r$ and $\bar f$ of what its Miller charge leaves of each edge's
five measurements give both levels,
$C_{L-} + s\,(C_{L+} - C_{L-}) = \bar r$ and $C_{L+} - s\,(C_{L+} - C_{L-}) = \bar f$.
$\kappa$ minimizes the squared misses of all ten, by scipy's bounded scalar
search on 0 to 2. The fitted receiver is then checked over the whole swing: its Miller
charge over the drive deck's 100 ps pin-capacitance run (20 ramp lengths, 4000 steps) plus
$(C_{L-} + C_{L+})/2$ against the charge that run measures (`pincap_F`). A fit that leaves
a charge more than 10 % off its measurement, at any slew or over the whole swing, or a
level that is not positive, is refused. The table record keeps the scale, both levels and
both sets of charges (`network.receiver_fit`).

On the drivers of `acxpi run ci` (2026-12-26) $\kappa$ is 0.555 (hd) and 0.636 (hdll);
$C_{L-}$ and $C_{L+}$ are 11.61 and 9.49 fF (hd) and 12.51 and 9.05 fF (hdll). The
whole-swing charge comes within 2.1 % of its measurement (hd, 16.11 fF against 16.45 fF
rising) and 0.3 % (hdll). A ground part of one capacitor per input edge, the form before
this one, fitted the same half charges but took its first half's value over the whole
swing, and so missed the whole-swing charge by 8.7 % high rising and 8.8 % low falling
(hdll; 3.9 % and 7.7 % hd). Where a fast aggressor drags a slow victim, the victim's
far end crosses 50 % after the aggressor's receiver has switched, so that charge moved
it. In `acxpi verify --all` (2026-12-26) the two levels took the hdll global rising
`delay_same_zero_offset` at aggressor 62.5 ps, victim 400 ps from 114.15 to 111.31 ps
(ngspice 105.40 ps), the hd global falling one at 10 and 112.5 ps from 1.02 to
1.34 ps (ngspice 3.43 ps), the hdll global falling one at 10 and 175 ps from -32.92 to
-32.07 ps (ngspice -29.93 ps) and the hdll global falling `delay_opposite_zero_offset`
at 50 and 10 ps from 82.97 to 83.12 ps (ngspice 87.74 ps); all four still miss
(`signoff/pending`). At the six named grid points of the hdll falling
`delay_same_zero_offset` and the three of `delay_opposite_zero_offset`
(`acxpi/data/points.toml`) the pair deck's own step limit (20 ps on the global net) puts
ngspice up to 0.95 ps later than a 0.5 ps step does (scratch runs of the same deck,
2026-12-26); against the 0.5 ps runs those points come within 0.86x and 0.99x of the
bound. The judge is the deck as it stands. In a scratch pair deck with current probes
at the hdll rising point (62.5 and 400 ps, 2026-12-23), the victim's driver surface sank
2 to 5 % more current than the cell while the aggressor dragged its output ahead of its
input, 3.1 fC more up to the far end's crossing, a part of the plane that no lumped fit
point crosses.

The far end gives up $C_m (\dot z_f - \dot y)$, where $y$ is the receiver's output. That
output has no load but its own capacitance:

$$
(C_s + C_m)\, \dot y = I(z_f, y) + C_m\, \dot z_f .
$$

Eliminating $\dot y$ gives the far end's current

$$
u_f = \frac{C_m}{C_s + C_m}\, I(z_f, y) - \frac{C_m C_s}{C_s + C_m}\, \dot z_f ,
$$

of the same form $\eta + \beta \dot z$, so $u_1$ solves a $4 \times 4$ system. The
output is carried by the trapezoid rule, $y_1 = y_0 + \tfrac{h}{2}(\dot y_0 + \dot y_1)$,
and Newton runs on six unknowns (the four port voltages and the two outputs) with a
Jacobian taken by differences (`_newton_receivers`), from a guess that carries each
unknown's last three values on by a quadratic. Each driver depends on its own near end
only and each receiver on its own far end and output, so three surface calls of each give
every column. Each lane keeps its own Jacobian until one of its steps takes more than 3
iterations (`REUSE`), and a lane that does not settle on it takes a fresh one before it is
refused. A lane leaves the iteration once its own move is under 1 µV, so its values do not
depend on the other lanes of its batch. Its port currents at the end of the step then
follow from its port voltages through the step's weights, and its output slopes from the
receivers' surface at that point. On 72 hd global table points the delays came within
0.0007 ps of the same integration with a 1 nV tolerance, where a Newton that ran the
whole batch until its slowest lane settled left them up to 0.009 ps off (scratch runs,
2026-12-23). The count limit is the same, and the change of input slope is taken over all
four ports with the Miller step at the near ends only.

The form study's `surface` receiver is the same surface unscaled, beside the pin
capacitance less the Miller share that the surface takes over the whole 100 ps
pin-capacitance run, the mean of both edges on both lines.

With the receiver the table sets take 160 s (hdll) and 181 s (hd) for the local net and
523 s (hdll) and 472 s (hd) for the global one on one core each (`acxpi run ci` on
2026-12-23, the four sets at once on eight cores), against 103 to 295 s with the fixed
charge.

### What a lane records

A lane is one integration, one table point at one offset. It records:

- the victim far end's first and last crossings of VDD/2, in either direction, after
  the victim input starts, each placed by linear interpolation between two steps;
- each far end's first pass of its 90 % level (0.9 VDD rising, 0.1 VDD falling) in its
  own direction after its own input starts;
- the victim far end's highest and lowest values, and its level before anything moves;
- the victim receiver output's first and last crossings of VDD/2 after the victim input
  starts, which only the crosstalk SDF's max takes.

A lane asked for its waveforms also keeps the victim's near- and far-end voltages at
every step. Only the crosstalk SDF asks for them, and its max lanes run to their stop,
because the receiver's output can cross after the far ends have settled.

A delay lane runs to its stop, which is the later ramp's end plus `SETTLE` (3) times the
slower far end's 90 % time, $\max(v_{90}, a_{90})$ of "Offset search and batches", or the victim
ramp's end plus $3 v_{90}$ for a quiet aggressor. It ends earlier once both inputs are
over and every moving far end sits past its 90 % level, because what is left of either
edge, at most a tenth of a swing, cannot pull the victim back through 50 %. A run that
measures the 90 % times ends once each moving far end has passed its level, and the
noise lanes of the section rule run to their stop. The rules are tested every 32 steps
(`COMPACT`), and a finished lane leaves the batch then.

### Offset search and batches

The offset is the aggressor input's start less the victim's, and the earlier input
starts at 20 ps (`START`), as in playback. A searched point's offsets run from
$-a_{90}$ to $+v_{90}$. $a_{90}$ is the aggressor's far-end 90 % time after its input
starts, with the victim held at its own start level, and $v_{90}$ is the victim's, with
the aggressor held at the aggressor's own start level. Playback measures the same two
times in ngspice for its own range.

The worst delay of a long net has cliffs: a late aggressor pulls the far end back
through 50 % and the last crossing jumps by hundreds of picoseconds. A search that
refines around the single best scan offset can stop on either side of a cliff, and a
resistance switch in the closed form makes its delay jump in the same way. So we scan
the whole range with 64 equal offsets (`MODEL_SWEEP`; playback scans 31, `SPICE_SWEEP`),
take the scan's local extremes, and refine each one whose value lies within the judge's
own bound of the best, max(5 % of |best|, 2 ps), at most two (`EXTREMES`). A band of 5 %
of the best alone would collapse near a best delay of zero, where the falling
`delay_same` tables sit. Each extreme's bracket is the neighbouring scan offsets, and
8 golden-section steps (`STEPS`) narrow it, probing the larger side. The point takes the
extreme of every offset evaluated. The code is `Search` in `acxpi/coupled/search.py`,
and playback runs the same class on ngspice's values, so that both choose the offsets
to refine by one rule.

`evaluate` in `model.py` takes every point of every table of a net together. One batch
gives the 90 % times of every range, one batch holds every zero-offset point with the
64-offset scan of every searched point, and each of 8 more batches carries one
golden-section step of every bracket of every searched point. The lanes of a batch may
sit on different networks (the far-end loads differ by edge), so `Driven` keeps the modal
matrices of each network and multiplies each network's block of lanes by its own. One
`Driven.run` carries a whole batch with the lanes as the leading axis of every array.

The step is 2 ps on both nets (`STEP`). Over the 252 base grid points of the quiet and
zero-offset hdll tables, halving it moved no local delay by more than 0.026 ps, while on
the global net halving a 4 ps step moved delays by up to 0.15 ps, over the 0.1 ps rule
(a scratch run on 2026-12-20). `tests/test_integrate.py` holds the rule at 2 ps on both
nets.

The delay is the crossing the kind takes less `time_origin` of the victim input, its
50 % point $t_v + T_v / 2$. The ramp's own time to 50 % is thereby subtracted, and the
driver's intrinsic delay is part of the integration, so nothing is added.

### The number of sections

$N$ is the smallest power of two for which doubling $N$ moves each of four figures by
under 0.5 % (`SECTION_SHARE`): the quiet delay of both edges at a 10 ps victim, and the
peak noise of a quiet victim held low under a rising 10 ps aggressor and held high under
a falling one. The rule tries at most 64 sections (`MAX_SECTIONS`), and a net whose
figures still move from 32 to 64 is refused. The table record keeps $N$ and the four
figures of every $N$ tried. With the CI sample's drivers `choose_sections` stops at 1 on
the 50 um met1 net and at 4 on the 2 mm met4 net. `tests/test_integrate.py` holds the
local net at one section and the global net above one, with the rule met there.

### Functions shared with the closed form

Both forms take three things from `circuit.py`, and from nowhere else: the aggressor's
edge for an alpha (`aggressor_edge`), the split of $C_g$ and $C_c$ over the nodes
(`split`, which the closed form calls with one section), and a delay's time origin
(`time_origin`). A change to any of them, such as a planted fault, moves the table and its
`paper` column together.

Playback keeps its own rule for the aggressor's input in `pair.sp`
(`tables.aggressor_edge`). A fault planted in the shared function must not move ngspice,
or the judge would follow the model it judges and the fault would pass unseen.

## Tables

The delay tables (`acxpi/coupled/tables.py`) take the current-source form of the
previous section. They run from the victim input's 50 % crossing to the victim
receiver's input at 50 %, over the aggressor's input slew (rows, 10 ps to 1 ns) and the
victim's input slew (columns, 10 ps to 400 ps), per victim edge:

| table | aggressor | crossing | offset |
|---|---|---|---|
| `delay_quiet` | held at the level the victim leaves | last | none |
| `delay_same` | same edge | first | the least delay over the range |
| `delay_opposite` | opposite edge | last | the greatest delay over the range |
| `delay_same_zero_offset` | same edge | first | zero |
| `delay_opposite_zero_offset` | opposite edge | last | zero |

The delay invariants, worst >= quiet >= best and a worst delay that does not grow as the
aggressor slows, are judged with max(5 %, 2 ps) as their tolerance, so a written table may
rise by less than that from one aggressor slew to the next, and a report that lists no
break means none beyond that tolerance.

Beside every value and its offset the table record keeps the closed form's value at the
same point, the `paper` column, in two forms: `matched`, the four-moment two-pole form,
and `exact`, the π's exact poles. `Paper` in `acxpi/coupled/paper.py` computes it as
the sections above describe. Each driver is its Thevenin source on the net's π with
the receiver's charge up to its own 50 % point, and the quiet aggressor of `delay_quiet`
sits behind the held line's chord resistance. The offset runs from the aggressor's far
end past 90 % as the victim input starts to the aggressor starting as the victim's quiet
far end passes 90 % (`settled`), searched by the same rule on 31 offsets: each of its
delays is a scalar root search, and 64 would double the column's cost. The record also
keeps the Thevenin sources, the slews where a source took a zero-length ramp, and the
held-line resistances it used. The closed form is never written as a table.

### The grid

The worst delay's cliffs move with the slews, so a point between grid corners can sit
across one, where the bilinear value mixes corners on both sides. Each victim edge's
tables therefore start on the base axes above and gain a row or a column at the middle
of an interval where the model's value there differs from the bilinear value (the mean
of the interval's two ends on that grid line) by more than 0.2 of the bound,
max(5 % of the model, 2 ps). The tables refine in two groups, each on axes of its own:
`delay_quiet`, `delay_same` and `delay_opposite` share theirs, so that the invariants
compare values at the same points, and the two zero-offset tables share theirs. Every
interval of both axes is checked on every grid line of the other axis, in any table of
the group, the worst ones are added first, and the check repeats on the new intervals
until nothing is over the share. A zero-offset point costs one lane where a
searched point costs about a hundred, so the counts differ: at most 16 rows and 16
columns for the searched group and 32 for the zero-offset group (`REFINE_LIMIT`). The
midpoints that are added are already computed, so a round costs only its new midpoints,
and every round of both edges is one batch.

A count that is spent must not leave a written table over the bound between its points.
Once a count is spent, every interval of the group's final axes is checked again, and
the record keeps each table's intervals still over the share. `acxpi verify` counts such
a table as a miss, with its worst middle, so that it is left out and stands on
`signoff/pending` until its grid settles. The record also keeps, per edge and group,
each added slew with its ratio and the table that called for it, and which counts were
spent. Verify's unseen points follow each table's own axes by the same index rule.

The middles of cells, off the grid lines of both axes, are not checked. With them the
global table sets took about 500 s a set on one core instead of about 300 s, and most
zero-offset grids reached their count of 32 with cell middles at 0.21 to 0.26 of the
bound (`acxpi run ci` on 2026-12-22, eight cores). Playback judges cell middles at each
table's two between points and at its named points.

### Noise tables

The noise tables (`acxpi/coupled/noise.py`) hold the quiet victim's peak at its far end,
as a share of VDD off its rest level, over the aggressor's input slew (rows, the delay
tables' 10 ps to 1 ns) and the ratio $C_c/C_g$ (columns). There are two per net: the
victim held low under a rising aggressor and held high under a falling one. The ratio
axis scales $c_c$ at the net's $r$ and $c_g$, as the paper's Table 6 study does, over
0.1, 0.3, 1, 2, 3 and 6 with the drawn ratio added (3.757 on the local net and 4.194 on
the global one at nominal RC); a drawn ratio at or above the last base point would add
1.5 times itself to end the axis above it.

Both lines are the fitted surfaces on the net's $N$ sections of the delay tables, the
victim's input held and the aggressor's input a ramp. A lane runs the aggressor's ramp
and three times its far end's 90 % time beside the held victim on the same scaled
network, and the peak is taken at the integration steps. $N$ is chosen at the drawn
ratio; at both ends of the ratio axis doubling it moves no peak of a 10 ps aggressor by
0.5 % or more (`tests/test_noise_model.py`). Where the aggressor pushes the
victim's near end off its rail, the surface's current there holds it, so the peak falls
as the driver holds harder, with no linear resistance assumed.

The `paper` column holds the closed form at every point in three forms: `truncated`, the
paper's own truncation at the second moment (design review, C6), `matched` and `exact`.
The victim sits behind `hold()` of its state (design review, C5) and the aggressor is its
Thevenin source found on the π with the scaled $c_c$. The noise tables are not refined:
the peak is smooth in both axes, and the fixed unseen points lie on the base axes. Their
inside pair shares an aggressor slew, so that the noise invariant (the peak does not fall
as $C_c/C_g$ grows, within 0.03 VDD) can be checked on ngspice's own values as well as on
every row of the written table.

## The crosstalk SDF

No timing tool here reads the crosstalk tables, so they reach OpenSTA as an SDF of the
pair whose triples are min:typ:max of the best, quiet and worst delay. At the path's
input slew, which must be a grid line of both axes, min and typ take the written
`delay_same` and `delay_quiet` values and their offsets. The model runs each of them
again at its written offset and keeps the waveforms. The run must give back the written
value within 0.05 ps, or the tables were not written by this model.

Max takes the path's own worst offset instead of the table's. The far end's last
crossing that sets `delay_opposite` can come from a shallow dip late in the edge, pulled
back just through 50 % by an aggressor that starts late, and the receiver does not
follow such a dip. The model therefore searches the offset range of `delay_opposite`, by
the tables' own search, for the greatest delay from the victim input's 50 % to the
victim receiver output's last 50 % crossing, with the aggressor switching against the
victim. It runs that offset again for the waveforms, and the far end's crossing that the
path takes is its pass in its own direction nearest the receiver output's crossing. The
max place is written only where `delay_opposite` is.

Each delay is split into three parts:

| part | SDF entry | value |
|---|---|---|
| driver | `IOPATH A Y` of the driver | victim input 50 % to the driver output's 50 % crossing in the model's waveform (the same first or last crossing as the table) |
| wire | `INTERCONNECT` driver output to receiver input | the far end's crossing less the driver part |
| receiver | `IOPATH A Y` of the receiver | the receiver's written Liberty table at the far end's slew and no load |

The far end's crossing is the table value for min and typ. The far end's slew is the
20-80 % time of the edge that passes 50 % at that crossing, from the last pass of its
start level before the crossing to the first pass of its end level after it. Liberty
holds the receiver's delay of a clean edge only, so where the max run's far end passes
50 % more than once, the receiver part is the model's own, its output's crossing less
the far end's. A clean edge keeps the Liberty delay, because the model's receiver output
crossed 5 to 17 ps before ngspice's at twelve zero-offset points of both kits' global
nets (scratch pair decks, 2026-12-23). The receiver's output is open in the pair deck, so the
Liberty table is taken at zero load, below its first index, by the slope of its first
interval as OpenSTA extrapolates. Both lines get the same triples, because the pair is
one cell on two equal lines. A table that stands on `signoff/pending` leaves its place
of every triple empty, and the SDF says so in a comment. OpenSTA then counts that line's
arcs as unannotated and takes its own delay for the empty place, with the coupling
grounded, so that path is timed without crosstalk.

OpenSTA 3.1.0 takes the first value of a triple for min paths and the third for max
paths, and reads no typ value. The quiet arrival is therefore timed from a copy of the
SDF with each triple's typ value in all three places.

The timed path compares OpenSTA with ngspice of the same path in the pair deck, with the
receiver's output measured as well. Min runs against the aggressor switching with the
victim at the table's best offset (the first crossing of the receiver's output), and typ
against the aggressor held at the victim's start level. Max is judged against ngspice's
own greatest delay to the receiver output's last crossing over the offset, with the
aggressor switching the other way: a sweep of 31 offsets over ngspice's own range (from
$-a_{90}$ to $+v_{90}$, as in playback) and 8 golden-section steps around up to two of its
maxima, one deck a step (`worst_paths` in `acxpi/sta/path.py`). A run at the model's
worst offset gives the driver output's crossing for the split. OpenSTA's own arrival
from the SPEF runs against the same deck with every coupling capacitor moved to ground
at both its ends, which is the circuit that OpenSTA times without crosstalk analysis.
The limit is 10 % of the ngspice arrival.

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
`inv_8` driver at `tt_025C_1v80` that `acxpi run ci` fitted on that day, rounded: $R_d$
918 ohm (rise) and 396 ohm (fall), holding resistance 189 ohm (low) and 591 ohm (high),
and input pin 16.45 fF. The fit on the shipped fit points (2026-12-22) gives 913 and
393 ohm, 185 and 611 ohm and the same pin; the figures were not made again.

Design review
=============

We keep every finding on the plan in one table: the first review of the architecture
(R1-R14), the cases of the second review (C1-C6), the review of the change made for
them (F1-F5) and the change to the tables' form (G1-G13), and the review of the
timed path and the fit (G14, G15), and the plan for step 5 (H1, H5), all from "Design review of the
architecture" and its later sections.
Each row gives the case that fails, how bad it is, what was changed (or why nothing
was), and the test or run that covers it now. Where the part is not built, the row names
the ``signoff/pending`` row under which it stays open.

Figures in a failing case are those the review quoted from its own readings and runs,
unless the row names an acxpi command that made them.

Severity is *high* where a wrong model could pass every gate, or a correct one fail a
gate, *medium* where a part cannot be built or a gate cannot run as planned but the
failure shows, and *low* for cost and planning.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, or open under
   * - R1
     - A ramp behind a resistor, fitted per slew, missed the driver pilot by 24x on hd
       ``inv_8``; one ``(t0, ramp, Rd)`` cannot serve a 28 fF local load and a 600 fF
       global one.
     - high
     - Current-source driver sampled along the whole edges of 8 runs, with a form study
       and a stop rule.
     - ``python -m acxpi.driver.study`` and the report "Driver-form study";
       ``tests/test_driver_study.py`` (judge and ``evaluate``); ``tests/test_driver.py``
       (Rd against a hand calculation, for the committed and for a fresh fit).
       ``Driver.thevenin`` by an effective-capacitance iteration per net, the other line
       held behind its holding resistance: ``tests/test_thevenin.py`` (a pi with no wire
       resistance against the driver's own ``predict`` within 2 ps, the near end against
       an ODE integration with and without the held line, the round limit refused).
   * - R2
     - Ground capacitance of an isolated wire puts the drawn ``Cc/Cg`` at 1.33 instead of
       2.4-3.8 and the global glitch 19 % low, and no test sees it because model,
       ladder, SPEF and playback share the number.
     - high
     - ``cc`` and ``cg`` from the kit's OpenRCX tables with the one-neighbour rule;
       Magic extraction as a second source.
     - ``acxpi/kit/process.py``; ``tests/test_process.py`` (the layer map, ``r``,
       ``cc`` and ``cg`` against a hand calculation from the file's rows, refusals, and
       the Magic extraction of both default nets against the 1.5 bound); the report
       "Process data" (``python -m acxpi.reports.process_data``). Magic's ``cg`` misses
       the bound on both nets (1.65 and 1.56): open under
       ``acxpi:process-data:magic/local/cg`` and ``acxpi:process-data:magic/global/cg``.
   * - R3
     - At zero offset the aggressor-slew invariant fails on the first pair (hd
       ``inv_8``, global, +32 % from a 10 ps to a 1.5 ns aggressor), and an opposite
       aggressor can be faster than quiet.
     - high
     - Alpha -1 and +1 tables are worst and best over the offset; zero-offset tables
       only for the paper comparison; invariants also on playback values.
     - ``acxpi/coupled/tables.py`` writes quiet, best and worst over the offset, and the
       zero-offset tables. ``acxpi verify ci`` (in ``.ci/run``) checks worst >= quiet >=
       best and a worst that does not grow with the aggressor slew on every table and on
       the playback values, with the bound as tolerance; ``tests/test_verify_judge.py``
       tests both judges just past the tolerance in both orders. ngspice's own values
       break the second rule on the global net (hd rising victim): listed under
       ``acxpi:invariant:*``, as are the model's breaks. Noise: open under
       ``acxpi:verify:invariants``.
   * - R4
     - The two-pole denominator has complex roots at low ``Cc/Cg`` and always at
       ``Cc = 0`` (where the lumped-coupling fault puts it): NaN or a crash, and a crash
       is no catch.
     - high
     - Closed forms for real, repeated and complex pairs; tests at ``Cc = 0`` and both
       ends of the ratio axis.
     - ``tests/test_coupled.py`` (each pole kind against an ODE integration, the ramp
       continuous at its end, ``Cc = 0`` and a ratio of 20 finite);
       ``tests/test_coupled_pi.py`` (real, complex and repeated pairs against ``pi.sp``).
       Over the report grid the matched form gives real pairs only; the complex and
       repeated cases are small-``CL`` circuits built for the test.
   * - R5
     - hdll has no technology LEF and lies outside ``sky130A/libs.ref``.
     - medium
     - Layer RC is sky130A process data for both kits; per-kit paths in the catalogue.
     - ``acxpi/data/catalogue.toml`` (hdll uses the sky130A technology LEF);
       ``tests/test_study.py`` (hdll net widths and spacings against it);
       ``tests/test_process.py`` (both kits read the same process data).
   * - R6
     - A build that drops its own misses would hide a regression or a planted fault
       (signoff only notes a missing arc), and one that writes rows turns a regression
       into SIGNOFF OPEN.
     - high
     - Only committed rows leave items out; the build reads the list and never writes
       it; verify fails on a miss without a row and on a row whose item passes.
     - ``acxpi run`` has no code that writes ``signoff/pending``; a delay table is left
       out only where a committed row names it (``tests/test_tables.py``). ``acxpi
       verify`` fails on a miss with no row and on a row whose item passes
       (``tests/test_verify_judge.py``, both ways). ``tests/test_pending.py`` checks
       that every unbuilt table has its row.
   * - R7
     - Planted faults too small to see: local-net noise at the drawn ratio is 0.021 VDD,
       so lumping the coupling passes a 0.03 VDD bound; a ramp fault in the driver fit
       is absorbed by the fit.
     - high
     - Each fault sits in ``coupled/`` and names items where its effect is at least
       twice the bound; playback reads ``.meas`` values only.
     - The three ``[[fault]]`` entries of ``signoff/hdll.toml`` and ``signoff/hd.toml``
       (patches in ``tests/faults/``), run by ``signoff run`` in CI: each build computes
       only its named points (``acxpi run ci --items``) and ``acxpi verify ci --items``
       judges them against ``reports/verify-full.json``. Effects on the named points,
       measured on patched copies on 2026-12-21: alpha sign 7.8x to 39.7x the bound
       (global ``delay_same`` and ``delay_opposite`` at the 10 ps aggressor), coupling
       lumped 4.0x to 11.5x (global noise at Cc/Cg 6), ramp not subtracted 14.7x to 123x
       (``delay_quiet`` at the 400 ps victim, both nets). Lumping the coupling left the
       section rule without noise to settle on, so the rule now counts a noise peak
       under 1e-6 VDD at N and 2N as settled (``tests/test_noise_model.py``). Each
       point, clean and faulted, with the paper form's response beside it: the report
       "OpenSTA and the planted faults".
   * - R8
     - One failed ``.meas`` (a disable edge with no 50 % crossing, a fixed stop time
       that misses 80 % at the slow corner) loses a whole cell with no error to list.
     - high
     - Errors name deck, point and arc and are never cached; stop time per point.
     - ``tests/test_spice.py``; window rule in ``acxpi/driver/measure.py`` and
       ``tests/test_measure.py``. Open: ``acxpi:liberty:three-state``.
   * - R9
     - Playback of every table at every corner is about 62 minutes on 2 cores at a
       20 ps step before signoff runs.
     - medium
     - A named CI sample, the full study outside CI with a committed report, a step
       rule and a window rule.
     - ``acxpi/data/studies/ci.toml``; ``tests/test_drive_step.py`` (drive deck against
       a 10x finer step). Pair decks: 2 ps local and 20 ps global, each against a 10x
       finer step within 0.5 % (``tests/test_pair_deck.py``; -0.043 % and -0.085 % on
       the run that made it), stop times from the deck's own window rule or from
       ngspice's own far-end 90 % times. Deck wall times: the report "Crosstalk delay
       tables against playback".
   * - R10
     - signoff notes ``three_state_disable`` as not simulated, so nothing judges it; a
       load axis at 1.5x the global load is four times what ``einvp_2`` is sized for.
     - medium
     - acxpi's own disable measure and playback; a load axis per cell with
       ``max_capacitance`` at its end.
     - Open: ``acxpi:liberty:three-state``,
       ``hdll:liberty:sky130_fd_sc_hdll__einvp_2/tt_025C_1v80/present`` and its hd
       twin, ``acxpi:process-data:rc`` (the load axis).
   * - R11
     - Yosys cannot map with a one-cell library, nor with the five cells without a
       buffer, and skips ``einvp_2`` as three-state.
     - medium
     - ``buf_2`` in each kit, a merged library per kit and corner, a ``tribuf``
       techmap rule.
     - The merged library is written (``build/lib/<kit>/<corner>.lib``).
       Open: the ``buf_2`` rows of both kits, ``acxpi:synth:yosys``.
   * - R12
     - A full CharLib sweep of every transition is about 8 core-hours.
     - low
     - Its own work item, a 3 x 3 subset, never in CI.
     - Open: ``acxpi:report:charlib-peer``.
   * - R13
     - The stored paper has no equations.
     - medium
     - acxpi derives them in ``doc/method.md`` and checks them against the exact pi in
       ngspice.
     - ``doc/method.md``; ``tests/test_coupled_pi.py`` and the report "Coupled model
       against the exact pi" (``python -m acxpi.reports.coupled_model``). The matched
       form misses 2.5 % or 1 ps on the global net's delays (worst 3.47x at zero
       offset): open under ``acxpi:coupled:pi-check/global/*``.
   * - R14
     - Work items held too much for one session.
     - low
     - The order of work in nine steps, process data moved out of the first.
     - The issues follow that order; every later step stands in ``signoff/pending``.
   * - C1
     - With the alpha sign inverted, the model's worst offset lies where the edges do not
       overlap, and a search around it never reaches the true worst, so a too-fast
       worst table passes.
     - high
     - ngspice finds its own extreme: a fixed sweep of 15 offsets over the whole overlap,
       set without the model's offset, then a golden-section refinement. Held by
       reasoning.
     - ``pair_sweep.sp`` measures the range in the same ngspice session and sweeps it;
       ``acxpi/coupled/search.py`` refines, for the model and for playback alike.
       ``tests/test_search.py`` (an extreme 820 ps from the model's offset is found
       within 5 ps); ``tests/test_pair_deck.py`` (the sweep spans the overlap). The
       offsets each side chose are in the report "Crosstalk delay tables against
       playback".
   * - C2
     - A victim pushed back through 50 % crosses three times; a first-crossing search
       and a ``.meas`` with ``RISE=1`` agree and are about 20 % short of the worst.
     - high
     - Worst delay at the last 50 % crossing, best at the first, in ``coupled/`` and
       ``pair.sp`` alike, with a test waveform that crosses three times. Held by
       reasoning.
     - ``coupled/``: ``tests/test_coupled.py`` (a global-net waveform that crosses three
       times, worst at the last and best at the first), ``pi.sp`` measures both
       crossings. ``pair.sp``: ``tests/test_pair_deck.py`` renders its measurement lines
       on a waveform that crosses 50 % three times, and takes the first and the third.
   * - C3
     - Said that hd netlists carry junction areas and hdll ones do not. Wrong on this
       machine: neither kit gives ``ad``, ``as``, ``pd`` or ``ps`` for any catalogue
       cell. The hdll CDL does carry ``sa``, ``sb``, ``sd``, which the hd SPICE lacks.
       On hdll ``inv_8`` (tt, 50 ps input, 50 fF) they move the rise delay from 86.5 to
       77.1 ps and the fall delay from 44.9 to 47.3 ps.
     - low
     - None for the netlists: both are kept as signoff simulates them. The
       hdll-versus-hd report must name the difference.
     - ``tests/test_kit.py`` (no junction geometry in either kit, hd devices carry
       ``w`` and ``l`` only); the delays from
       ``.venv/bin/python tests/cases/hdll_diffusion_params.py`` (ngspice-45).
       Open: ``acxpi:report:hdll-vs-hd-glitch``.
   * - C4
     - CI plays back only ``inv_8`` and ``mux2_1``, so a driver change that moves
       ``nor2_4``'s worst delay 20 % or doubles a disable arc passes CI.
     - high
     - CI rebuilds every table and plays back every three-state disable arc; tables
       outside the sample are judged as F5 says.
     - ``acxpi verify ci`` in ``.ci/run``: ``acxpi run ci`` rebuilds every table the
       default study writes (the ci study has its kits, cells, corners, RC corners and
       nets, ``tests/test_study.py``), the setups of the study's ``[verify]`` sample are
       played back, and the hd local tables are judged at their fixed unseen points
       against ``reports/verify-full.json`` (``acxpi/verify/full.py``,
       ``tests/test_verify_noise.py``: a table moved just past the bound at one point
       fails with the committed report unchanged, a stale entry fails naming its
       table). Open for the disable arcs: ``acxpi:verify:three-state-playback``.
   * - C5
     - The noise model had no holding resistance for a quiet victim; an edge's ``Rd`` is
       about twice it, enough to fail the 0.03 VDD noise bound.
     - high
     - ``hold(state)`` in ``driver/``, for the quiet victim and the quiet aggressor.
       Held: in the report "Driver-form study" hd ``inv_8`` falls through 396 ohm on
       an edge and holds low through 189 ohm.
     - ``Driver.hold``; ``tests/test_second_sim.py`` (within 20 % of a DC sweep of the
       transistors, either rail); ``tests/test_driver.py``. The closed form seats a quiet
       source behind its holding resistance (``tests/test_coupled.py``, the resistance
       schedule). The delay tables seat every driver outside its ramp behind ``hold()``.
       The quiet line beside a moving one, in the effective-capacitance iteration and as
       the quiet aggressor, sits behind the chord of the fitted current at the peak of its
       own bounce, which is ``hold()`` for a small bounce (``acxpi/coupled/tables.py``,
       ``tests/test_thevenin.py``, ``tests/test_tables.py``). The noise tables' ``paper``
       column seats the quiet victim behind ``hold()`` of its state
       (``acxpi/coupled/noise.py``); the tables themselves hold it by its fitted surface,
       past the rail as well (``tests/test_noise_model.py``, against a BDF2 of the same
       surface). Their playback at the unseen points: every ``inv_8`` noise table within
       0.36x of 0.03 VDD (``acxpi verify --all``, report "The full study's playback").
   * - C6
     - Dropping the higher powers of ``s`` misses the noise bound. On the case's circuit
       (Rd 200 ohm, R 300 ohm, Cg 150 fF, Cc 200 fF, step aggressor) the exact pi peaks
       at 0.263 VDD, the truncated form (b1 70 ps, a1 245 ps, a2 14981 ps^2) at 0.210
       and the form matched to the moments (a1 215 ps, a2 8531 ps^2) at 0.251.
     - high
     - The tables use the matched form; the paper's truncation only for the paper's
       figures; the closed form is held to 0.01 VDD against ``pi.sp``.
     - Figures from ``.venv/bin/python tests/cases/pi_truncation.py``.
       ``tests/test_coupled.py`` (the matched forms hold four moments);
       ``tests/test_coupled_pi.py`` (every noise point of the report grid within
       0.01 VDD of ``pi.sp``, worst 0.73x; the truncation reaches 7.58x and gates
       nothing). The noise tables keep the truncated form beside the matched and exact
       ones at every point; at the unseen points it misses ngspice by up to 0.098 VDD
       on the hd global net held high, against 0.048 matched and 0.041 exact (report
       "Crosstalk noise tables against playback").
   * - F1
     - The four-moment form can get a right-half-plane pole for a parallel run of
       3-55 % of the length on met1 and 3-29 % on met4 (50 um met1, 10 um run: a 50 %
       crossing at 8.5 ps against 15.3 ps for the exact pi).
     - high
     - A form with ``a1 <= 0``, ``a2 <= 0`` or an unstable pole is replaced by the pi's
       two dominant exact poles with residues that hold ``m0`` and ``m1``; tests at a
       parallel run of 0.2 on both nets.
     - ``tests/test_coupled.py`` and ``tests/test_coupled_pi.py`` (a parallel run of
       0.2 on both nets: the four-moment form is unstable, the replacement is within the
       bound of ``pi.sp``). Probed further, the replacement and the four-moment form
       just past its range miss 2.5 % on the global net at runs of 0.1-0.3: open under
       ``acxpi:coupled:pi-check/global/partial_*``.
   * - F2
     - The matched aggressor transfer is 0/0 at ``Cc = 0``, so the solve raises, also in
       the lumped-coupling fault build.
     - medium
     - Match ``Cc s G(s)`` with ``G`` on its own moments.
     - ``tests/test_coupled.py`` (moments at ``Cc = 0`` against a linear solve, zero
       noise and equal delays at ``Cc = 0``); the report grid's ``Cc/Cg = 0`` points
       against ``pi.sp``.
   * - F3
     - A last-crossing search over a window that reaches the settled victim makes the
       worst delay hang on small changes (2 % of noise moves it 6-7 %; the settled
       victim behind ``Rd`` instead of its holding resistance moves it 27 %).
     - high
     - The worst delay's offset range ends where the victim's quiet far end passes
       90 %; each driver is behind ``Rd`` during its ramp and behind ``hold()`` after.
     - ``coupled/``: the resistance schedule and the quiet victim's 90 % time
       (``tests/test_coupled.py``). The range ends there in the model
       (``Setup.offset_range``) and in ngspice (``pair_sweep.sp``, ``tests/test_pair_deck.py``).
       On the global net ngspice's worst lies at that end and grows past it (hd, rising
       victim): open under ``acxpi:pair:sweep-worst-inside/sky130_fd_sc_hd/global/rise``.
   * - F4
     - 15 + 8 offsets make the CI sample about 4,600 runs, and one process per search
       step and point would spend about 115 minutes on model loads on 2 cores.
     - medium
     - Each search step runs every point of a pair and net in one deck, or the search
       runs in one ngspice session.
     - ``acxpi/verify/playback.py``: one deck with the fixed points and the sweeps, then
       one deck per golden-section step with every searched point, so 9 model loads per
       pair and net (2 more for the ladder check). Points change sources by ``alter``,
       without a reset. Wall times: the report "Crosstalk delay tables against
       playback".
   * - F5
     - A 1 % equality rule for rebuilt tables lets a table at 4.6 % error drift to 5.6 %
       without a gate seeing it.
     - medium
     - Rebuilt tables outside the CI sample are judged at their fixed unseen points with
       the standard bound, against the ngspice values of the committed full-study
       report, keyed by each pair deck's hash.
     - ``acxpi/verify/full.py`` and ``acxpi verify ci``; ``tests/test_verify_noise.py``
       (a table moved 0.001 VDD past the bound at one unseen point fails and 0.001
       inside passes, a stale deck hash fails naming the table, a missing or garbled
       entry or report is refused).
   * - G1
     - A linear source cannot hold a switching victim: the closed form's tables missed
       playback on 30 of 40 ``inv_8`` delay tables by 1.05x to 92x, ``delay_same`` too
       slow and rising ``delay_opposite`` too fast on every net of 300 um or longer.
     - high
     - The written tables integrate the fitted driver surfaces on the coupled network
       (``acxpi/coupled/model.py``, ``integrate.py``, ``network.py``); the closed form
       stands beside every value as the ``paper`` column.
     - ``acxpi verify ci`` (in ``.ci/run``) on the new tables: 33 of 40 meet the bound
       at their six unseen points with the two-sided search and the refined grids (run
       of 2026-12-20; 28 of 40 before them); the report "Crosstalk delay tables against
       playback" shows the ``paper`` values beside each table value. The 7 tables that
       still miss stand on ``signoff/pending`` with their errors.
   * - G2
     - The matched two-pole form misses ``pi.sp`` on the global net (13 of 100 opposite
       points, worst 3.47x; quiet 1.39x), while the pi's exact poles agree within
       0.02 ps.
     - medium
     - The closed form also carries the pi's exact poles (form ``exact``, a modal sum),
       and the ``paper`` column holds both.
     - ``tests/test_coupled_pi.py`` (the exact form within the check's bound of
       ``pi.sp`` at the matched form's listed misses). The matched form's misses stay
       under ``acxpi:coupled:pi-check/global/*``.
   * - G3
     - One pi section costs 2-4 % of a global delay against the 50-segment ladder.
     - medium
     - Each line as ``N`` sections, ``N`` the smallest power of two for which doubling it
       moves the quiet delay and the noise peak by under 0.5 % (``choose_sections``),
       stored in the table record.
     - ``tests/test_integrate.py`` (the rule stops at 1 on the 50 um met1 net and
       doubles on the 2 mm met4 net, and refuses at its limit); the table record's
       ``network.section_rule``.
   * - G4
     - The fitted surface saturates past a rail, so a rising victim pushes a held-high
       aggressor to 2.76 V against 2.25 V in ngspice and the worst delay comes out 42.9x
       off.
     - high
     - Each channel of the surface exchanges source and drain where its drain-source
       voltage turns negative (``channel`` in ``acxpi/driver/form.py``), in the fit and
       in every use.
     - ``tests/test_driver_rails.py``: the fitted surface against an ngspice DC sweep of
       the kit's output from -0.5 V to VDD + 0.5 V at both held input levels, within 1.5x
       past each rail in both kits, and the old saturating form failing the same bound.
   * - G8
     - The falling ``delay_same`` table of the global net misses in both kits: the
       linear receiver alone costs 2.28x, the surface alone 3.36x, because no lumped fit
       point crosses the dragged mid-swing region.
     - high
     - The form study tries the receiver as the charge to half swing, as the full pin
       capacitance and as the receiver cell's own surface; a table that still misses is
       listed with each form's error.
     - The report "The form of the crosstalk delay tables"
       (``python -m acxpi.reports.coupled_form``): at six study points a table, the
       surfaces on ``N`` sections meet 33 of 40 tables with the charge to half swing, 17
       with the whole pin capacitance and 27 with the receiver's own surface; the
       tables take the first. The falling ``delay_same`` table of the global net still
       misses with it in both kits (4.09x hdll, 4.20x hd) and meets the bound with the
       whole pin capacitance (0.75x, 0.38x): listed (report of 2026-12-21 at c4c381c). The fit-point set with one coupled
       point, the plan's next lever, is not tried: open under
       ``acxpi:driver:coupled-fit-point``.
   * - G9
     - Integrating the tables by a generic BDF2 would take the paper's solution out of
       the path of every written value.
     - medium
     - The network is carried by its exact modes, each step applying the port currents
       as ramps through every mode's closed-form ramp response, with Newton on the
       driver nodes only, limited by a count; BDF2 is the second simulation.
     - ``tests/test_integrate.py``: the modal integration against a BDF2 integration of
       the same network and surfaces (within 0.1 ps, both nets), halving the step (no
       delay moves 0.1 ps), a linear resistor in place of each surface against the
       closed form with the exact poles (0.5 %), the Newton and step count limits.
   * - G10
     - Faults patched only in the tables' form would never touch the paper's coupling
       split and ramp subtraction.
     - medium
     - ``aggressor_edge``, ``split`` and ``time_origin`` in ``acxpi/coupled/circuit.py``
       are the one place each form takes them from. Playback keeps its own aggressor
       rule, so that a planted fault never moves ngspice.
     - ``tests/test_shared.py``: each of the three, changed as its fault changes it,
       moves the closed form (three two-pole forms and the paper model) and the tables'
       form by more than twice the bound. The planted faults patch these three
       functions and are caught by ``signoff run`` of both kits (row R7).
   * - G5, G11, G13
     - The worst delay has cliffs; a search that refines around one sweep point stops
       on either side of one; a band of 5 % of a best near zero collapses; a two-sided
       dense check flags correct searches.
     - high
     - ``Search`` in ``acxpi/coupled/search.py``, run by the tables' form on 64 offsets
       and by playback on ngspice's 31: golden-section refinement of at most 8 steps
       around each of up to two local extremes of the scan within max(5 % of the best,
       2 ps). ``acxpi verify --dense`` (full study only) sweeps 121 offsets at one point
       per searched table kind, net and kit, refines them the same way, and lists a dense
       extreme that beats the search's by more than max(1 %, 1 ps).
     - ``tests/test_search.py``: a cliff and a smooth bump of nearly equal height in both
       orders (the scan ranks the lower one first and the search finds the cliff), a
       negative best whose second extreme only the 2 ps floor admits, an extreme at either
       end of the range, a second extreme just inside and just past the band, and a
       missing or garbled scan value refused with the point's name.
       ``tests/test_dense.py``: the one-sided judge just past and inside 1 ps and 1 %,
       in both senses. Runs: ``acxpi verify ci`` against the new search (report
       "Crosstalk delay tables against playback"); ``acxpi verify --dense`` of
       ``inv_8`` on 2026-12-20: 16 points, no miss, the largest gain 0.23 ps against its
       1 ps margin (hdll global, falling ``delay_same``), in the same report.
   * - G6
     - The hd netlist gives ``inv_8`` as 16 devices, so its local pair deck runs 14.5
       minutes against 2.6 for hdll.
     - medium
     - ``merge_parallel`` in ``acxpi/kit/merge.py`` merges devices of one model with
       equal instance parameters, gate and bulk, and the same drain and source taken as
       a pair, into one with ``m``; ``subckt_text`` gives every deck the merged netlist.
     - ``tests/test_merge.py``: hd ``inv_8`` becomes 2 devices with ``m = 8``; devices
       differing in W or in any other parameter are not merged; a drive point and a pair
       point of hd ``inv_8`` merged against the shipped netlist agree within 0.1 % (to
       ngspice's printed digits). The hd local pair deck of 418 points ran 1,022 s with
       the shipped netlist and 194 s merged (scratch runs on 2026-12-20, one core each).
   * - G7
     - CI comes to 46 minutes at best on 2 cores with fault rebuilds at the pilot's
       integrator rates.
     - high
     - CI plays back ``inv_8`` on both nets in hdll and the global net in hd; a fault's
       build computes only its named items; the table-set benchmark is measured.
     - The benchmark in the report "The form of the crosstalk delay tables": one table
       set of 420 points on one core in 41 to 72 s on the four setups of the CI sample
       (report of 2026-12-21 at c4c381c, base grid only, with the 64-offset search).
       The CI cut is built: ``acxpi/data/studies/ci.toml`` plays back ``inv_8`` on both
       nets in hdll and on the global net in hd, and the hd local tables' playback decks
       are not run in CI (512 s of ngspice on one core in the clean-clone run of
       c9f79e6; its two ladder decks still run). The
       faults' builds compute only their named points (row R7).
   * - G12
     - Between points can sit across a cliff of the worst delay, where the table's
       bilinear value spans grid corners on both sides of a re-crossing.
     - medium
     - ``refine_axes`` in ``acxpi/coupled/tables.py``: each victim edge's tables gain a
       row or column at an interval's middle where the model there differs from the
       bilinear value by more than 0.2 of the bound, the worst first, at most a count
       each way (row "Grid count"); verify's unseen points follow the refined axes.
     - ``tests/test_grid.py``: a cliff gains rows up to the count and no column, a plane
       and a gentle curve gain nothing, a bump just past and just under 0.2 of the
       bound, the worse of two intervals first in either order, the count, a garbled
       model value refused, and the unseen points on refined axes. Run: ``acxpi run ci``
       on 2026-12-20 spends both counts on every edge of ``inv_8``, 10 to 14 intervals
       staying over the share (report "Crosstalk delay tables against playback",
       section "Grid"); at the refined unseen points 33 of 40 tables meet the bound.
   * - G14
     - The timed path missed by its reference, not by OpenSTA's arithmetic. OpenSTA
       3.1.0 without crosstalk analysis grounds the coupling (``read_spef
       -coupling_reduction_factor`` from 0.001 to 2.0 gives the same arrival), so on
       the global net it was 12 to 20 % late against ngspice with the aggressor held
       quiet. Judging it against the grounded circuit alone would have passed by
       changing the reference.
     - high
     - The crosstalk SDF (``acxpi/sta/crosstalk.py``): min:typ:max triples of the written
       ``delay_same``, ``delay_quiet`` and ``delay_opposite`` values at the path's slews,
       split at the driver output's 50 % crossing of the model's own waveform, the
       receiver's delay from its Liberty at the far end's slew; typ is timed from a copy
       with typ in all three places, because OpenSTA reads no typ value. The gate
       (``acxpi/sta/timed.py``) judges, per kit, net and input edge, typ against ngspice
       with the aggressor quiet, min and max against the aggressor at the tables' best
       and worst offsets, and OpenSTA's SPEF arrival against ngspice with every coupling
       capacitor grounded, each within 10 %, in one pair deck per kit and net. A check
       that misses leaves its triple out and stands on ``signoff/pending`` by name.
     - ``tests/test_sta.py``: the gate on both kits and nets; OpenSTA's sum of the SDF
       triples against the test's own sum of them within 0.01 ps, with min and max far enough apart
       to show a swap; the model's driver part against ngspice's driver output within
       10 %; the committed SDF sample against the rebuild; a case just past 10 % each
       way, a listed check that passes, an unlisted one without a value, a missing or
       garbled SDF and a missing report fail. ``tests/test_crosstalk_sdf.py``: crossings
       and slews of made-up waveforms, the receiver lookup off the grid in both axes, in
       the last interval and below the first load, points outside refused, each part on
       its SDF edge, an empty place for a table left out. ``tests/test_pair_deck.py``:
       the grounded run against a capacitive divider's closed form. Run: report "OpenSTA and the planted
       faults" (``python -m acxpi.reports.sta`` on 2026-12-21 at bafe652): 27 of 32
       checks judged and within 10 %, two checks miss by +279 % and +282 % (the
       global net's worst delay, whose far-end return through 50 % the receiver does
       not follow) and two tables leave three triples out, each on ``signoff/pending``
       under ``acxpi:sta:timed-path/``.
   * - G15
     - The driver fit is not unique. From the same measurements the hd ``inv_8`` refit
       gave ``cs`` 0.175, 0.0089 and 3.3e-12 fF under 1, 2 and 4 BLAS threads, the hd
       Liberty moved by up to 1.1 ps between two builds, and a clean-clone CI on 2 cores
       failed the hd table samples.
     - high
     - The timed refit keeps the self capacitances at the values of the first pass, runs
       to its own tolerance within a count of 60 evaluations and records which stopped
       it (``fit.timing`` of the driver record); both passes run one BLAS thread
       (``threadpoolctl``). Samples are compared with a rebuild within 1e-4 of each value
       or a floor of its unit (0.01 ps, 1e-4 VDD, 0.01 ohm; 1e-5 ns or pF in Liberty),
       because floating-point results differ between processors (``acxpi/samples.py``).
     - ``tests/test_fit_unique.py``: each kit refitted in fresh processes with 1 and 4
       BLAS threads and with one measured current moved by 1e-9, predictions within 1e-6
       of each value; the refit stops on its tolerance, and a refit stopped by its count
       says so; the refit's Jacobian against a linear map, inside and at a bound; a
       parameter set that cannot finish counts 50 on its own edges only; the smallest
       directions in either order and a garbled Jacobian refused. ``tests/test_samples.py``: table and Liberty samples against the rebuild;
       a number just past the tolerance either way fails and one just inside passes; a
       changed shape, text or count, a missing or garbled file fail. Report
       "Driver-form study", section "A unique fit" (``python -m acxpi.driver.study`` on
       2026-12-21).
   * - H1
     - CI passes 60 minutes once step 5 adds its cells. CI rebuilds every table, so the
       four new cells add 16 table sets, the drive decks ran each point to 10x its
       predicted crossing (``mux2_1``'s 1 pF points for 333 and 388 ns), and a
       newcomer's ``make run`` on one core took 24 min 25 s for ``inv_8`` alone.
     - high
     - Drive decks stop each point at 3x its predicted 80 % crossing and take each
       crossing from its input's 50 % inside the deck, where echo's six digits keep
       0.01 ps. A lane whose table takes the far end's first crossing ends there. The
       integrator's Newton takes its slopes once a step and lets settled lanes go, the
       surface evaluates both networks in one call with its powers as exp and log, glibc
       keeps freed arrays in the heap, and the closed form refines its crossings on a
       float path with one exponential a pole after the ramp. The table build is
       profiled and benchmarked before and after, side by side, with CI's cost per cell.
       Not met: the 2-minute goal per table set and the CI projection for the new cells
       (``acxpi:budget:table-set``, ``acxpi:budget:ci-per-cell``).
     - ``tests/test_drive_window.py``: each kit's slowest fit point at 3x against 10x,
       delay and slew within 0.1 ps. ``tests/test_build_speed.py``: the stacked surface
       against each network alone, with a parameter per lane and after new parameters;
       a large batch against each lane alone; the lane that does not settle named after
       the split; the CI cost projection against its own sums. ``tests/test_closed_form_speed.py``:
       the float path against the array path on every kind of pole pair, two close
       crossings, refused input. Report "Table build time"
       (``python -m acxpi.reports.table_build`` on 2026-12-21, after at 6ca6b35): 198 to
       334 s a set after against 302 to 426 s before, eight builds at once on eight
       cores. Offsets on flat extremes moved by up to 9.9 ps and the closed form's values
       by up to 0.67 ps, because its searches turn on the last bits of their ranges; the
       samples were rebuilt with the load axis.
   * - H5
     - One load axis for every cell lets a weak cell run past the slew axis: every study
       cell drives the global net, so every load axis ends near 0.57 pF, where
       ``mux2_1``'s transition would reach about 4.9 ns against the receivers' 1.5 ns
       slew axis.
     - medium
     - Each cell's load axis runs from 0.5 fF to its own end, a rule set before its drive
       deck runs and not a measurement: the smaller of 1.5x the heaviest load the cell
       drives in the study (the largest wire cg + cc over the study's nets and RC corners,
       and the same cell's switching input predicted at 10 fF/um^2 of gate area) and the
       load at which the drive deck's stage rule puts the output 20-80 % transition at
       1.5 ns, each rounded on its safe side to 3 significant digits in fF. The rule ends
       ``inv_8`` at 436 fF (hdll) and 433 fF (hd), set by the study, and ``mux2_1`` at
       118 fF, set by its transition. ``max_capacitance`` is the axis end and
       ``max_transition`` 1.5 ns on each output. The eight fit points keep their slews,
       and their loads move geometrically onto 1 fF to the axis end; the driver record
       keeps the end, both bounds and the fit points. Each table document sets the net's
       load on the driver against the cell's ``max_capacitance`` under ``drive_limit``,
       and report "Crosstalk delay tables against playback" lists it and names the pairs
       past it. For ``inv_8`` the axis end moves from 1 pF to 436 fF (hdll) and 433 fF
       (hd), the heaviest fit loads from 1000 and 400 fF to the axis end and 195 fF, and
       the refitted drivers move the Liberty values by at most 3.9 ps against the old
       tables interpolated at the new grid; the global net's load, 286 fF (hdll) and
       285 fF (hd), is within both limits, so no pair is marked. Signoff of both kits
       passes ``arcs`` 9 of 9 on the new Liberty (``signoff run signoff/NAME.toml`` on
       2026-12-21 at 2a5d568, with the samples rebuilt).
     - ``tests/test_load_axis.py``: the ``inv_8`` end in both kits against a hand
       calculation of both bounds; the global net 1 % longer and shorter than where the
       bounds meet, each bound deciding in turn; ``mux2_1`` ending at its transition
       bound; the fit loads ending at the axis end in their order; a net load just under
       and just over ``max_capacitance`` marked each way, and a record without it refused
       by name; the report's mark and its "none"; ``max_transition`` read back by
       liberty-parser and a limit that is not positive refused; a Liberty cell built from
       a driver record on its own axis, and a record without the end refused.
       ``tests/test_liberty.py``: both limits read back, and OpenSTA and Yosys reading the
       library that holds them.
   * - Light loads
     - hdll ``inv_8`` ``cell_fall`` 2 ps fast at slow inputs and light loads.
     - medium
     - Fit loads from 0.5 fF, three under 10 fF; Liberty grid checks cell middles.
     - Named Liberty points, ``acxpi verify``.
   * - Grid count
     - Tables over the bound between grid points; a count of 4 stopped refinement (hd
       2.22x).
     - high
     - Axes per group of tables, counts 16 and 32; a spent count's leftovers miss; named
       points in playback.
     - ``tests/test_grid.py``, ``tests/test_named_points.py``.
   * - Invariant tolerance
     - The method note gave no tolerance for the delay invariants; unlisted written
       worst delays grow with aggressor slew by up to 0.19 ps.
     - low
     - The note states max(5 %, 2 ps) as their tolerance.
     - Method note, section "Tables".
   * - ngspice mode
     - The README named no ngspice mode; the kit's init file selects HSPICE
       compatibility, where hdll figures move.
     - low
     - The README states ``ngspice -n``, ngspice's own mode.
     - README, section "What the machine needs".
   * - Receiver charge
     - A fixed receiver charge put slow far ends early: hd global rising
       ``delay_same_zero_offset`` 1.32x at grid points.
     - high
     - The receiver's own surface, Miller scaled, fitted to pin charges at five slews.
     - Method note, section "The receiver".
   * - Path worst
     - The SDF's max took the table's worst, where the receiver ignores a far-end
       dip: hdll global falling input 59 % early.
     - high
     - Max is the model's greatest receiver-output delay over the offset, judged on
       ngspice's.
     - ``acxpi/sta/path.py``, ``crosstalk.py``.
   * - Unplayed grid
     - Grid points of three global zero-offset tables missed playback, up to 1.75x,
       outside every judged point.
     - medium
     - The points are named in playback; the three tables are left out and listed.
     - ``acxpi/data/points.toml``, ``signoff/pending``.
   * - Empty place
     - The list called a min path "no triple" where OpenSTA times it without
       crosstalk, optimistic for hold.
     - low
     - The list, README and report say what OpenSTA does with an empty place.
     - README; report "OpenSTA and the planted faults".
   * - Receiver halves
     - A ground capacitor per input edge missed whole-swing pin charge by 8.8 %;
       unjudged hdll falling zero-offset grid points missed.
     - high
     - Two ground levels split at half swing; points named; both tables listed.
     - Method note, section "The receiver".

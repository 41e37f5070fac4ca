import re

import pytest

from acxpi.kit import KitError, Net, process_data
from acxpi.spice import SpiceError, render, run_deck
from acxpi.verify import pairdeck
from acxpi.verify.pairdeck import Input, PairError, Run, Sweep, pair_deck, run_pair

PS = 1e-12
HD, CELL, CORNER = "sky130_fd_sc_hd", "inv_8", "tt_025C_1v80"
GLOBAL = Net("global", "met4", 0.30, 0.30, 2000, 2000)
LOCAL = Net("local", "met1", 0.14, 0.14, 50, 50)

# victim rising and aggressor falling, both 10 ps, at zero offset
OPPOSED = Run("opposed", Input("rise", 10 * PS, 20 * PS), Input("fall", 10 * PS, 20 * PS),
              3e-9)
NOISE = Run("noise", Input(None, held="low"), Input("rise", 10 * PS, 20 * PS), 3e-9)
LOCAL_OPPOSED = Run("opposed", OPPOSED.victim, OPPOSED.aggressor, 0.5e-9)
SWEEPS = [Sweep("sweep", Input("rise", 10 * PS), Input("fall", 10 * PS)),
          Sweep("swap", Input("fall", 10 * PS), Input("rise", 10 * PS))]


def quiet(*_):
    pass


def pair(root, net, items, **options):
    return run_pair(HD, CELL, CORNER, net, "nom", items, root=root, log=quiet, **options)


@pytest.fixture(scope="module")
def global_runs(tmp_path_factory):
    return pair(tmp_path_factory.mktemp("global"), GLOBAL, [OPPOSED, NOISE] + SWEEPS)


def close(coarse, fine, share=0.005):
    return {name: (coarse[name], fine[name]) for name in ("delay_first", "delay_last", "far90")
            if abs(coarse[name] - fine[name]) > share * abs(fine[name])}


# CROSSING RULE
def test_first_and_last_crossing(tmp_path):
    # the far end bumps over half VDD before the victim input starts at 100 ps, then
    # crosses at 300, 600 and 900 ps; the input passes half VDD at 150 ps
    block = render("pair_run.sp", point="bounce",
                   victim_pwl="0 0 100p 0 200p 1.8",
                   aggressor_pwl="0 0 20p 0 40p 1.8 60p 0 200p 0 400p 1.8 500p 1.8 700p 0 "
                                 "800p 0 1000p 1.8",
                   couplings="", step=1e-12, stop=1.1e-9,
                   measures=render("pair_meas.sp", input="vin", far="ain", half=0.9,
                                   start="1.000000e-10", point="bounce",
                                   arc="victim:A->Y_rise"))
    deck = ("* crossing rule\nVvin vin 0 PWL(0 0 1p 0 2p 0)\nVain ain 0 PWL(0 0 1p 0 2p 0)\n"
            "Rv vin 0 1k\nRa ain 0 1k\n.control\nset num_threads=1\noption noinit\n"
            f"{block}.endc\n.end\n")
    values = run_deck(deck, "bounce", ["bounce"], root=tmp_path, log=quiet)["bounce"]
    assert values["delay_first"] == pytest.approx(150 * PS, abs=0.01 * PS)
    assert values["delay_last"] == pytest.approx(750 * PS, abs=0.01 * PS)


# LADDER
def ladder_sums(deck):
    sums = dict.fromkeys(("Rv", "Ra", "Cv", "Ca", "Cc"), 0.0)
    coupled = []
    for line in deck.splitlines():
        m = re.fullmatch(r"(Rv|Ra|Cv|Ca|Cc)(\d+) \w+ \w+ (\S+)", line)
        if m:
            sums[m.group(1)] += float(m.group(3))
            if m.group(1) == "Cc":
                coupled.append(int(m.group(2)))
    return sums, coupled


@pytest.mark.parametrize("parallel, nodes", [(2000, 51), (710, 19)])
def test_ladder_sums_to_net(parallel, nodes):
    # 50 segments of 40 um: a run of 710 um reaches 10 um into node 18's share
    net = Net("global", "met4", 0.30, 0.30, 2000, parallel)
    deck, _ = pair_deck(HD, CELL, CORNER, net, "nom", [OPPOSED])
    r, cg, cc = process_data(net, "nom", HD).for_net(net)
    sums, coupled = ladder_sums(deck)
    for line in "va":
        assert sums[f"R{line}"] == pytest.approx(r, rel=1e-8)
        assert sums[f"C{line}"] == pytest.approx(cg, rel=1e-8)
    assert sums["Cc"] == pytest.approx(cc, rel=1e-8)
    assert coupled == list(range(nodes))
    shares = pairdeck.ladder(process_data(net, "nom", HD), net, 50).coupling
    assert shares[nodes - 1] == pytest.approx(cc / parallel * (10 if parallel == 710 else 20))


def test_net_class_limit():
    assert pairdeck.net_class(Net("n", "met1", 0.14, 0.14, 499.9, 10)) == (20, 2 * PS)
    assert pairdeck.net_class(Net("n", "met1", 0.14, 0.14, 500, 10)) == (50, 20 * PS)


# STEP AND LADDER COUNT
def test_global_step(global_runs, tmp_path):
    fine = pair(tmp_path, GLOBAL, [OPPOSED], step=2 * PS)["opposed"]
    assert not close(global_runs["opposed"], fine)


def test_local_step(tmp_path):
    coarse = pair(tmp_path / "coarse", LOCAL, [LOCAL_OPPOSED])["opposed"]
    fine = pair(tmp_path / "fine", LOCAL, [LOCAL_OPPOSED], step=0.2 * PS)["opposed"]
    assert not close(coarse, fine)


def test_twice_the_segments(global_runs, tmp_path):
    doubled = pair(tmp_path, GLOBAL, [OPPOSED], segments=100)["opposed"]
    assert not close(global_runs["opposed"], doubled)


def test_quiet_victim_bumps_with_the_aggressor(global_runs):
    noise = global_runs["noise"]
    assert noise["vmin"] < 0.01 < noise["vmax"] < 0.9
    assert 0 < noise["aggressor_far90"] < 3e-9


def divider(root, label, runs: dict, capacitors: str) -> dict:
    """Each run's noise measure on vin, which sits on a 1 Mohm pull to a 0.3 V rail, while
    a 1.8 V ramp of 10 ps on ain couples onto it through `capacitors`; `runs` gives each
    run's alter lines."""
    blocks = [render("pair_run.sp", point=name, victim_pwl="0 0 1p 0 2p 0",
                     aggressor_pwl="0 0 20p 0 30p 1.8", couplings=alters, step=1e-12,
                     stop=0.2e-9, measures=render("pair_noise.sp", far="vin", point=name,
                                                  arc="victim:Y_low", start="2.000000e-11"))
              for name, alters in runs.items()]
    deck = (f"* {label}\nVvin vx 0 PWL(0 0 1p 0 2p 0)\nVain ain 0 PWL(0 0 1p 0 2p 0)\n"
            f"Vrail rail 0 0.3\nRx vin rail 1e6\n{capacitors}\nRdummy vx 0 1k\n.control\n"
            f"set num_threads=1\noption noinit\n{''.join(blocks)}.endc\n.end\n")
    return run_deck(deck, label, list(runs), root=root, log=quiet)


def test_noise_measure_and_scaled_coupling_against_the_divider(tmp_path):
    # a 1.8 V ramp of 10 ps on node ain couples through Cc0 onto vin, which has 1 pF to
    # ground and 1 Mohm to a rail of 0.3 V, so the bump is Cc/(Cc + 1 pF) x 1.8 V above
    # 0.3 V; the first run keeps Cc0 at 1 pF, the second scales it by 3
    rungs = pairdeck.Ladder(1.0, (0.0, 0.0), (1e-12, 0.0))
    runs = {"drawn": pairdeck._couplings(rungs, 1.0), "scaled": pairdeck._couplings(rungs, 3.0)}
    values = divider(tmp_path, "divider", runs, "Cg vin 0 1e-12\nCc0 ain vin 1e-12")
    for name, share in (("drawn", 0.5), ("scaled", 0.75)):
        v = values[name]
        assert v["vrest"] == pytest.approx(0.3, abs=1e-6)
        assert v["vmax"] - v["vrest"] == pytest.approx(share * 1.8, rel=2e-3)
        assert v["vmin"] == pytest.approx(0.3, abs=1e-3)


def test_scaled_runs_set_every_coupling_to_the_ratio():
    ratio = 2.5
    runs = [Run("noise", NOISE.victim, NOISE.aggressor, ratio=ratio), OPPOSED]
    deck, _ = pair_deck(HD, CELL, CORNER, GLOBAL, "nom", runs)
    rungs = pairdeck.ladder(process_data(GLOBAL, "nom", "sky130_fd_sc_hd"), GLOBAL, 50)
    blocks = deck.split("* point ")[1:]
    assert len(blocks) == 2
    for block, want in zip(blocks, (ratio * sum(rungs.ground), sum(rungs.coupling))):
        values = [float(x) for x in re.findall(r"alter @cc\d+\[capacitance\] = (\S+)", block)]
        assert len(values) == 51 and sum(values) == pytest.approx(want, rel=1e-6)
    plain, _ = pair_deck(HD, CELL, CORNER, GLOBAL, "nom", [OPPOSED])
    assert "@cc" not in plain


def test_scaled_runs_and_sweeps_never_share_a_deck():
    with pytest.raises(PairError, match="scaled coupling and offset sweeps"):
        pair_deck(HD, CELL, CORNER, LOCAL, "nom",
                  [Run("noise", NOISE.victim, NOISE.aggressor, ratio=1.0), SWEEPS[0]])


def test_grounded_coupling_against_the_divider(tmp_path):
    # Cx (1 pF, not a ladder capacitor) and Cc0 (1 pF) couple a 1.8 V ramp on ain onto
    # vin, which has Cv0 (1 pF) to ground and 1 Mohm to a rail of 0.3 V. Drawn, the bump
    # is 2/3 x 1.8 V; grounded, Cc0 moves into Cv0 and the bump is Cx/(Cx + 2 pF) x 1.8 V
    # (a dropped Cc0 would give a half)
    rungs = pairdeck.Ladder(1.0, (1e-12, 0.0), (1e-12, 0.0))
    runs = {"drawn": pairdeck._grounding(rungs, False),
            "grounded": pairdeck._grounding(rungs, True)}
    values = divider(tmp_path, "grounded", runs,
                     "Cv0 vin 0 1e-12\nCa0 ain 0 1e-12\nCc0 ain vin 1e-12\nCx ain vin 1e-12")
    for name, share in (("drawn", 2 / 3), ("grounded", 1 / 3)):
        v = values[name]
        assert v["vmax"] - v["vrest"] == pytest.approx(share * 1.8, rel=2e-3)


def test_grounded_runs_move_every_coupling_to_ground():
    runs = [Run("grounded", OPPOSED.victim, Input(None), grounded=True), OPPOSED]
    deck, _ = pair_deck(HD, CELL, CORNER, GLOBAL, "nom", runs)
    rungs = pairdeck.ladder(process_data(GLOBAL, "nom", "sky130_fd_sc_hd"), GLOBAL, 50)
    coupled = [k for k, c in enumerate(rungs.coupling) if c > 0]
    blocks = deck.split("* point ")[1:]
    assert len(blocks) == 2
    for block, grounded in zip(blocks, (True, False)):
        cc = [float(x) for x in re.findall(r"alter @cc\d+\[capacitance\] = (\S+)", block)]
        for line in ("cv", "ca"):
            cg = [float(x) for x in re.findall(rf"alter @{line}\d+\[capacitance\] = (\S+)", block)]
            want = sum(rungs.ground[k] + (rungs.coupling[k] if grounded else 0) for k in coupled)
            assert len(cg) == len(coupled) and sum(cg) == pytest.approx(want, rel=1e-6)
        assert len(cc) == len(coupled)
        assert sum(cc) == (0.0 if grounded else pytest.approx(sum(rungs.coupling), rel=1e-6))


@pytest.mark.parametrize("items, message", [
    ([Run("g", OPPOSED.victim, Input(None), grounded=True, ratio=1.0)], "no Cc/Cg"),
    ([Run("g", OPPOSED.victim, Input(None), grounded=1)], "True or False"),
    ([Run("g", OPPOSED.victim, Input(None), grounded=True), SWEEPS[0]], "drawn ladder"),
    ([Run("g", OPPOSED.victim, Input(None), grounded=True),
      Run("n", NOISE.victim, NOISE.aggressor, ratio=1.0)], "drawn ladder"),
])
def test_grounded_runs_refused_beside_other_ladders(items, message):
    with pytest.raises(PairError, match=message):
        pair_deck(HD, CELL, CORNER, LOCAL, "nom", items)


# SWEEP
def test_sweep_spans_the_overlap(global_runs):
    s = global_runs["sweep"]
    assert len(s["offsets"]) == len(s["delay_first"]) == len(s["delay_last"]) == 15
    assert s["lo"] == pytest.approx(-s["a90"]) and s["hi"] == pytest.approx(s["v90"])
    assert s["lo"] < 0 < s["hi"]
    pitch = (s["hi"] - s["lo"]) / 14
    for index, offset in enumerate(s["offsets"]):
        assert offset == pytest.approx(s["lo"] + index * pitch, abs=0.01 * PS)


def test_sweep_window_takes_the_greater(global_runs):
    # a90 < v90 in one sweep and a90 > v90 in the other; the offsets change sign in each
    a90 = [global_runs[name]["a90"] for name in ("sweep", "swap")]
    v90 = [global_runs[name]["v90"] for name in ("sweep", "swap")]
    assert a90[0] < v90[0] and a90[1] > v90[1]
    ramp = 10 * PS / 0.6
    for name in ("sweep", "swap"):
        s = global_runs[name]
        victim = 20 * PS + s["a90"]
        for offset, stop in zip(s["offsets"], s["stops"]):
            last = max(victim, victim + offset) + ramp
            assert stop == pytest.approx(last + 10 * max(s["a90"], s["v90"]), rel=1e-5)


# Listed miss (signoff/pending, acxpi:pair:sweep-worst-inside/sky130_fd_sc_hd/global/rise):
# the opposite aggressor keeps pulling the victim back under 50 % past the range's end,
# where the plan ends the worst-delay range, so the sweep's greatest value is its last.
@pytest.mark.xfail(strict=True, reason="listed miss: the worst lies at the offset range's end")
def test_sweep_worst_inside(global_runs):
    late = global_runs["sweep"]["delay_last"]
    assert 0 < late.index(max(late)) < len(late) - 1, late


# REFUSALS AND FAILURES
def test_short_stop_names_the_point(tmp_path):
    short = Run("short", Input("rise", 10 * PS, 20 * PS), Input(None), 20 * PS + 10 * PS / 0.6 + PS)
    with pytest.raises(SpiceError, match="point short"):
        pair(tmp_path, LOCAL, [short])


def test_missing_measurement_names_the_point():
    values = {"opposed": {"delay_first": 1e-10, "far90": 2e-10}}
    with pytest.raises(SpiceError, match="point opposed: no measurement delay_last"):
        pairdeck.results([OPPOSED], values, "deck")


@pytest.mark.parametrize("item, message", [
    (Run("a", Input("up", 10 * PS, 20 * PS), Input(None), 1e-9), "edge 'up'"),
    (Run("a", Input(None), Input(None, held="high"), 1e-9), "both quiet"),
    (Run("a", Input("rise", 10 * PS, 20 * PS), Input(None, held="mid"), 1e-9), "held 'mid'"),
    (Run("a", Input("rise", 10 * PS, 20 * PS), Input(None), 30 * PS), "stop"),
    (Run("a", Input("rise", 0.0, 20 * PS), Input(None), 1e-9), "slew"),
    (Sweep("a", Input("rise", 10 * PS), Input(None)), "sweep needs"),
    (Sweep("a", Input("rise", 10 * PS), Input("fall", 10 * PS), count=1), "count"),
    (Run("a b", Input("rise", 10 * PS, 20 * PS), Input(None), 1e-9), "not one word"),
    (Run("a", Input(None), Input("rise", 10 * PS, 20 * PS), 1e-9, ratio=0.0), "ratio"),
    (Run("a", Input(None), Input("rise", 10 * PS, 20 * PS), 1e-9, ratio=float("nan")), "ratio"),
])
def test_bad_item_refused(item, message):
    with pytest.raises(PairError, match=message):
        pair_deck(HD, CELL, CORNER, LOCAL, "nom", [item])


def test_repeated_point_refused():
    items = [SWEEPS[0], Run("sweep.3", OPPOSED.victim, OPPOSED.aggressor, 1e-9)]
    with pytest.raises(PairError, match="repeat"):
        pair_deck(HD, CELL, CORNER, LOCAL, "nom", items)


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        pair_deck("nokit", CELL, CORNER, LOCAL, "nom", [OPPOSED])

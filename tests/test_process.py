import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from acxpi.kit import (
    RCX_LAYERS, KitError, Net, kit, load_study, process_data, techlef_layers,
)
from acxpi.kit.magic import MAGIC_BOUND, Extraction, compare, extract, judge, read_ext
from acxpi.pending import pending_keys

HD = "sky130_fd_sc_hd"
NETS = {net.name: net for net in load_study(None).nets}
LOCAL, GLOBAL = NETS["local"], NETS["global"]


# HAND READING OF THE KIT FILES
def table_rows(layer, rc="nom"):
    """Width and rows (spacing, cc, cg, res) of the layer's OVER 0 table, in pF/um."""
    lines = kit(HD).rcx_rules_path(rc).read_text().splitlines()
    start = lines.index(f"{RCX_LAYERS[layer]} OVER 0")
    width = float(lines[start + 1].split()[-1])
    rows = []
    for line in lines[start + 2:]:
        if line.startswith("END"):
            break
        rows.append([float(x) for x in line.split()])
    return width, rows


def rpersq(layer, rc="nom"):
    text = kit(HD).techlef_path(rc).read_text()
    body = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}", text, re.S | re.M).group(1)
    return float(re.search(r"RESISTANCE RPERSQ ([-+.\deE]+)", body).group(1))


def net(layer="met1", width=None, spacing=None, length=50.0, parallel=50.0):
    lef_width, lef_spacing = techlef_layers(kit(HD).techlef_path("nom"))[layer]
    return Net("test", layer, width or lef_width, spacing or lef_spacing, length, parallel)


def copy_rules(tmp_path, edit):
    """A kit whose nom rule file is an edited copy."""
    source = kit(HD).rcx_rules_path("nom")
    target = tmp_path / "rules.{rc}.calibre"
    Path(str(target).format(rc="nom")).write_text(edit(source.read_text()))
    return replace(kit(HD), rcx_rules=str(target))


# LAYER MAP
def test_layer_map():
    assert RCX_LAYERS["li1"] == "Metal 1"
    assert RCX_LAYERS["met1"] == "Metal 2"
    assert RCX_LAYERS["met4"] == "Metal 5"


@pytest.mark.parametrize("layer", ["li1", "met1", "met4"])
def test_tables_read_under_the_map(layer):
    width, rows = table_rows(layer)
    data = process_data(net(layer, width=width, spacing=rows[0][0]), "nom")
    assert data.cc_per_um == pytest.approx(rows[0][1] * 1e-12, rel=1e-12)
    assert data.cg_open_per_um == pytest.approx(rows[-1][2] * 1e-12, rel=1e-12)


# HAND CALCULATION
@pytest.mark.parametrize("name", ["local", "global"])
def test_default_nets_against_the_files(name):
    n = NETS[name]
    width, rows = table_rows(n.layer)
    assert width == n.width_um
    row = next(r for r in rows if r[0] == n.spacing_um)
    r = rpersq(n.layer) / n.width_um
    cc = row[1] * 1e-12
    cg = (row[2] + rows[-1][2]) / 2 * 1e-12

    data = process_data(n, "nom")
    assert data.r_per_um == pytest.approx(r, rel=1e-12)
    assert data.cc_per_um == pytest.approx(cc, rel=1e-12)
    assert data.cg_per_um == pytest.approx(cg, rel=1e-12)
    assert data.for_net(n) == pytest.approx((r * n.length_um, cg * n.length_um,
                                             cc * n.parallel_um), rel=1e-12)
    assert process_data(n, "nom", "sky130_fd_sc_hdll") == data


def test_coupling_only_along_the_parallel_run():
    short = net(parallel=20.0)
    data = process_data(short, "nom")
    R, Cg, Cc = data.for_net(short)
    assert Cc == pytest.approx(data.cc_per_um * 20.0)
    assert Cg == pytest.approx(data.cg_per_um * 50.0)
    with pytest.raises(KitError, match="net test"):
        data.for_net(net("met4"))


def test_interpolation_between_rows_and_in_the_last_interval():
    _, rows = table_rows("met1")
    coupled = rows[:-1]
    for low, high in [(coupled[1], coupled[2]), (coupled[-2], coupled[-1])]:
        spacing = low[0] + 0.3 * (high[0] - low[0])
        data = process_data(net(spacing=spacing), "nom")
        cc = (low[1] + 0.3 * (high[1] - low[1])) * 1e-12
        drawn = (low[2] + 0.3 * (high[2] - low[2])) * 1e-12
        assert data.cc_per_um == pytest.approx(cc, rel=1e-9)
        assert data.cg_drawn_per_um == pytest.approx(drawn, rel=1e-9)
        assert data.cg_per_um == pytest.approx((drawn + rows[-1][2] * 1e-12) / 2, rel=1e-9)
    last = process_data(net(spacing=coupled[-1][0]), "nom")
    assert last.cc_per_um == pytest.approx(coupled[-1][1] * 1e-12, rel=1e-12)


# REFUSALS
def test_refusals_just_past_each_limit():
    lef_width, lef_spacing = techlef_layers(kit(HD).techlef_path("nom"))["met1"]
    _, rows = table_rows("met1")
    cases = [
        (net(spacing=lef_spacing - 0.001), "spacing_um"),
        (net(width=lef_width - 0.001), "width_um"),
        (net(width=lef_width + 0.01), "not in the 'Metal 2 OVER 0' table"),
        (net(spacing=rows[-2][0] + 0.005), "past the last coupled row"),
        (Net("test", "nolayer", 0.14, 0.14, 50, 50), "'nolayer'"),
    ]
    for case, words in cases:
        with pytest.raises(KitError, match=re.escape(words)) as refused:
            process_data(case, "nom")
        assert "\n" not in str(refused.value)


def test_study_the_tables_cannot_serve_refused(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(
        '[study]\nkits = ["sky130_fd_sc_hd"]\ncells = ["inv_8"]\ncorners = ["tt_025C_1v80"]\n'
        'rc = ["nom", "max"]\n\n[[net]]\nname = "wide"\nlayer = "met1"\nwidth_um = 0.2\n'
        'spacing_um = 0.14\nlength_um = 50\nparallel_um = 50\n')
    with pytest.raises(KitError, match="net wide: width_um 0.2 not in"):
        load_study(path)


def test_missing_rule_file_refused(tmp_path):
    absent = replace(kit(HD), rcx_rules=str(tmp_path / "absent.{rc}.calibre"))
    with pytest.raises(KitError, match="rcx_rules: file not found"):
        process_data(LOCAL, "nom", absent)


def garble_number(text):
    start = text.index("\n", text.index("DIST count", text.index("Metal 2 OVER 0\n"))) + 1
    end = text.index("\n", start)
    return text[:start] + text[start:end].replace("e-", "x-", 1) + text[end:]


def drop_end(text):
    start = text.index("Metal 2 OVER 0\n")
    end = text.index("END DIST\n", start)
    return text[:end] + text[end + len("END DIST\n"):]


def drop_table(text):
    return text.replace("Metal 2 OVER 0\n", "Metal 2 OVER 9\n")


@pytest.mark.parametrize("edit, words", [
    (garble_number, "unparsed number"),
    (drop_end, "has no END DIST"),
    (drop_table, "no 'Metal 2 OVER 0' table"),
])
def test_garbled_rule_file_refused(tmp_path, edit, words):
    garbled = copy_rules(tmp_path, edit)
    with pytest.raises(KitError, match=re.escape(words)):
        process_data(LOCAL, "nom", garbled)


@pytest.mark.parametrize("value, words", [("0.1x25", "not a number"), (None, "no RESISTANCE")])
def test_garbled_rpersq_refused(tmp_path, value, words):
    text = kit(HD).techlef_path("nom").read_text()
    body = re.search(r"^LAYER met1\n.*?^END met1", text, re.S | re.M).group(0)
    line = re.search(r"^.*RESISTANCE RPERSQ.*\n", body, re.M).group(0)
    edited = body.replace(line, "" if value is None else f"  RESISTANCE RPERSQ {value} ;\n")
    (tmp_path / "tech__nom.tlef").write_text(text.replace(body, edited))
    garbled = replace(kit(HD), techlef=str(tmp_path / "tech__{rc}.tlef"))
    with pytest.raises(KitError, match=words):
        process_data(LOCAL, "nom", garbled)


# COMPARISON RULE
@pytest.mark.parametrize("ratio, ok", [(1.49, True), (1.51, False), (1 / 1.51, False),
                                       (1 / 1.49, True)])
def test_bound(ratio, ok):
    assert MAGIC_BOUND == 1.5
    assert judge(1e-16, ratio * 1e-16)[1] is ok
    assert judge(ratio * 1e-16, 1e-16)[1] is ok


def test_bound_fails_a_factor_of_two():
    assert not judge(1e-16, 2e-16)[1] and not judge(2e-16, 1e-16)[1]


@pytest.mark.parametrize("value", [0.0, -1e-16, math.nan, math.inf, "1e-16"])
def test_unjudgeable_values_refused(value):
    with pytest.raises(KitError, match="compare"):
        judge(value, 1e-16)
    with pytest.raises(KitError, match="compare"):
        judge(1e-16, value)


def test_compare_only_at_nom():
    data = process_data(LOCAL, "max")
    same = Extraction(net="local", r=1.0, cg=1.0, cc=1.0, total=2.0, r_per_um=1.0,
                      cg_per_um=data.cg_per_um, cc_per_um=data.cc_per_um,
                      total_per_um=data.total_per_um, ext=Path("none"))
    with pytest.raises(KitError, match="'max'"):
        compare(data, same)
    assert all(ok for *_, ok in compare(replace(data, rc="nom"), same))


# SECOND SOURCE
@pytest.fixture(scope="module")
def extractions(tmp_path_factory):
    root = tmp_path_factory.mktemp("magic")
    return {name: extract(n, HD, root) for name, n in NETS.items()}


@pytest.mark.parametrize("name", ["local", "global"])
def test_magic_against_openrcx(name, extractions):
    keys = pending_keys()
    problems = []
    for quantity, rcx, magic, ratio, ok in compare(process_data(NETS[name], "nom"),
                                                   extractions[name]):
        key = f"acxpi:process-data:magic/{name}/{quantity}"
        if key in keys and ok:
            problems.append(f"{key} passes now (ratio {ratio:.3f}): remove its pending row")
        elif key not in keys and not ok:
            problems.append(f"{key} misses: Magic {magic:.4g}, OpenRCX {rcx:.4g} F/um, "
                            f"ratio {ratio:.3f}, and has no pending row")
    assert not problems, "; ".join(problems)


def edit_ext(tmp_path, extractions, edit):
    path = tmp_path / "pair.ext"
    path.write_text(edit(extractions["local"].ext.read_text()))
    return path


@pytest.mark.parametrize("edit, words", [
    (lambda t: re.sub(r'(cap "a" "b" )(\d)', r"\1x\2", t), "unparsed number"),
    (lambda t: re.sub(r'(node "b" \d+ )(\d)', r"\1x\2", t), "unparsed number"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith('node "b"')),
     "no node 'b'"),
    (lambda t: t + "junk 1 2 3\n", "unparsed line"),
])
def test_garbled_ext_refused(tmp_path, extractions, edit, words):
    with pytest.raises(KitError, match=f"net local.*{re.escape(words)}"):
        read_ext(edit_ext(tmp_path, extractions, edit), LOCAL)


def test_missing_ext_refused(tmp_path):
    with pytest.raises(KitError, match="net local: no Magic .ext file"):
        read_ext(tmp_path / "absent.ext", LOCAL)


def test_off_grid_line_refused(tmp_path):
    off_grid = replace(LOCAL, name="offgrid", width_um=LOCAL.width_um + 0.0025)
    with pytest.raises(KitError, match="net offgrid: Magic drew line a"):
        extract(off_grid, HD, tmp_path)


def test_missing_tech_file_refused(tmp_path):
    absent = replace(kit(HD), magic_tech=tmp_path / "absent.tech")
    with pytest.raises(KitError, match="magic_tech: file not found"):
        extract(LOCAL, absent, tmp_path)

"""Kit data: CDL to SPICE, subckt lookup, LEF, catalogue refusals. Reads the PDK under $PDK_ROOT."""
import re

import pytest

from acxpi.kit import (
    KitError, catalogue, cdl_to_spice, cells, devices, kit, kits, macro, shipped_subckt_text,
    subckt_text,
)

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
CDL_KEYS = ("w", "l", "m", "mult", "sa", "sb", "sd")
JUNCTION = ("ad", "as", "pd", "ps")


def raw_cdl(cell):
    """Devices of one cell read straight from the hdll CDL: name -> (nodes, model, params)."""
    name = kit(HDLL).prefix + cell
    text = kit(HDLL).netlist.read_text()
    body = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS\b", text, re.M | re.S | re.I).group(0)
    body = re.sub(r"\n\+", " ", body)
    result = {}
    for line in body.splitlines():
        if line[:1] in "Mm":
            words = line.split()
            params = dict(w.split("=", 1) for w in words[6:])
            result[words[0]] = (words[1:5], words[5], params)
    return result


@pytest.mark.parametrize("cell", ["inv_8", "buf_2"])
def test_cdl_devices_kept(cell):
    raw = raw_cdl(cell)
    converted = {d["name"]: d for d in devices(subckt_text(HDLL, cell))}
    assert raw and len(converted) == len(raw)
    for name, (nodes, model, params) in raw.items():
        dev = converted["X" + name]
        assert dev["nodes"] == nodes
        assert dev["model"] == "sky130_fd_pr__" + model
        assert {k: dev["params"][k] for k in CDL_KEYS} == {k: params[k] for k in CDL_KEYS}
        assert set(dev["params"]) == set(CDL_KEYS)


@pytest.mark.parametrize("cell", ["inv_8", "buf_2"])
def test_cdl_only_keys_dropped(cell):
    text = subckt_text(HDLL, cell)
    assert not re.search(r"\b(topography|area|perim)\s*=", text, re.I)
    assert "PININFO" not in text


def test_unknown_cdl_key_raises():
    text = ".SUBCKT t A Y VGND VNB\nMMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65\n+ l=0.15 nf=2\n.ENDS t\n"
    with pytest.raises(KitError, match=r"MMN1.*'nf'"):
        cdl_to_spice(text)


@pytest.mark.parametrize("line", [
    "MMN1 Y A VGND nfet_01v8 w=0.65 l=0.15",            # three nodes
    "MMN1 Y A VGND VNB nfet_01v8 w=0.65 0.15",          # value without key
    "MMN1 Y A VGND VNB nfet_01v8 w=0.65u l=0.15",       # unit suffix on a micron value
    "QQ1 C B E npn",                                    # not a MOSFET
])
def test_garbled_device_line_raises(line):
    with pytest.raises(KitError, match=re.escape(line.split()[0])):
        cdl_to_spice(f".SUBCKT t A Y VGND VNB\n{line}\n.ENDS t\n")


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="unknown kit: 'nokit'"):
        kit("nokit")
    with pytest.raises(KitError, match="unknown kit: 'nokit'"):
        subckt_text("nokit", "inv_8")


def test_pdk_root_unset_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit(HD)


@pytest.mark.parametrize("name", [HD, HDLL])
def test_cell_missing_from_netlist_raises(name):
    with pytest.raises(KitError, match=f"{name}__nocell_1"):
        subckt_text(name, "nocell_1")
    with pytest.raises(KitError, match=f"{name}__nocell_1"):
        macro(name, "nocell_1")


def test_lef_hdll_inv_8():
    m = macro(HDLL, "inv_8")
    assert m.area_um2 == pytest.approx(4.6 * 2.72, rel=1e-12)
    assert sorted(p for p, use in m.pins.items() if use == "SIGNAL") == ["A", "Y"]


def test_hd_subckt_as_shipped():
    text = shipped_subckt_text(HD, "inv_8")
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_8 ")
    assert text.rstrip().endswith(".ends")
    assert text in kit(HD).netlist.read_text()


def test_no_junction_geometry_in_either_kit():
    # Neither kit gives ad/as/pd/ps, so the models take their zero defaults in both alike.
    found = []
    for name in kits():
        for cell in cells():
            for dev in devices(shipped_subckt_text(name, cell)):
                found += [f"{name} {cell} {dev['name']} {k}" for k in JUNCTION if k in dev["params"]]
                if name == HD and set(dev["params"]) != {"w", "l"}:
                    found.append(f"{name} {cell} {dev['name']} carries {sorted(dev['params'])}")
    for cell in cells():
        for dev, (_, _, params) in raw_cdl(cell).items():
            found += [f"{HDLL} {cell} {dev} {k} (CDL)" for k in JUNCTION if k in params]
    assert not found, "; ".join(found)


def test_catalogue_names():
    assert catalogue.full_name(HDLL, "inv_8") == "sky130_fd_sc_hdll__inv_8"
    assert set(kits()) == {HD, HDLL}
    with pytest.raises(KitError, match="unknown cell: 'foo'"):
        catalogue.cell("foo")

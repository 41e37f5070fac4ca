"""Figures of the fit report that signoff does not judge tightly, each compared once with a
second ngspice simulation of another kind (a DC sweep; a resistor-fed input):
- the driver's holding resistance (driver.hold) against the slope of the output current
  with the output forced 10 and 20 mV off the held rail (DC sweep);
- the drive deck's pin capacitance (a ramp source, charge through the source) against the
  charge through a 10 kohm resistor feeding the pin from a step, over the whole swing.
Both kits' inv_8, tt_025C_1v80. Each run loads the sky130 models once (about 10 s)."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from acxpi.driver import Driver
from acxpi.kit import corner, kit, subckt_text

CASES = Path(__file__).parent / "cases" / "drivers"
KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
TT = corner("tt_025C_1v80")


def _ngspice(tmp_path, body: str) -> str:
    deck = tmp_path / "deck.sp"
    deck.write_text(body)
    p = subprocess.run(["ngspice", "-b", "-n", str(deck)], capture_output=True, text=True,
                       cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    assert not re.search(r"^\s*error", out, re.I | re.M), out[-2000:]
    return out


def _header(k, cell):
    return (f"* second simulation\n.lib \"{k.models}\" {TT.process}\n"
            f"{subckt_text(k, cell)}\n.temp {TT.temp}\nVDD vpwr 0 {TT.vdd}\nVSS vgnd 0 0\n")


@pytest.mark.parametrize("kitname", KITS)
def test_hold_resistance_against_dc_sweep(tmp_path, kitname):
    k = kit(kitname)
    drv = Driver.from_json(json.loads((CASES / f"{kitname}__inv_8.json").read_text()))
    name = f"{k.prefix}inv_8"
    v = TT.vdd
    deck = _header(k, "inv_8") + (
        f"Val al 0 {v}\nVyl yl 0 0\nXl al vgnd vgnd vpwr vpwr yl {name}\n"
        f"Vah ah 0 0\nVyh yh 0 {v}\nXh ah vgnd vgnd vpwr vpwr yh {name}\n"
        ".control\nset num_threads=1\n"
        "dc Vyl 0.01 0.02 0.01\n"
        "let l0 = vyl#branch[0]\nlet l1 = vyl#branch[1]\n"
        "echo \"LOW $&l0 $&l1\"\n"
        f"dc Vyh {v - 0.01} {v - 0.02} -0.01\n"
        "let h0 = vyh#branch[0]\nlet h1 = vyh#branch[1]\n"
        "echo \"HIGH $&h0 $&h1\"\n"
        ".endc\n.end\n")
    out = _ngspice(tmp_path, deck)
    lo = [float(x) for x in re.search(r"^LOW (\S+) (\S+)", out, re.M).groups()]
    hi = [float(x) for x in re.search(r"^HIGH (\S+) (\S+)", out, re.M).groups()]
    r_low = 0.01 / abs(lo[1] - lo[0])
    r_high = 0.01 / abs(hi[1] - hi[0])
    assert drv.hold("low") == pytest.approx(r_low, rel=0.2)
    assert drv.hold("high") == pytest.approx(r_high, rel=0.2)
    # the two rails differ by more than the tolerance, so a swapped state would fail
    assert abs(r_high - r_low) > 0.4 * min(r_high, r_low)


@pytest.mark.parametrize("kitname", KITS)
def test_pin_capacitance_against_resistor_fed_input(tmp_path, kitname):
    from acxpi.driver import FIT_POINTS, run_drive
    k = kit(kitname)
    meas = run_drive(k, "inv_8", TT, FIT_POINTS[:1], root=tmp_path / "build", log=lambda *_: None)
    cap = meas["pincap"]["A"]
    name = f"{k.prefix}inv_8"
    v = TT.vdd
    deck = _header(k, "inv_8") + (
        f"Vs s 0 PWL(0 0 10p 0 11p {v} 5n {v} 5.001n 0)\nR1 s r 10k\nVr r a 0\n"
        f"X1 a vgnd vgnd vpwr vpwr y {name}\nCy y 0 1f\n"
        ".control\nset num_threads=1\ntran 1p 10n 0 2p\n"
        "meas tran qr integ i(Vr) from=0 to=5n\n"
        "meas tran qf integ i(Vr) from=5n to=10n\n"
        f"meas tran hr when v(a)={v / 2} rise=1\n"
        f"meas tran hf when v(a)={v / 2} fall=1\n"
        "meas tran qhr integ i(Vr) from=0 to=$&hr\n"
        "meas tran qhf integ i(Vr) from=5n to=$&hf\n"
        "echo \"Q $&qr $&qf $&qhr $&qhf\"\n.endc\n.end\n")
    out = _ngspice(tmp_path, deck)
    qr, qf, qhr, qhf = (float(x) for x in re.search(r"^Q (\S+) (\S+) (\S+) (\S+)", out, re.M).groups())
    assert cap["rise"] == pytest.approx(abs(qr) / v, rel=0.05)
    assert cap["fall"] == pytest.approx(abs(qf) / v, rel=0.05)
    # up to the input's 50 % point, the capacitance the coupled model loads each line with
    half = meas["pincap_half"]["A"]
    assert half["rise"] == pytest.approx(abs(qhr) / (v / 2), rel=0.10)
    assert half["fall"] == pytest.approx(abs(qhf) / (v / 2), rel=0.10)

"""Catalogue pins against the kit cell LEF. Reads the PDK under $PDK_ROOT."""
from dataclasses import replace

import pytest

from acxpi.kit import KitError, cell, cells, check_pins, kit, kits

HD = "sky130_fd_sc_hd"
SIGNAL_PINS = {
    "A": "DIRECTION INPUT ;\n    USE SIGNAL ;",
    "Y": "DIRECTION OUTPUT ;\n    USE SIGNAL ;",
    "VPWR": "DIRECTION INOUT ;\n    USE POWER ;",
    "VGND": "DIRECTION INOUT ;\n    USE GROUND ;",
}


def lef_kit(tmp_path, **bodies):
    """The hd kit with its cell LEF replaced by one inv_8 macro of the given pin bodies."""
    name = kit(HD).prefix + "inv_8"
    pins = "".join(f"  PIN {pin}\n    {body}\n  END {pin}\n"
                   for pin, body in {**SIGNAL_PINS, **bodies}.items())
    path = tmp_path / "cells.lef"
    path.write_text(f"MACRO {name}\n  SIZE 1 BY 1 ;\n{pins}END {name}\n")
    return replace(kit(HD), lef=path)


def inv_8_with(**pins):
    return replace(cell("inv_8"), pins=pins)


@pytest.mark.parametrize("name", kits())
@pytest.mark.parametrize("cell_name", cells())
def test_catalogue_matches_lef(name, cell_name):
    check_pins(name, cell_name)


def test_extra_catalogue_pin_refused():
    with pytest.raises(KitError, match=rf"{HD} inv_8: pin Q is in the catalogue, not .* LEF"):
        check_pins(HD, inv_8_with(A="input", Y="output", Q="output"))


def test_missing_catalogue_pin_refused():
    with pytest.raises(KitError, match=r"pin A is a signal pin in the LEF, not in the catalogue"):
        check_pins(HD, inv_8_with(Y="output"))


def test_swapped_directions_refused():
    with pytest.raises(KitError, match=r"pin A is output .* INPUT .*; pin Y is input .* OUTPUT"):
        check_pins(HD, inv_8_with(A="output", Y="input"))


def test_inout_is_not_output():
    with pytest.raises(KitError, match=r"pin Y is inout in the catalogue, OUTPUT in the LEF"):
        check_pins(HD, inv_8_with(A="input", Y="inout"))


def test_power_pin_is_not_a_signal_pin():
    with pytest.raises(KitError, match=r"pin VPWR is in the catalogue, not a signal pin"):
        check_pins(HD, inv_8_with(A="input", Y="output", VPWR="inout"))


@pytest.mark.parametrize("pin, body", [
    ("Y", "DIRECTION OUTPUT TRISTATE ;\n    USE SIGNAL ;"),
    ("A", "DIRECTION INPUT ;\n    USE CLOCK ;"),
    ("VPWR", "USE POWER ;"),
])
def test_lef_variants_accepted(tmp_path, pin, body):
    check_pins(lef_kit(tmp_path, **{pin: body}), "inv_8")


@pytest.mark.parametrize("body, message", [
    ("", "PIN A has no USE"),
    ("DIRECTION INPUT ;", "PIN A has no USE"),
    ("DIRECTION INPUT ;\n    USE ;", "PIN A has no USE"),
    ("USE SIGNAL ;", "pin A has no DIRECTION"),
    ("DIRECTION SIDEWAYS ;\n    USE SIGNAL ;", "pin A has unknown DIRECTION 'SIDEWAYS'"),
    ("DIRECTION INPUT ;\n    USE ANALOG ;", "pin A has USE ANALOG"),
    ("USE SIGNAL ;\n  END A\n  PIN A\n    USE SIGNAL ;", "PIN A defined twice"),
])
def test_garbled_lef_pin_refused(tmp_path, body, message):
    with pytest.raises(KitError, match=message):
        check_pins(lef_kit(tmp_path, A=body), "inv_8")


def test_missing_lef_refused(tmp_path):
    with pytest.raises(KitError, match="LEF: file not found"):
        check_pins(replace(kit(HD), lef=tmp_path / "absent.lef"), "inv_8")


def test_build_refuses_before_any_run(tmp_path):
    from acxpi.driver.stage import characterise
    with pytest.raises(KitError, match="pin Q"):
        characterise(HD, inv_8_with(A="input", Y="output", Q="output"), "tt_025C_1v80",
                     root=tmp_path, log=lambda *_: None)
    assert not (tmp_path / "cache").exists()

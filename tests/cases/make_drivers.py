"""Writes the fitted drivers of inv_8 A->Y in each sky130 kit at tt_025C_1v80: acxpi's
drive deck at the 8 fit points below (through its cache), then fit_driver with the chosen
form. Output: tests/cases/drivers/<kit>__inv_8.json.

    python tests/cases/make_drivers.py [--root build]
"""
import argparse
import json
from pathlib import Path

from acxpi.driver import FORM, Point, fit_driver, run_drive
from acxpi.spice.runner import ngspice_version

# The committed drivers were written by this script at f4d353c, with these fit points and
# the fit code of that commit, and several tests hold figures computed from them. The fit
# code and the product's fit points have changed since, so a rerun writes other numbers.
FIT_POINTS = [Point(f"f{i}", s * 1e-12, c * 1e-15) for i, (s, c) in enumerate(
    [(10, 1), (10, 1000), (1500, 1), (1500, 1000), (80, 50), (500, 400), (1000, 15), (200, 4)])]

KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
CELL, CORNER = "inv_8", "tt_025C_1v80"
HERE = Path(__file__).resolve().parent / "drivers"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--root", default="build")
    a = ap.parse_args()
    HERE.mkdir(parents=True, exist_ok=True)
    for k in KITS:
        meas = run_drive(k, CELL, CORNER, FIT_POINTS, root=a.root)
        driver = fit_driver(meas, root=a.root)
        out = {"generator": f"tests/cases/make_drivers.py (acxpi drive deck at FIT_POINTS, "
                            f"fit_driver form {FORM})",
               "ngspice": ngspice_version(), **driver.to_json()}
        path = HERE / f"{k}__{CELL}.json"
        path.write_text(json.dumps(out, indent=1) + "\n")
        print(f"wrote {path}: rms {driver.rms:.4g}")


if __name__ == "__main__":
    main()

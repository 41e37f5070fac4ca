"""Prints hdll inv_8 rise and fall delay with and without sa, sb, sd (tt, 50 ps, 50 fF).

    .venv/bin/python tests/cases/hdll_diffusion_params.py
"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from acxpi.kit import corner, full_name, kit, subckt_text
from acxpi.spice.runner import ngspice_version

KIT, CELL = "sky130_fd_sc_hdll", "inv_8"
TT = corner("tt_025C_1v80")
SLEW, LOAD = 50e-12, 50e-15
NETLISTS = {"converted": "", "no sa/sb/sd": "_nosd"}


def strip_stress(text: str) -> str:
    stripped = re.sub(r"[ \t]+(sa|sb|sd)=\S+", "", text, flags=re.I)
    if re.search(r"\b(sa|sb|sd)=", stripped, re.I) or stripped == text:
        sys.exit("strip_stress: sa/sb/sd not found or not all removed")
    return stripped


def deck() -> str:
    name = full_name(KIT, CELL)
    text = subckt_text(KIT, CELL)
    ramp, v = SLEW / 0.6, TT.vdd
    lines = [f"* hdll {CELL} with and without sa, sb, sd at {TT.name}",
             f'.lib "{kit(KIT).models}" {TT.process}', text,
             strip_stress(text).replace(name, name + "_nosd"),
             f".temp {TT.temp}", f"VDD vpwr 0 {v}", "VSS vgnd 0 0",
             "* the input is a straight rail-to-rail ramp lasting slew/0.6",
             f"Vin a 0 PWL(0 0 100p 0 {100e-12 + ramp:.6g} {v} 1n {v} {1e-9 + ramp:.6g} 0)"]
    for index, suffix in enumerate(NETLISTS.values()):
        lines += [f"X{index} a vgnd vgnd vpwr vpwr y{index} {name}{suffix}",
                  f"C{index} y{index} 0 {LOAD}",
                  f".meas tran fall{index} trig v(a) val={v / 2} rise=1 "
                  f"targ v(y{index}) val={v / 2} fall=1",
                  f".meas tran rise{index} trig v(a) val={v / 2} fall=1 "
                  f"targ v(y{index}) val={v / 2} rise=1"]
    lines += [".tran 0.1p 2n", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "stress.sp"
        path.write_text(deck())
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                             cwd=folder)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*(error|fatal)\b|\bfailed\b", log, re.I | re.M):
        sys.exit(f"ngspice error or failed .meas (exit {run.returncode}):\n{log[-3000:]}")

    print(ngspice_version())
    for index, label in enumerate(NETLISTS):
        delays = {}
        for edge in ("rise", "fall"):
            found = re.search(rf"^\s*{edge}{index}\s*=\s*(\S+)", log, re.M)
            if not found:
                sys.exit(f"no .meas result {edge}{index} for {label}:\n{log[-3000:]}")
            delays[edge] = float(found.group(1)) * 1e12
        print(f"{label:12s} rise {delays['rise']:.1f} ps  fall {delays['fall']:.1f} ps")


if __name__ == "__main__":
    main()

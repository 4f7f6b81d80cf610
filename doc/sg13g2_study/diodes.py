#!/usr/bin/env python3
"""Vgs of a 1/10 um diode of each SG13G2 MOS device at 0.5 nA, at tt 27 C and at the four process and temperature extremes."""
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pongm import kits, lut, spice  # noqa: E402

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = (("tt", 27), ("ss", 85), ("ff", -40), ("ss", -40), ("ff", 85))


def deck(device, process, temp, folder):
    drain, source = ("g", "0") if device.endswith("nmos") else ("g", "vdd")
    bulk = "0" if device.endswith("nmos") else "vdd"
    current = "Idiode 0 g 0.5n" if device.endswith("nmos") else "Idiode g 0 0.5n"
    measure = "let vgs = v(g)" if device.endswith("nmos") else "let vgs = 1.2 - v(g)"
    return "\n".join([
        f"* {device} diode at {process}, {temp} C", f".lib {folder}/cornerMOSlv.lib mos_{process}", f".lib {folder}/cornerMOShv.lib mos_{process}",
        ".option gmin=1e-16 abstol=1e-15", f".temp {temp}", "Vdd vdd 0 1.2", f"X1 {drain} g {source} {bulk} {device} w=1u l=10u ng=1", current,
        ".control", "op", measure, "print vgs", ".endc", ".end", ""])


def main():
    kit = kits.kit("ihp-sg13g2")
    folder = Path(kits.default_pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/models"
    environment = {**os.environ, **kit.run_environment()}
    print(f"{'device':<14}" + "".join(f"{process} {temp:g} C".rjust(12) for process, temp in CORNERS))
    with tempfile.TemporaryDirectory() as run:
        lut.run_folder(run, kit, None)
        for device in DEVICES:
            row = []
            for process, temp in CORNERS:
                Path(run, "run.sp").write_text(deck(device, process, temp, folder))
                row.append(spice.read_figures(spice.run_in_folder(run, "run.sp", environment))["vgs"][0])
            print(f"{device:<14}" + "".join(f"{value * 1000:10.0f} mV" for value in row))


if __name__ == "__main__":
    main()

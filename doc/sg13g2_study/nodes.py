#!/usr/bin/env python3
"""Bias nodes of the SG13G2 OTA's schematic at 1 and 50 nA at every locked corner and both crossings."""
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pongm import headroom, kits, lut, spice, startup  # noqa: E402

NODES = ("d1", "s1", "d4", "tail", "vcn", "vcp")


def main():
    probes = ("IBIAS",) + tuple(f"xdut.{node}" for node in NODES)
    kit = kits.kit("ihp-sg13g2")
    environment = {**os.environ, **kit.run_environment()}
    print(f"{'corner':<9}{'Ib':>6}  {'IBIAS':>6} {'vcn':>6} {'VDD-vcp':>8} {'Vsg MP1':>8} {'Vsd MP1C':>9} {'tail':>6}   (V; MP1 and MP1C also over Vt)")
    for corner in startup.corners():
        vt = headroom.thermal_voltage(corner.temp)
        for ib in (1e-9, 50e-9):
            with tempfile.TemporaryDirectory() as folder:
                lut.run_folder(folder, kit, None)
                Path(folder, "op.sp").write_text(startup.deck(corner, startup.NETLIST.resolve(), ib, False, None, probes))
                values = startup.read_values(spice.run_in_folder(folder, "op.sp", environment), len(probes))
            volts = dict(zip(("IBIAS",) + NODES, (values[f"node_{index}"] for index in range(len(probes)))))
            vsg = corner.vdd - volts["d1"]
            cascode = volts["s1"] - volts["d1"]
            print(f"{corner.name:<9}{ib * 1e9:4g} nA  {volts['IBIAS']:6.3f} {volts['vcn']:6.3f} {corner.vdd - volts['vcp']:8.3f} "
                  f"{vsg:5.3f} ({vsg / vt:4.1f}) {cascode:5.3f} ({cascode / vt:3.1f}) {volts['tail']:6.3f}")


if __name__ == "__main__":
    main()

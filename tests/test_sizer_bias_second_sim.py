import json
import re

import pytest

from conftest import ROOT
from pongm import spice

PREDICTION = json.loads((ROOT / "designs" / "sky130" / "prediction.json").read_text())


def with_bias_voltages(netlist, folder):
    """The op bench, printing the two cascode bias nodes of the OTA."""
    text, count = re.subn(r"^\.endc", "print v(xdut.vcn)\nprint v(xdut.vcp)\n.endc", netlist.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1, "the op bench has no .endc"
    copy = folder / "op_bias.spice"
    copy.write_text(text)
    return copy


def test_the_bias_at_the_chosen_ib_against_ngspice(bench_netlist, tmp_path):
    # tt, 1.62 V and 27 C at the Ib that meets 8.8 nA/V
    chosen = next(entry for entry in PREDICTION["at_chosen_ib"] if entry["corner"] == "tt_vmin")
    run = spice.run(with_bias_voltages(bench_netlist("op"), tmp_path), process="tt", temp=27, vdd=1.62,
                    params={"ib": f"{chosen['ib']:.6g}"})
    vcn = float(re.search(r"^v\(xdut\.vcn\) = (\S+)$", run.log, re.MULTILINE).group(1))
    vcp = float(re.search(r"^v\(xdut\.vcp\) = (\S+)$", run.log, re.MULTILINE).group(1))
    # vcn from VSS and vcp from VDD each within 15 mV, about half a Vt
    assert vcn == pytest.approx(chosen["vcn"], abs=0.015)
    assert 1.62 - vcp == pytest.approx(chosen["vcp_below_vdd"], abs=0.015)

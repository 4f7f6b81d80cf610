import math
import os
from pathlib import Path

import pytest

from pongm import fit, kits, lut, model, spice
from pongm.lookup import Table

ROOT = Path(__file__).resolve().parent.parent
SLICE = ROOT / "tests" / "cases" / "lut" / "sky130" / "sky130_fd_pr__nfet_01v8.npz"
DEVICE = "sky130_fd_pr__nfet_01v8"

# Within this of the fitted n, which still catches a factor of 2
HAND_TOLERANCE = 0.10
PAIR_TOLERANCE = 0.15
# gm of one device at Ib/2 from fit.evaluate, the way the sizer predicts Gm
EVALUATED_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def sky130_model():
    return fit.load_model(fit.model_path("sky130"), "sky130")


# Two points of the Vds = 1 V column of each slice, about a decade apart in id, both in the band of 1 to 10 nA:
# n = dVgs / (Vt ln(id ratio)), 0.09 / (25.865 mV x ln 11.27) = 1.437 and 0.08 / (25.865 mV x ln 10.12) = 1.336
@pytest.mark.parametrize("kit, device, slice_path, low, high, by_hand_n", [
    ("sky130", DEVICE, SLICE, (0.36, 1.071e-9), (0.45, 1.207e-8), 1.437),
    ("ihp-sg13g2", "sg13_hv_nmos", ROOT / "tests" / "cases" / "lut" / "ihp-sg13g2" / "sg13_hv_nmos.npz", (0.42, 1.054e-9), (0.50, 1.067e-8), 1.336),
])
def test_slope_factor_by_hand_from_one_slice_column(kit, device, slice_path, low, high, by_hand_n):
    table = Table.load(slice_path)
    assert (table.corner, list(table.length_um), list(table.width_um), list(table.vsb)) == (["tt_27"], [1.0], [1.0], [0.0])

    column = table.sweep("id", "tt_27", 1.0, 1.0)[0, list(table.vds).index(1.0)]
    (low_gate, low_current), (high_gate, high_current) = low, high
    assert column[round((low_gate - table.vgs[0]) / 0.01)] == pytest.approx(low_current, rel=1e-3, abs=0)
    assert column[round((high_gate - table.vgs[0]) / 0.01)] == pytest.approx(high_current, rel=1e-3, abs=0)

    vt = float(model.thermal_voltage(27.0))
    by_hand = (high_gate - low_gate) / (vt * math.log(high_current / low_current))
    assert by_hand == pytest.approx(by_hand_n, abs=0.001)

    record = fit.load_model(fit.model_path(kit), kit)
    chosen = fit.entry(record, device, "tt_27", 1.0, width_um=1.0)
    assert fit.band_at(record, chosen, 3e-9)["n"] == pytest.approx(by_hand, rel=HAND_TOLERANCE)


# Sources and the Gm measurement around two devices X1 and X2, common mode COMMON
PAIR_SOURCES = """itail s 0 {ib}
vsupply supply 0 1.2
vd1 supply d1 0
vd2 supply d2 0
vcommon common 0 COMMON
vdiff difference 0 0
e1 g1 common difference 0 0.5
e2 g2 common difference 0 -0.5
.control
dc vdiff -1m 1m 1m
let split = i(vd1) - i(vd2)
let gm_pair = (split[2] - split[0]) / 2m
print gm_pair
.endc
.end
"""

PAIR_DECK = """* nfet differential pair, ideal tail and drain sources
X1 d1 g1 s s sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 d2 g2 s s sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
""" + PAIR_SOURCES.replace("COMMON", "0.6")


def test_pair_transconductance_in_ngspice_against_the_fitted_n(sky130_model, tmp_path):
    # Bulk tied to the common source, so the pair sits at the Vsb = 0 entry
    ib = 1e-9
    netlist = tmp_path / "pair.spice"
    netlist.write_text(PAIR_DECK.replace("{ib}", f"{ib:g}"))
    run = spice.run(netlist, process="tt", temp=27)
    simulated = run.figure("gm_pair")

    n = fit.band_at(sky130_model, fit.entry(sky130_model, DEVICE, "tt_27", 1.0, width_um=1.0), ib / 2)["n"]
    predicted = float(model.transconductance(ib, n, 27.0))
    # Each device at Ib/2, its source 0.45 V below the gates and so its drain 1.05 V above the source
    gate = fit.gate_voltage(sky130_model, DEVICE, "tt_27", 1.0, 1.0, 1, ib / 2, 1.05, 0.0)
    evaluated = fit.evaluate(sky130_model, DEVICE, "tt_27", 1.0, 1.0, 1, gate, 1.05, 0.0)["gm"]
    print(f"Gm simulated {simulated * 1e9:.4f} nA/V, Ib/(2nVt) with n = {n} gives {predicted * 1e9:.4f} nA/V, "
          f"gm of one device at Ib/2 {evaluated * 1e9:.4f} nA/V")
    assert simulated == pytest.approx(predicted, rel=PAIR_TOLERANCE)
    assert simulated == pytest.approx(evaluated, rel=EVALUATED_TOLERANCE, abs=0)


# SG13G2 thick-oxide NMOS, the tail, reference and NMOS mirror of the SG13G2 OTA
HV_SLICE = ROOT / "tests" / "cases" / "lut" / "ihp-sg13g2" / "sg13_hv_nmos.npz"
HV_DEVICE = "sg13_hv_nmos"


@pytest.fixture(scope="module")
def sg13g2_model():
    return fit.load_model(fit.model_path("ihp-sg13g2"), "ihp-sg13g2")


HV_PAIR_DECK = """* sg13_hv_nmos differential pair, ideal tail and drain sources
.lib cornerMOShv.lib mos_tt
.option gmin=1e-16 abstol=1e-15
.temp 27
X1 d1 g1 s s sg13_hv_nmos w=1u l=10u ng=1
X2 d2 g2 s s sg13_hv_nmos w=1u l=10u ng=1
""" + PAIR_SOURCES.replace("COMMON", "0.8")


def test_thick_oxide_pair_in_ngspice_against_the_model(sg13g2_model, tmp_path):
    # L = 10 um, as in the OTA's mirrors, because at L = 1 um the fit starts above 1 nA per finger
    ib = 1e-9
    kit = kits.kit("ihp-sg13g2")
    folder = lut.run_folder(tmp_path, kit, kits.default_pdk_root())
    (folder / "pair.sp").write_text(HV_PAIR_DECK.replace("{ib}", f"{ib:g}"))
    log = spice.run_in_folder(folder, "pair.sp", {**os.environ, **kit.run_environment()})
    values = spice.read_figures(log).get("gm_pair", [])
    assert len(values) == 1, f"ngspice printed gm_pair {len(values)} times:\n{log[-2000:]}"
    simulated = values[0]

    n = fit.band_at(sg13g2_model, fit.entry(sg13g2_model, HV_DEVICE, "tt_27", 10.0, width_um=1.0), ib / 2)["n"]
    predicted = float(model.transconductance(ib, n, 27.0))
    # Drains at 1.2 V and gates at 0.8 V, so Vds is 0.4 V plus Vgs
    gate = fit.gate_voltage(sg13g2_model, HV_DEVICE, "tt_27", 10.0, 1.0, 1, ib / 2, 0.85, 0.0)
    gate = fit.gate_voltage(sg13g2_model, HV_DEVICE, "tt_27", 10.0, 1.0, 1, ib / 2, 0.4 + gate, 0.0)
    evaluated = fit.evaluate(sg13g2_model, HV_DEVICE, "tt_27", 10.0, 1.0, 1, gate, 0.4 + gate, 0.0)["gm"]
    print(f"Gm simulated {simulated * 1e9:.4f} nA/V, Ib/(2nVt) with n = {n} gives {predicted * 1e9:.4f} nA/V, "
          f"gm of one device at Ib/2 {evaluated * 1e9:.4f} nA/V, gate {gate:.4f} V")
    assert simulated == pytest.approx(predicted, rel=PAIR_TOLERANCE)
    assert simulated == pytest.approx(evaluated, rel=EVALUATED_TOLERANCE, abs=0)

import math
import re
from pathlib import Path

import pytest

from pongm import kits, mismatch

# The committed A_VT must lie within 15 % of the value worked out from the model text. The Monte Carlo
# error is about 1 % (1000 pairs at five areas), so 15 % is wide of it, yet it catches a factor of
# sqrt(2) either way (one pair member against the pair difference), and so also a factor of 2.
TOLERANCE = 0.15


def text_of(path):
    path = Path(kits.default_pdk_root()) / path
    assert path.is_file(), f"model file {path} is missing"
    return path.read_text(errors="replace")


def parameter(text, name):
    match = re.search(rf"^\s*[+.]\s*(?:param\s+)?{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no value of {name} in the model text"
    return float(match.group(1))


def section(text, name):
    match = re.search(rf"^\.lib {re.escape(name)}\n(.*?)^\.endl {re.escape(name)}", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert match, f"no section {name}"
    return match.group(1)


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(0)


def fitted(rows, sigma_of_row):
    # With weights 1/x^2 the line through the origin has the mean of sigma*sqrt(WL) as its slope
    return sum(sigma_of_row(row) * math.sqrt(row["width_um"] * row["length_um"]) for row in rows) / len(rows)


# sky130: in tt_mm each member's delvto carries sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH *
# AGAUSS(0,1,1)/sqrt(l*w*mult), with l and w in um (.option scale=1.0u) and AGAUSS of unit sigma. The
# nfet multiplies the whole of it by a geometry factor, the pfet adds it after its factor. A pair
# difference has sqrt(2) times the sigma of one member.
SKY130_FACTOR = {
    "sky130_fd_pr__nfet_01v8": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    "sky130_fd_pr__pfet_01v8": lambda w, l: 1.0,
}
SKY130_TEXT = {
    "sky130_fd_pr__nfet_01v8": [
        "swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}",
        "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}",
    ],
    "sky130_fd_pr__pfet_01v8": [
        "*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
    ],
}


def sky130_member_sigma_mv(device):
    library = text_of("sky130A/libs.tech/combined/sky130.lib.spice")
    statistical = section(library, "tt_mm")
    switch = parameter(statistical, "MC_MM_SWITCH")
    factor = parameter(statistical, "mismatch_factor")
    constant = parameter(text_of("sky130A/libs.tech/combined/continuous/models_global.spice"), f"sw_mm_vth0_{device}")
    return 1e3 * constant * factor * switch


@pytest.mark.parametrize("device", list(SKY130_FACTOR))
def test_sky130_a_vt_against_the_model_text(device):
    body = subcircuit(text_of("sky130A/libs.tech/combined/continuous/models_fet.spice"), device)
    for expression in SKY130_TEXT[device]:
        assert expression in body, f"the mismatch expression of {device} changed: {expression}"
    assert "* + mulu0" in body, f"{device} now has a mobility term that this check leaves out"

    member = sky130_member_sigma_mv(device)
    entry = mismatch.load("sky130")["devices"][device]
    rows = entry["geometries"]
    expected = fitted(rows, lambda row: math.sqrt(2) * member * SKY130_FACTOR[device](row["width_um"], row["length_um"]) / math.sqrt(row["width_um"] * row["length_um"]))
    measured = entry["a_vt_mv_um"]["value"]
    assert abs(measured / expected - 1) <= TOLERANCE, f"{device}: A_VT {measured:.3f} mV um, model text gives {expected:.3f}"

    for row in rows:
        area = row["width_um"] * row["length_um"]
        sigma = math.sqrt(2) * member * SKY130_FACTOR[device](row["width_um"], row["length_um"]) / math.sqrt(area)
        assert abs(row["sigma_dvt_mv"] / sigma - 1) <= TOLERANCE, f"{device} W={row['width_um']} L={row['length_um']}: {row['sigma_dvt_mv']:.3f} mV against {sigma:.3f}"


@pytest.mark.parametrize("device", list(SKY130_FACTOR))
def test_sky130_beta_spread_follows_vt(device):
    # The sky130 models vary VT alone, so what the strong-inversion current leaves over must move with dVT
    entry = mismatch.load("sky130")["devices"][device]
    for row in entry["geometries"]:
        assert abs(row["correlation_dvt_dbeta"]) > 0.95, f"{device} W={row['width_um']} L={row['length_um']}: dbeta does not follow dVT"


# ihp-sg13g2: in mos_tt_mismatch each member draws delvto = agauss(0, <device>_delvto_mm/sqrt(m*l*w*1e12), 1),
# factuo = agauss(1, <device>_factuo_mm/sqrt(m*l*w*1e12), 1), and w and l with absolute sigmas of dw_mm
# and dl_mm. l and w are in metres, so the area is in um2. agauss(nominal, variation, 1) has sigma equal
# to the variation, and a pair difference has sqrt(2) times it.
IHP_DEVICES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}


def ihp_parameters(device):
    prefix = IHP_DEVICES[device]
    corner = text_of("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    assert ".include sg13g2_moslv_mismatch.lib" in section(corner, "mos_tt_mismatch")
    values = text_of("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    body = subcircuit(text_of("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"), device)
    for expression in (
        f"delvto='agauss(0, {prefix}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
        f"factuo='agauss(1, {prefix}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
        f"w='agauss(w, {prefix}_dw_mm, (mm_ok != 1 ? 0 : 1))'",
        f"l='agauss(l, {prefix}_dl_mm, (mm_ok != 1 ? 0 : 1))'",
    ):
        assert expression in body, f"the mismatch expression of {device} changed: {expression}"
    return {name: parameter(values, f"{prefix}_{name}_mm") for name in ("delvto", "factuo", "dw", "dl")}


@pytest.mark.parametrize("device", list(IHP_DEVICES))
def test_ihp_a_vt_against_the_model_text(device):
    member_mv_um = 1e3 * ihp_parameters(device)["delvto"]
    entry = mismatch.load("ihp-sg13g2")["devices"][device]
    expected = math.sqrt(2) * member_mv_um
    measured = entry["a_vt_mv_um"]["value"]
    assert abs(measured / expected - 1) <= TOLERANCE, f"{device}: A_VT {measured:.3f} mV um, model text gives {expected:.3f}"


@pytest.mark.parametrize("device", list(IHP_DEVICES))
def test_ihp_a_beta_against_the_model_text(device):
    # The pair spread of beta gathers factuo over the area and the absolute dW and dL over W and L
    values = ihp_parameters(device)
    entry = mismatch.load("ihp-sg13g2")["devices"][device]

    def sigma_pct(row):
        width, length = row["width_um"], row["length_um"]
        member = math.sqrt(values["factuo"] ** 2 / (width * length) + (1e6 * values["dw"] / width) ** 2 + (1e6 * values["dl"] / length) ** 2)
        return 100 * math.sqrt(2) * member

    expected = fitted(entry["geometries"], sigma_pct)
    measured = entry["a_beta_pct_um"]["value"]
    assert abs(measured / expected - 1) <= TOLERANCE, f"{device}: A_beta {measured:.3f} % um, model text gives {expected:.3f}"

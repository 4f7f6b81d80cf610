import copy
import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pongm import kits, mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"

# Every sigma of the committed records must lie within 15 % of the value worked out from the model text. The
# Monte Carlo error of one geometry is 2.2 % (1,000 pairs), so 15 % is wide of it, yet it catches a factor
# of sqrt(2) either way (one pair member against the pair difference), and so also a factor of 2.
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


def departures(record, expected, tolerance=TOLERANCE):
    """Every sigma of the record further than the tolerance from its expected value, as messages.

    expected maps (device, W, L) to the expected sigma(dVT) in mV and sigma(dbeta/beta) in %, the latter
    None where the model gives no independent beta spread.
    """
    found = []
    for device, entry in record["devices"].items():
        for row in entry["geometries"]:
            key = (device, row["width_um"], row["length_um"])
            assert key in expected, f"no expected sigma for {key}"
            for measured, wanted, label in zip((row["sigma_dvt_mv"], row["sigma_dbeta_pct"]), expected[key], ("dVT", "dbeta/beta")):
                if wanted is not None and not abs(measured / wanted - 1) <= tolerance:
                    found.append(f"{device} W={key[1]:g} L={key[2]:g}: sigma({label}) {measured:.4g} against {wanted:.4g}")
    return found


def scaled(record, factor):
    copied = copy.deepcopy(record)
    for entry in copied["devices"].values():
        for row in entry["geometries"]:
            for name in ("sigma_dvt_mv", "sigma_dvt_error_mv", "sigma_dbeta_pct", "sigma_dbeta_error_pct"):
                row[name] *= factor
    return copied


def made_from(record, expected, factor):
    # A record whose every sigma is the expected one times factor
    copied = copy.deepcopy(record)
    for device, entry in copied["devices"].items():
        for row in entry["geometries"]:
            vt, beta = expected[device, row["width_um"], row["length_um"]]
            row["sigma_dvt_mv"] = factor * vt
            if beta is not None:
                row["sigma_dbeta_pct"] = factor * beta
    return copied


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


def sky130_expected(record):
    """Expected pair sigma of dVT at every geometry of a record, from the model text and the geometry factor."""
    models = text_of("sky130A/libs.tech/combined/continuous/models_fet.spice")
    expected = {}
    for device, factor in SKY130_FACTOR.items():
        body = subcircuit(models, device)
        for expression in SKY130_TEXT[device]:
            assert expression in body, f"the mismatch expression of {device} changed: {expression}"
        assert "* + mulu0" in body, f"{device} now has a mobility term that this check leaves out"
        member = sky130_member_sigma_mv(device)
        for row in record["devices"][device]["geometries"]:
            width, length = row["width_um"], row["length_um"]
            expected[device, width, length] = (math.sqrt(2) * member * factor(width, length) / math.sqrt(width * length), None)
    return expected


@pytest.fixture(scope="module")
def sky130():
    record = mismatch.load("sky130")
    return record, sky130_expected(record)


def test_sky130_record_against_the_model_text(sky130):
    record, expected = sky130
    assert departures(record, expected) == []


def test_sky130_beta_spread_follows_vt(sky130):
    # The sky130 models vary VT alone, so what the strong-inversion current leaves over must move with dVT
    record, _ = sky130
    for device, entry in record["devices"].items():
        for row in entry["geometries"]:
            assert abs(row["correlation_dvt_dbeta"]) > 0.95, f"{device} W={row['width_um']} L={row['length_um']}: dbeta does not follow dVT"


def test_diode_pairs_against_the_model_text(sky130):
    fixture = json.loads((CASES / "diode_pairs_sky130_nfet_W4_L8.json").read_text())
    _, expected = sky130
    wanted = expected[fixture["device"], fixture["width_um"], fixture["length_um"]][0]
    assert abs(fixture["sigma_dvgs_mv"] / wanted - 1) <= TOLERANCE, f"diode pairs {fixture['sigma_dvgs_mv']:.4f} mV, model text {wanted:.4f} mV"


def test_finger_pairs_against_the_model_text():
    # Each finger draws its own VT with the factor of a 2/4 um device, so 8 fingers give the finger's pair sigma
    # over sqrt(8): 0.654 mV (5.23 mV um over 64 um2). One 16/4 um device would give 0.586 mV (4.69 mV um).
    # The fixture's 2,000 pairs know their sigma to 1.6 %, so 5 % is three standard errors and the
    # 11.6 % between the two lies outside it.
    fixture = json.loads((CASES / "finger_pairs_sky130_nfet_8x2_L4.json").read_text())
    device = fixture["device"]
    width, length, fingers = fixture["width_um"], fixture["length_um"], fixture["fingers"]
    pair = math.sqrt(2) * sky130_member_sigma_mv(device)
    by_finger = pair * SKY130_FACTOR[device](width, length) / math.sqrt(width * length * fingers)
    one_device = pair * SKY130_FACTOR[device](fingers * width, length) / math.sqrt(width * length * fingers)
    measured = fixture["sigma_dvgs_mv"]
    assert by_finger == pytest.approx(0.654, abs=5e-4) and one_device == pytest.approx(0.586, abs=5e-4)
    assert abs(measured / by_finger - 1) <= 0.05, f"8-finger pairs {measured:.4f} mV, model text by finger {by_finger:.4f} mV"
    assert measured / one_device - 1 > 0.05, f"8-finger pairs {measured:.4f} mV, model text as one device {one_device:.4f} mV"


def test_interpolation_against_the_geometry_factor(sky130, tmp_path):
    # A record holding the model's own sigma at the nodes, looked up at the geometric middle of every cell.
    # The worst cell is W 1 to 2 um by L 0.5 to 1 um, at 2.3 %, about the Monte Carlo error of one node.
    record, expected = sky130
    exact = made_from(record, expected, 1.0)
    device = "sky130_fd_pr__nfet_01v8"
    widths, lengths = exact["devices"][device]["width_um"], exact["devices"][device]["length_um"]
    worst = 0.0
    for width_low, width_high in zip(widths, widths[1:]):
        for length_low, length_high in zip(lengths, lengths[1:]):
            width, length = math.sqrt(width_low * width_high), math.sqrt(length_low * length_high)
            wanted = math.sqrt(2) * sky130_member_sigma_mv(device) * SKY130_FACTOR[device](width, length) / math.sqrt(width * length)
            worst = max(worst, abs(mismatch.sigma_from(exact, device, width, length).dvt_mv / wanted - 1))
    assert worst <= 0.025, f"the lookup misses the geometry factor by {100 * worst:.2f} % between nodes"


# ihp-sg13g2: in mos_tt_mismatch each member draws delvto = agauss(0, <device>_delvto_mm/sqrt(m*l*w*1e12), 1),
# factuo = agauss(1, <device>_factuo_mm/sqrt(m*l*w*1e12), 1), and w and l with absolute sigmas of dw_mm
# and dl_mm. l and w are in metres, so the area is in um2. agauss(nominal, variation, 1) has sigma equal
# to the variation, and a pair difference has sqrt(2) times it.
# The thick-oxide device reads cornerMOShv.lib and the sg13g2_moshv files, with the same expressions.
IHP_DEVICES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos", "sg13_hv_nmos": "sg13g2_hv_nmos"}
IHP_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# The kit's instance as the probe copies it, with the four draws turned into parameters
IHP_INSTANCE = (
    "nf='ng' mult='m'",
    "as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'",
    "ad='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'",
    "ps='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'",
    "pd='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'",
    "dta=trise",
    "ngcon=2",
)
IHP_DEFAULTS = "ng=1 m=1 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1"

# Central-difference steps of each drawn quantity (V, 1, um, um)
PROBE_STEPS = {"delvto": 0.005, "factuo": 0.01, "dw": 0.004, "dl": 0.002}
PROBE_GATE_STEP = 0.001


def family(device):
    return IHP_DEVICES[device].split("_")[1]


def ihp_parameters(device):
    prefix = IHP_DEVICES[device]
    corner = text_of(f"{IHP_MODELS}/cornerMOS{family(device)}.lib")
    assert f".include sg13g2_mos{family(device)}_mismatch.lib" in section(corner, "mos_tt_mismatch")
    values = text_of(f"{IHP_MODELS}/sg13g2_mos{family(device)}_mismatch.lib")
    body = subcircuit(text_of(f"{IHP_MODELS}/sg13g2_mos{family(device)}_mod_mismatch.lib"), device)
    for expression in (
        f"delvto='agauss(0, {prefix}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
        f"factuo='agauss(1, {prefix}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
        f"w='agauss(w, {prefix}_dw_mm, (mm_ok != 1 ? 0 : 1))'",
        f"l='agauss(l, {prefix}_dl_mm, (mm_ok != 1 ? 0 : 1))'",
        *IHP_INSTANCE,
    ):
        assert expression in body, f"the instance of {device} changed: {expression}"
    defaults = body.splitlines()[1].split()
    for default in IHP_DEFAULTS.split():
        assert default in defaults, f"the default {default} of {device} changed"
    return {name: parameter(values, f"{prefix}_{name}_mm") for name in ("delvto", "factuo", "dw", "dl")}


def probe_deck(device, geometries, method):
    """Nominal devices with each draw stepped up and down; the gate is swept as in the record's runs."""
    sign = {"n": 1, "p": -1}[kits.device("ihp-sg13g2", device).polarity]
    models = Path(kits.default_pdk_root()) / IHP_MODELS
    lines = [
        f"* sensitivities of {device} to its mismatch draws",
        f".lib {models}/cornerMOS{family(device)}.lib mos_tt_mismatch",
        ".option gmin=1e-15 abstol=1e-15",
        f".temp {method['temp_c']:g}",
        f".subckt probe d g s b w=1u l=1u delvto=0 factuo=1 {IHP_DEFAULTS}",
        f".include {models}/sg13g2_mos{family(device)}_parm.lib",
        f"Nprobe d g s b {IHP_DEVICES[device]}_psp w=w l=l {' '.join(IHP_INSTANCE)} delvto=delvto factuo=factuo",
        ".ends probe",
    ]
    index = []
    for width, length in geometries:
        for name, step in [(None, 0), *[(name, sign_step * step) for name, step in PROBE_STEPS.items() for sign_step in (1, -1)]]:
            member = len(index)
            drawn = {"dw": width + (step if name == "dw" else 0), "dl": length + (step if name == "dl" else 0)}
            lines += [
                f"X{member} d{member} g 0 0 probe w={drawn['dw']:.6g}u l={drawn['dl']:.6g}u "
                f"delvto={step if name == 'delvto' else 0:g} factuo={1 + (step if name == 'factuo' else 0):g}",
                f"vd{member} d{member} 0 {sign * method['vds_v']:g}",
            ]
            index.append((width, length, name, step))
    drains = " ".join(f"i(vd{member})" for member in range(len(index)))
    lines += [
        "vgate gs 0 0",
        "bgate 0 g i=1e3*(v(gs)-v(g))",
        ".control",
        "set wr_singlescale",
        f"save v(g) {drains}",
        f"dc vgate {sign * -0.3:g} {sign * (method['strong_vgs_v'] + 2 * PROBE_GATE_STEP):g} {sign * PROBE_GATE_STEP:g}",
        f"wrdata sweep.txt v(g) {drains}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), index, sign


def probe(device, geometries, method, folder):
    """Weak-inversion gate voltage, log strong-inversion current and its gm/ID for every probe member."""
    text, index, sign = probe_deck(device, geometries, method)
    folder.mkdir(parents=True)
    pdk_root = kits.default_pdk_root()
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(text_of("ihp-sg13g2/libs.tech/ngspice/.spiceinit") + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK_ROOT": str(pdk_root), "PDK": "ihp-sg13g2"})
    assert result.returncode == 0 and (folder / "sweep.txt").is_file(), f"the probe of {device} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    assert not re.search(r"\berror\b", result.stdout + result.stderr, re.IGNORECASE), f"the probe of {device} logged an error"

    data = np.loadtxt(folder / "sweep.txt", ndmin=2)
    assert data.shape[1] == 2 + len(index), f"the probe of {device} wrote {data.shape[1]} columns"
    gate = sign * data[:, 1]
    log_current = np.log(np.maximum(-sign * data[:, 2:], 1e-30))
    strong = int(np.argmin(np.abs(gate - method["strong_vgs_v"])))
    assert abs(gate[strong] - method["strong_vgs_v"]) < 1e-6
    found = {}
    for member, (width, length, name, step) in enumerate(index):
        column = log_current[:, member]
        target = math.log(method["weak_current_per_square_a"] * width / length)
        upper = int(np.nonzero(column >= target)[0][0])
        assert upper > 0, f"{device} W={width} L={length} starts above its weak-inversion current"
        weak = gate[upper - 1] + (target - column[upper - 1]) * (gate[upper] - gate[upper - 1]) / (column[upper] - column[upper - 1])
        gm_over_id = (column[strong + 1] - column[strong - 1]) / (gate[strong + 1] - gate[strong - 1])
        found[width, length, name, step] = (weak, column[strong], gm_over_id)
    return found


def ihp_expected(record, probed):
    """Expected pair sigmas at every geometry: each draw's sigma times the record's figure's sensitivity to it.

    The record's dVT is the weak-inversion gate voltage difference and its dbeta/beta the strong-inversion
    log current ratio plus gm/ID times dVT, so both are linear in the four draws of each member.
    """
    expected = {}
    for device in IHP_DEVICES:
        values = ihp_parameters(device)
        for row in record["devices"][device]["geometries"]:
            width, length = row["width_um"], row["length_um"]
            found = probed[device]
            gm_over_id = found[width, length, None, 0][2]
            sigmas = {
                "delvto": values["delvto"] / math.sqrt(width * length),
                "factuo": values["factuo"] / math.sqrt(width * length),
                "dw": 1e6 * values["dw"],
                "dl": 1e6 * values["dl"],
            }
            vt_variance = beta_variance = 0.0
            for name, step in PROBE_STEPS.items():
                up, down = found[width, length, name, step], found[width, length, name, -step]
                weak = (up[0] - down[0]) / (2 * step)
                strong = (up[1] - down[1]) / (2 * step)
                vt_variance += (weak * sigmas[name]) ** 2
                beta_variance += ((strong + gm_over_id * weak) * sigmas[name]) ** 2
            expected[device, width, length] = (1e3 * math.sqrt(2 * vt_variance), 1e2 * math.sqrt(2 * beta_variance))
    return expected


@pytest.fixture(scope="module")
def ihp(tmp_path_factory):
    record = mismatch.load("ihp-sg13g2")
    folder = tmp_path_factory.mktemp("probe")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {
            device: pool.submit(probe, device, [(row["width_um"], row["length_um"]) for row in record["devices"][device]["geometries"]], record["method"], folder / device)
            for device in IHP_DEVICES
        }
        probed = {device: run.result() for device, run in runs.items()}
    return record, ihp_expected(record, probed)


def test_ihp_record_against_the_model_text(ihp):
    record, expected = ihp
    assert departures(record, expected) == []


def test_ihp_delvto_alone_at_long_lengths(ihp):
    # Where L is long and W wide, the dVT spread is delvto's alone, so the probe must give it back
    _, expected = ihp
    for device in IHP_DEVICES:
        member = 1e3 * ihp_parameters(device)["delvto"]
        assert expected[device, 10, 10][0] == pytest.approx(math.sqrt(2) * member / 10, rel=0.02)


# The check itself

@pytest.mark.parametrize("factor", [math.sqrt(2), 1 / math.sqrt(2)], ids=["root2", "over_root2"])
@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_record_scaled_by_root_two_fails(kit, factor, request):
    record, expected = request.getfixturevalue("sky130" if kit == "sky130" else "ihp")
    found = departures(scaled(record, factor), expected)
    rows = sum(len(entry["geometries"]) for entry in record["devices"].values())
    figures = 1 if kit == "sky130" else 2
    assert len(found) == figures * rows, "\n".join(found)


@pytest.mark.parametrize("factor, departing", [(1.149, False), (1.151, True), (0.851, False), (0.849, True)])
@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_check_limit(kit, factor, departing, request):
    record, expected = request.getfixturevalue("sky130" if kit == "sky130" else "ihp")
    found = departures(made_from(record, expected, factor), expected)
    rows = sum(len(entry["geometries"]) for entry in record["devices"].values())
    assert len(found) == (rows * (1 if kit == "sky130" else 2) if departing else 0)


def test_geometry_without_an_expected_value_fails(sky130):
    record, expected = sky130
    partial = dict(expected)
    partial.pop(("sky130_fd_pr__nfet_01v8", 4, 8))
    with pytest.raises(AssertionError, match="no expected sigma"):
        departures(record, partial)

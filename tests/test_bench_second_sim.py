import math
import re

import pytest

from conftest import ROOT
from pongm import spice

SUBCKT = ROOT / "build" / "sky130" / "sym_cascode_ota.subckt.spice"
CONDITION = {"process": "tt", "temp": 27, "vdd": 1.62}
BIAS = 1e-9
STEP = 1e-3

# A factor of 2 puts the ratio 50 % or 100 % off and a swapped sign 200 %
# off, so both tolerances are far from either. The two Gm come from the same
# models at the same bias, and a centred difference of B Ib tanh(Vd/2nVt) over
# +-1 mV is low by about (1 mV/2nVt)^2/3, near 0.01 %. The gain by hand takes
# Gm from the pair and the drawn mirror ratios, about 1 % above the bench's.
GM_TOLERANCE = 0.02
GAIN_TOLERANCE = 0.10

OUTPUT_DEVICES = ("MP3", "MP3C", "MN5", "MN5C")
PAIR = ("M1", "M2")


def devices():
    """Model and m of every device of the OTA netlist, by schematic name."""
    if not SUBCKT.is_file():
        pytest.fail(f"{SUBCKT} is missing; run make netlists first")
    text = re.sub(r"\n\+", " ", SUBCKT.read_text())
    found = {}
    for match in re.finditer(r"^X(M\w+) \S+ \S+ \S+ \S+ (\S+) .*?\bm=(\d+)\s*$", text, re.MULTILINE):
        found[match.group(1).upper()] = {"model": match.group(2), "fingers": int(match.group(3))}
    missing = [name for name in PAIR + OUTPUT_DEVICES + ("MP1", "MP2", "MP4", "MN4") if name not in found]
    assert not missing, f"{SUBCKT} has no {', '.join(missing)}"
    return found


def probe(name, model, quantity):
    return f"@m.xdut.x{name.lower()}.m{model}[{quantity}]"


def deck(folder, found):
    """OUT held at vdd/2, Vd split about vdd/2 as in the benches; op figures, then Iout at Vd = -STEP, 0, +STEP."""
    prints = []
    for name in PAIR + OUTPUT_DEVICES:
        for quantity in ("gm", "gds", "gmbs", "gbd"):
            prints.append(f"let {name.lower()}_{quantity} = {probe(name, found[name]['model'], quantity)}")
            prints.append(f"print {name.lower()}_{quantity}")
    text = "\n".join([
        "* Gm and gain by a second route",
        f".include {SUBCKT}",
        "xdut vdd 0 inp inn out ibias sym_cascode_ota",
        *spice.OTA_SOURCES,
        ".control",
        "op",
        *prints,
        f"dc vd {-STEP} {STEP} {STEP}",
        "let iout_low = i(vout)[0]",
        "let iout_high = i(vout)[2]",
        "let vd_low = v(vd)[0]",
        "let vd_high = v(vd)[2]",
        "print iout_low iout_high vd_low vd_high",
        ".endc",
        "",
    ])
    path = folder / "second.spice"
    path.write_text(text)
    return path


def agrees(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_sim")
    found = devices()
    params = {"ib": f"{BIAS:g}"}
    run = spice.run(deck(folder, found), params=params, **CONDITION)
    values = {name: run.figure(name) for name in run.figures if re.fullmatch(r"m\w+_g\w+|iout_\w+|vd_\w+", name)}
    values["found"] = found
    return values


@pytest.fixture(scope="module")
def benches():
    netlists = {}
    for name in ("gm", "ac"):
        netlist = ROOT / "build" / "benches" / f"{name}.spice"
        sources = [ROOT / "benches" / f"{name}.sch", *sorted((ROOT / "xschem" / "sky130").glob("sym_cascode_ota.*"))]
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make netlists first")
        stale = [source.name for source in sources if source.stat().st_mtime > netlist.stat().st_mtime]
        if stale:
            pytest.fail(f"{netlist} is older than {', '.join(stale)}; run make netlists first")
        netlists[name] = spice.run(netlist, params={"ib_min": f"{BIAS:g}"}, **CONDITION)
    return netlists


def bench_gm(run):
    """gm_K of the gm bench at the step whose ib_K is BIAS."""
    steps = [name for name in run.figures if re.fullmatch(r"ib_\d+", name) and math.isclose(run.figure(name), BIAS, rel_tol=1e-6)]
    assert len(steps) == 1, f"the gm bench ran Ib = {BIAS:g} A in {len(steps)} steps"
    return run.figure("gm_" + steps[0].removeprefix("ib_"))


def difference_gm(figures):
    assert figures["vd_high"] - figures["vd_low"] == pytest.approx(2 * STEP, rel=1e-9)
    return (figures["iout_high"] - figures["iout_low"]) / (figures["vd_high"] - figures["vd_low"])


def hand_gain(figures):
    """Gm (ro_n || ro_p || OUT junctions), each side ro_m + ro_c + (gm_c + gmbs_c) ro_c ro_m, Gm from the pair and the mirror ratios."""
    found = figures["found"]

    def ratio(output, source):
        return found[output]["fingers"] / found[source]["fingers"]

    # Iout = B3 i1 - B5 B4 i2 with i1 = -i2 = gm vd/2
    transconductance = (ratio("MP3", "MP1") * figures["m1_gm"] + ratio("MN5", "MN4") * ratio("MP4", "MP2") * figures["m2_gm"]) / 2

    def side(mirror, cascode):
        mirror_resistance = 1 / figures[f"{mirror}_gds"]
        cascode_resistance = 1 / figures[f"{cascode}_gds"]
        boost = figures[f"{cascode}_gm"] + figures[f"{cascode}_gmbs"]
        return mirror_resistance + cascode_resistance + boost * cascode_resistance * mirror_resistance

    # The drain junctions at OUT carry gmin each, 1e-15 S per finger. At
    # the m = 4 and m = 8 cascodes that is 7 % of the output conductance.
    junctions = figures["mp3c_gbd"] + figures["mn5c_gbd"]
    conductance = 1 / side("mp3", "mp3c") + 1 / side("mn5", "mn5c") + junctions
    return transconductance / conductance, transconductance


def test_gm_against_centred_difference(figures, benches):
    measured = bench_gm(benches["gm"])
    second = difference_gm(figures)
    print(f"Gm at {BIAS:g} A: gm bench {measured:.5g} A/V, dc difference {second:.5g} A/V")
    assert agrees(measured, second, GM_TOLERANCE)


def test_gain_against_hand(figures, benches):
    measured = 10 ** (benches["ac"].figure("gain_db_1") / 20)
    gain, transconductance = hand_gain(figures)
    print(f"gain at {BIAS:g} A: ac bench {measured:.5g} V/V, by hand {gain:.5g} V/V (Gm {transconductance:.5g} A/V)")
    assert agrees(measured, gain, GAIN_TOLERANCE)


# Both checks refuse a bench figure off by a factor of 2 or of the other sign.
# The ac bench prints |gain| in dB, so its sign is covered by the Gm check.
@pytest.mark.parametrize("factor", [2, 0.5, -1])
def test_checks_refuse_gross_errors(figures, benches, factor):
    assert not agrees(factor * bench_gm(benches["gm"]), difference_gm(figures), GM_TOLERANCE)
    assert not agrees(factor * 10 ** (benches["ac"].figure("gain_db_1") / 20), hand_gain(figures)[0], GAIN_TOLERANCE)

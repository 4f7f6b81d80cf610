import importlib.util
import os
import re

import pytest

from pongm import kits, lut, spice, startup

from conftest import ROOT

SCRIPT = ROOT / "doc" / "sg13g2_study" / "study.py"
NETLIST = ROOT / "build" / "sg13g2" / "sym_cascode_ota.subckt.spice"

specification = importlib.util.spec_from_file_location("sg13g2_study", SCRIPT)
study = importlib.util.module_from_spec(specification)
specification.loader.exec_module(study)

# Printed by signoff on the schematic of SG13G2_HAND at tt_vmin, at db87957.
#   signoff sim signoff/ota_sg13g2.toml op --corner tt_vmin --schematic    iq_over_ib = 2.7452 (Ib = 10 nA)
#   signoff sim signoff/ota_sg13g2.toml ac --corner tt_vmin --schematic    gain_db_1 = 83.026 (Ib = 1 nA)
#   signoff sim signoff/ota_sg13g2.toml gm --corner tt_vmin --schematic    gm_1 = 7.90222E-09 in run.log (Ib = 1 nA)
#   signoff sim signoff/ota_sg13g2.toml iout --corner tt_vmin --schematic  asym_pct = 0.02716 (Ib = 1 nA)
SIGNOFF_IQ_OVER_IB = 2.7452
SIGNOFF_GAIN_DB = 83.026
SIGNOFF_GM_OVER_IB = 7.90222
SIGNOFF_ASYMMETRY_PCT = 0.02716


def corner(name):
    return {entry.name: entry for entry in startup.corners()}[name]


@pytest.fixture(scope="module")
def tt_vmin(tmp_path_factory):
    workers = study.Workers(tmp_path_factory.mktemp("study"))
    states = {ib: study.run_one(workers, "C", corner("tt_vmin"), "op", ib) for ib in (1e-9, 10e-9)}
    ac = study.run_one(workers, "C", corner("tt_vmin"), "ac", 1e-9, states[1e-9])
    asymmetry = study.run_one(workers, "C", corner("tt_vmin"), "asym", 1e-9, states[1e-9])
    return states, ac, asymmetry


def test_the_chosen_design_measures_as_signoff_does_at_tt_vmin(tt_vmin):
    states, ac, asymmetry = tt_vmin
    assert states[10e-9]["iq_over_ib"] == pytest.approx(SIGNOFF_IQ_OVER_IB, rel=0.005)
    assert ac["gain_db"] == pytest.approx(SIGNOFF_GAIN_DB, abs=0.5)
    assert ac["gm_over_ib"] == pytest.approx(SIGNOFF_GM_OVER_IB, rel=0.005)
    # The study sweeps from -100 mV and signoff's iout bench from -50 mV, in 5 and 25 mV steps
    assert asymmetry["asymmetry_pct"] == pytest.approx(SIGNOFF_ASYMMETRY_PCT, abs=0.01)


def test_the_pair_headroom_matches_a_second_simulation(tt_vmin, tmp_path):
    # The start-up check's operating-point deck on the netlist of the schematic, inputs tied to vdd/2
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    kit = kits.kit("ihp-sg13g2")
    lut.run_folder(tmp_path, kit, None)
    (tmp_path / "op.sp").write_text(startup.deck(corner("tt_vmin"), NETLIST, 1e-9, ramp=False))
    values = startup.read_values(spice.run_in_folder(tmp_path, "op.sp", {**os.environ, **kit.run_environment()}))
    d1, tail = (values[f"node_{startup.NODES.index(node)}"] for node in ("xdut.d1", "xdut.tail"))
    thermal_voltage = 0.025852  # kT/q at 27 C, by hand
    states, _, _ = tt_vmin
    assert states[1e-9]["pair_vds_over_vt"] == pytest.approx((d1 - tail) / thermal_voltage, rel=0.01)


def test_candidate_c_is_the_netlist_of_the_schematic():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    drawn = {line.strip() for line in NETLIST.read_text().splitlines() if line.startswith("X")}
    written = {line for line in study.subcircuit(study.candidate_c()).splitlines() if line.startswith("X")}
    assert written == drawn


def test_each_candidate_differs_from_c_only_where_it_says():
    chosen = {device.name: device for device in study.candidate_c()}

    def changed(devices):
        return {device.name for device in devices if device != chosen[device.name]}

    assert changed(study.candidate_d()) == {"MP1C", "MP2C", "MP3C", "MP4C"}
    assert changed(study.candidate_e()) == {"MP1", "MP2", "MP3", "MP4"}
    assert changed(study.candidate_b()) == {"MRC", "MTC", "MN4C", "MN5C", "MBN"}
    assert all(device.model != "sg13_hv_nmos" for device in study.candidate_a())
    assert {device.name: device.segments for device in study.candidate_a() if device.name in ("MR", "MB1", "MBN")} == \
        {"MR": 20, "MB1": 40, "MBN": 40}


def test_a_device_not_in_the_design_is_refused():
    with pytest.raises(study.StudyError):
        study.replaced(study.candidate_c(), {"MX9": {"width_um": 1}})


LOG = "iq = 2.7e-09\ngm = 7.75e-09\ngout = 3.6e-13\n"


@pytest.mark.parametrize("log", [
    "",
    "garbled output\nFatal: no figures\n",
    LOG.replace("gm = 7.75e-09", "gm = 7.75e-09x"),
    LOG.replace("gout = 3.6e-13", "gout = nan"),
    LOG + "gm = 7.75e-09\n",
])
def test_a_run_that_prints_nothing_usable_is_refused(log):
    with pytest.raises(study.StudyError):
        study.read_ac(log, 1e-9, {"iq": 2.7e-9})


def test_a_clean_log_is_read():
    figures = study.read_ac(LOG, 1e-9, {"iq": 2.7e-9})
    assert figures["gm_over_ib"] == pytest.approx(7.75)
    assert figures["gain_db"] == pytest.approx(86.660, abs=1e-3)


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Note: Transient op started"])
def test_an_operating_point_found_by_the_transient_fallback_is_refused(line):
    with pytest.raises(study.StudyError):
        study.refuse_fallback(f"Note: Starting source stepping\n{line}\n")


@pytest.mark.parametrize("ratio, refused", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)])
def test_a_run_in_another_state_is_refused(ratio, refused):
    state = {"iq": 2.7e-9}
    if refused:
        with pytest.raises(study.StudyError):
            study.same_state(2.7e-9 * ratio, state, "the run")
    else:
        study.same_state(2.7e-9 * ratio, state, "the run")


def point(mirror, pair):
    return {"mirror_vds_over_vt": {"MR": 6.0, "MP1": mirror}, "pair_vds_over_vt": pair}


@pytest.mark.parametrize("first, second, least", [((5.0, 9.0), (4.0, 8.0), (4.0, "MP1", 2e-9)),
                                                  ((4.0, 8.0), (5.0, 9.0), (4.0, "MP1", 1e-9))])
def test_the_least_headroom_is_found_in_either_order(first, second, least):
    points = {1e-9: point(*first), 2e-9: point(*second)}
    assert study.least_headroom(points) == least
    assert study.least_pair(points) == (8.0, least[2])


def test_a_failed_operating_point_leaves_no_least_headroom():
    points = {1e-9: point(5.0, 9.0), 2e-9: {"failed": "no state"}}
    assert study.least_headroom(points) is None
    assert study.least_pair(points) is None


def test_a_failed_run_is_failed_in_the_table_never_a_number():
    runs = {("op", ib): point(5.0, 9.0) | {"iq_over_ib": 2.75} for ib in study.HEADROOM_IBS}
    runs["ac", 1e-9] = {"failed": "no gm"}
    runs["ac", 50e-9] = {"gain_db": 90.0, "gm_over_ib": 7.0}
    runs["asym", 1e-9] = {"asymmetry_pct": 0.1}
    summary = study.summarize(runs)
    assert summary["gain_db_1n"] is None and summary["gm_over_ib_1n"] is None
    cells = study.row(corner("tt"), summary)
    assert cells[3] == cells[5] == "failed"
    assert re.fullmatch(r"\d+\.\d", cells[4])


def test_every_mirror_headroom_matches_the_headroom_check(tt_vmin):
    # pongm.headroom writes its own deck (the start-up check's) and carries its own operating point
    from pongm import headroom

    states, _, _ = tt_vmin
    (_, _, figures), = headroom.run_corner(corner("tt_vmin"), NETLIST.resolve(), (1e-9,))
    assert set(states[1e-9]["mirror_vds_over_vt"]) == set(figures) - {"M1"}
    for name, value in states[1e-9]["mirror_vds_over_vt"].items():
        assert figures[name] == pytest.approx(value, rel=0.01), name
    assert figures["M1"] == pytest.approx(states[1e-9]["pair_vds_over_vt"], rel=0.01)

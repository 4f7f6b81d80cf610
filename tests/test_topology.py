import dataclasses
import re
import subprocess
import sys

import pytest

from pongm import schematic, topology

from conftest import ROOT

NETLIST = ROOT / "build" / "sg13g2" / "sym_cascode_ota.spice"
INSTANCE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w+) w=(\S+)u l=(\S+)u ng=1 m=(\d+)( as=\S+ ad=\S+ ps=\S+ pd=\S+)?$")


def test_the_committed_schematic_is_what_the_topology_writes():
    assert schematic.SG13G2_SCHEMATIC.read_text() == schematic.render(topology.SG13G2_HAND, schematic.NOTE)


def test_the_netlist_holds_every_segment_of_every_device_and_nothing_else():
    if not NETLIST.is_file() or NETLIST.stat().st_mtime < schematic.SG13G2_SCHEMATIC.stat().st_mtime:
        pytest.fail(f"{NETLIST} is missing or older than its schematic; run make netlists first")
    found = {}
    for line in NETLIST.read_text().splitlines():
        if line.startswith("X"):
            match = INSTANCE.match(line)
            assert match, f"unparsed instance line {line!r}"
            name, drain, gate, source, bulk, model, width, length, parallel, diffusion = match.groups()
            found[name] = (drain, gate, source, bulk, model, float(width), float(length), int(parallel), diffusion)
    expected = {}
    for device in topology.SG13G2_HAND:
        for name, drain, gate, source in device.instances():
            narrow = device.width_um < 0.3 and device.segments == 1
            diffusion = " as=0.1005p ad=0.1005p ps=1.34u pd=1.34u" if narrow else None
            expected[name] = (drain, gate, source, device.bulk, device.model, device.width_um, device.length_um, device.parallel, diffusion)
    assert found == expected


def test_a_stack_is_a_chain_from_drain_to_source():
    device = topology.Device("MX", "bias stack", "sg13_lv_pmos", 0.15, 20, 3, 1, "vcp", "vcp", "VDD")
    assert device.instances() == [("MX_1", "vcp", "vcp", "mx_1"), ("MX_2", "mx_1", "vcp", "mx_2"), ("MX_3", "mx_2", "vcp", "VDD")]
    assert device.gate_area_um2 == pytest.approx(9.0)
    assert device.bulk == "VDD"


@pytest.mark.parametrize("change, words", [
    ({"model": "sg13_xx_nmos"}, "unknown model"),
    ({"role": "start-up"}, "unknown role"),
    ({"length_um": 0.44}, "below 0.45 um"),
    ({"width_um": 0.14}, "least size"),
    ({"segments": 0}, "1 or more"),
])
def test_a_bad_device_is_refused(change, words):
    devices = list(topology.SG13G2_HAND)
    devices[2] = dataclasses.replace(devices[2], **change)
    with pytest.raises(topology.TopologyError, match=words):
        topology.check(devices)


def test_a_repeated_name_is_refused():
    with pytest.raises(topology.TopologyError, match="twice"):
        topology.check([*topology.SG13G2_HAND, topology.SG13G2_HAND[0]])


def test_the_hv_least_length_is_allowed():
    devices = list(topology.SG13G2_HAND)
    devices[2] = dataclasses.replace(devices[2], length_um=0.45)
    topology.check(devices)


def test_an_unknown_kit_is_refused_by_the_command():
    result = subprocess.run([sys.executable, "-m", "pongm", "schematic", "--kit", "nokit"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "nokit" in result.stderr


def test_a_narrow_pcell_diffusion_by_hand():
    # 0.3 x 0.3 um around the contact and a 0.07 um neck of the device's width to the gate
    area, perimeter = topology.narrow_diffusion(0.15)
    assert area == pytest.approx(0.09 + 0.07 * 0.15)
    assert perimeter == pytest.approx(1.2 + 0.14)

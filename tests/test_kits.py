import pytest

from pongm import kits
from pongm.lut import QUANTITIES


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'; known kits are sky130, ihp-sg13g2"):
        kits.kit("nokit")


def test_unknown_device_fails():
    with pytest.raises(kits.KitError, match="kit sky130 has no device 'sg13_lv_nmos'"):
        kits.device("sky130", "sg13_lv_nmos")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.device("nokit", "sky130_fd_pr__nfet_01v8")


def test_devices_and_polarities():
    found = {kit.name: [(device.name, device.polarity) for device in kit.devices] for kit in kits.KITS.values()}
    assert found == {
        "sky130": [("sky130_fd_pr__nfet_01v8", "n"), ("sky130_fd_pr__pfet_01v8", "p")],
        "ihp-sg13g2": [("sg13_lv_nmos", "n"), ("sg13_lv_pmos", "p"), ("sg13_hv_nmos", "n")],
    }


def test_model_lines():
    assert kits.kit("sky130").model_line("ss", "/pdk") == ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss"
    assert (
        kits.kit("ihp-sg13g2").model_line("ff", "/pdk")
        == ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff"
    )


def test_thick_oxide_nmos_reads_its_own_library():
    ihp = kits.kit("ihp-sg13g2")
    assert ihp.model_line("ss", "/pdk", "sg13_hv_nmos") == ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss"
    assert ihp.model_line("ss", "/pdk", "sg13_lv_pmos") == ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss"
    assert ihp.section_name("tt_mismatch", "sg13_hv_nmos") == "mos_tt_mismatch"
    assert [device.name for device in ihp.devices if ihp.own_library(device.name)] == ["sg13_hv_nmos"]
    assert not any(kits.kit("sky130").own_library(device.name) for device in kits.kit("sky130").devices)
    with pytest.raises(kits.KitError, match="kit ihp-sg13g2 has no device 'sg13_hv_pmos'"):
        ihp.model_line("tt", "/pdk", "sg13_hv_pmos")


def test_instance_lines():
    sky130 = kits.kit("sky130")
    ihp = kits.kit("ihp-sg13g2")
    assert sky130.instance_line("sky130_fd_pr__pfet_01v8", 0.5, 2) == "X1 d g s b sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    assert ihp.instance_line("sg13_lv_nmos", 0.13, 1) == "X1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1"
    assert ihp.instance_line("sg13_hv_nmos", 0.45, 4) == "X1 d g s b sg13_hv_nmos w=4u l=0.45u ng=1"


def test_op_vectors():
    assert kits.kit("sky130").op_vector("sky130_fd_pr__nfet_01v8", "gm") == "@m.x1.msky130_fd_pr__nfet_01v8[gm]"
    assert kits.kit("ihp-sg13g2").op_vector("sg13_lv_pmos", "cgsol") == "@n.x1.nsg13_lv_pmos[cgsol]"
    assert kits.kit("ihp-sg13g2").op_vector("sg13_hv_nmos", "gm") == "@n.x1.nsg13_hv_nmos[gm]"


@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_op_names_cover_every_simulated_quantity(name):
    mapped = set(kits.kit(name).op_names)
    assert mapped >= set(QUANTITIES) - {"id", "ib"}
    for terms in kits.kit(name).op_names.values():
        assert terms and all(factor in (1, -1) for factor, _ in terms)


def test_kit_files_exist():
    for kit in kits.KITS.values():
        for device in kit.devices:
            assert kit.library_path(device=device.name).is_file(), f"{kit.library_path(device=device.name)} is missing"
    spiceinit = kits.kit("ihp-sg13g2").spiceinit_path()
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    assert "psp103.osdi" in spiceinit.read_text()
    assert kits.kit("sky130").spiceinit_path() is None

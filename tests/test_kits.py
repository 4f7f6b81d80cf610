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
        "ihp-sg13g2": [("sg13_lv_nmos", "n"), ("sg13_lv_pmos", "p")],
    }


def test_model_lines():
    assert kits.kit("sky130").model_line("ss", "/pdk") == ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss"
    assert (
        kits.kit("ihp-sg13g2").model_line("ff", "/pdk")
        == ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff"
    )


def test_instance_lines():
    sky130 = kits.kit("sky130")
    ihp = kits.kit("ihp-sg13g2")
    assert sky130.instance_line("sky130_fd_pr__pfet_01v8", 0.5, 2) == "X1 d g s b sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    assert ihp.instance_line("sg13_lv_nmos", 0.13, 1) == "X1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1"


def test_op_vectors():
    assert kits.kit("sky130").op_vector("sky130_fd_pr__nfet_01v8", "gm") == "@m.x1.msky130_fd_pr__nfet_01v8[gm]"
    assert kits.kit("ihp-sg13g2").op_vector("sg13_lv_pmos", "cgsol") == "@n.x1.nsg13_lv_pmos[cgsol]"


@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_op_names_cover_every_simulated_quantity(name):
    mapped = set(kits.kit(name).op_names)
    assert mapped >= set(QUANTITIES) - {"id", "ib"}
    for terms in kits.kit(name).op_names.values():
        assert terms and all(factor in (1, -1) for factor, _ in terms)


def test_kit_files_exist():
    for kit in kits.KITS.values():
        assert kit.library_path().is_file(), f"{kit.library_path()} is missing"
    spiceinit = kits.kit("ihp-sg13g2").spiceinit_path()
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    assert "psp103.osdi" in spiceinit.read_text()
    assert kits.kit("sky130").spiceinit_path() is None

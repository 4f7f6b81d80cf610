import shutil
from pathlib import Path

import pytest

from pongm import sizer

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "sky130" / "sym_cascode_ota.sch"


def sized_copy(tmp_path):
    path = tmp_path / "sym_cascode_ota.sch"
    shutil.copy(SCHEMATIC, path)
    return path


def device_block(text, name):
    start = text.index("{name=" + name + "\n")
    return text[start:text.index("\n}", start)]


def test_schematic_takes_every_size_and_the_note(tmp_path):
    path = sized_copy(tmp_path)
    design = sizer.set_output_mirror(sizer.starting_design(1 / 3), 1.0, 8.0, 3)
    sizer.write_schematic(path, design, "Sizes written by pongm size (test)")
    text = path.read_text()
    assert "T {Sizes written by pongm size (test)} 0 -280" in text
    for name, device in design.devices.items():
        block = device_block(text, name)
        assert f"\nW={device.width_um:g}\n" in block
        assert f"\nL={device.length_um:g}\n" in block
        assert f"\nmult={device.fingers}" in block
    # B = 1/3 by fingers: three input fingers per output finger
    assert "mult=9" in device_block(text, "MP1") and "mult=3" in device_block(text, "MP3")


def test_schematic_without_a_device_is_refused(tmp_path):
    path = sized_copy(tmp_path)
    path.write_text(path.read_text().replace("{name=MN5C\n", "{name=MX5C\n"))
    with pytest.raises(sizer.SizingError, match="has no device MN5C"):
        sizer.write_schematic(path, sizer.starting_design(0.5), "note")


def test_schematic_with_a_repeated_size_line_is_refused(tmp_path):
    path = sized_copy(tmp_path)
    text = path.read_text()
    start = text.index("{name=MR\n")
    path.write_text(text[:start] + text[start:].replace("L=4\n", "L=4\nL=4\n", 1))
    with pytest.raises(sizer.SizingError, match="device MR has 2 L= lines"):
        sizer.write_schematic(path, sizer.starting_design(0.5), "note")


def test_ratio_is_set_by_fingers():
    assert sizer.ratio_fingers(1 / 4, 3) == 12
    with pytest.raises(sizer.SizingError, match="is not 1/k"):
        sizer.ratio_fingers(0.4, 3)


def test_twins_follow_their_first_device():
    design = sizer.starting_design(0.5).resized("MN4", fingers=7, length_um=8.0)
    assert design.devices["MN5"].fingers == 7 and design.devices["MN5"].length_um == 8.0
    assert design.devices["MN4C"].fingers == sizer.starting_design(0.5).devices["MN4C"].fingers


def test_area_of_the_hand_sized_layout():
    # 49 fingers of the hand-sized OTA against its drawn bounding box of 3,904.6 um2
    hand = {"M1": (2, 2, 4), "MR": (2, 4, 2), "MRC": (8, 1, 2), "MN4": (1, 4, 2), "MN4C": (8, 1, 2), "MB1": (1, 16, 1),
            "MBNA": (1, 20, 1), "MP3": (2, 4, 1), "MP3C": (8, 1, 2), "MBPA": (1, 20, 1)}
    design = sizer.starting_design(0.5)
    for name, (width, length, fingers) in hand.items():
        design = design.resized(name, width_um=float(width), length_um=float(length), fingers=fingers)
    design = design.resized("MP1", width_um=2.0, length_um=4.0, fingers=2).resized("MP1C", width_um=8.0, length_um=1.0, fingers=4)
    assert design.finger_count == 49
    assert design.area_um2 == pytest.approx(3904.6, rel=0.01, abs=0)

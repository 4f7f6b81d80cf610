import pytest

from pongm import deck_time
from pongm.deck_time import TimingError, usage_of, with_usage

USAGE = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Netlist loading time = 1.10948
Subckt and Param expansion time = 0.318539
Netlist parsing time = 0.120544
Total iterations = 601
Total analysis time (seconds) = 6.28159
"""


def test_the_usage_of_a_run():
    usage = usage_of(USAGE, "run.log")
    assert usage == {"load": 1.10948, "expansion": 0.318539, "parsing": 0.120544,
                     "analysis": 6.28159, "iterations": 601, "gmin_steps": 1}


@pytest.mark.parametrize("text, reason", [
    (USAGE.replace("Total iterations = 601\n", ""), "0 lines of iterations"),
    (USAGE + "Total iterations = 3\n", "2 lines of iterations"),
    (USAGE.replace("= 6.28159", "= 6.2.8"), "analysis as '6.2.8'"),
])
def test_unusable_usage(text, reason):
    with pytest.raises(TimingError, match=reason):
        usage_of(text, "run.log")


def test_rusage_goes_before_the_end_of_control():
    deck = "* title\n.control\nop\n.endc\n.param vdd=1.62\n.end\n"
    assert with_usage(deck) == "* title\n.control\nop\nrusage all\n.endc\n.param vdd=1.62\n.end\n"


@pytest.mark.parametrize("deck", ["* title\nop\n.end\n", "* title\n.control\n.endc\n.control\n.endc\n"])
def test_a_deck_without_one_control_block(deck):
    with pytest.raises(TimingError, match=".endc lines, not one"):
        with_usage(deck)


def test_a_folder_without_its_deck(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(TimingError, match="run.sp is missing"):
        deck_time.time_folder(tmp_path)


def test_a_folder_without_spiceinit(tmp_path):
    folder = tmp_path / "spec" / "op" / "tt"
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        (folder / name).write_text("")
    with pytest.raises(TimingError, match="no spice/.spiceinit above"):
        deck_time.spiceinit_of(folder)

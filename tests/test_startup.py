import pytest

from pongm import startup

from conftest import ROOT

LIMITS = ROOT / "signoff" / "ota_sg13g2.limits.toml"


def state(shift=0.0, supply=2.75e-9):
    values = {f"node_{index}": 0.3 + 0.1 * index for index in range(len(startup.NODES))}
    values["node_2"] += shift
    values["supply"] = supply
    return values


def test_the_corners_are_the_locked_ones_and_the_crossings_at_the_least_supply():
    corners = startup.corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "tt_vmin", "ss_vmin", "ff_vmin", "ss_vmax", "ff_vmax", "ss_m40", "ff_85"]
    assert (corners[-2].process, corners[-2].temp, corners[-2].vdd) == ("ss", -40, 1.08)
    assert (corners[-1].process, corners[-1].temp, corners[-1].vdd) == ("ff", 85, 1.08)


@pytest.mark.parametrize("text", ["kind = 'analog'\n", "[[corner]]\nname = 'tt'\n", "kit = \n"])
def test_a_limits_file_without_usable_corners_is_refused(tmp_path, text):
    path = tmp_path / "bad.limits.toml"
    path.write_text(text)
    with pytest.raises(startup.StartupError):
        startup.corners(path)


@pytest.mark.parametrize("shift", [1.001e-3, -1.001e-3])
def test_a_node_just_past_a_millivolt_is_a_miss(shift):
    misses = startup.judge(state(), state(shift))
    assert len(misses) == 1 and misses[0].startswith("xdut.vcn")


@pytest.mark.parametrize("shift", [0.999e-3, -0.999e-3])
def test_a_node_just_inside_a_millivolt_is_no_miss(shift):
    assert startup.judge(state(), state(shift)) == []


@pytest.mark.parametrize("ratio, missed", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)])
def test_the_supply_current_is_held_to_one_percent(ratio, missed):
    misses = startup.judge(state(), state(supply=2.75e-9 * ratio))
    assert bool(misses) == missed


def test_an_operating_point_that_draws_nothing_is_a_miss():
    assert startup.judge(state(supply=0.0), state(supply=0.0))


def printed(values):
    return "\n".join(f"{name} = {value:e}" for name, value in values.items())


def test_the_printed_values_are_read():
    assert startup.read_values(printed(state())) == pytest.approx(state(), rel=1e-6)


def test_a_missing_value_is_refused():
    values = state()
    del values["node_3"]
    with pytest.raises(startup.StartupError, match="node_3"):
        startup.read_values(printed(values))


def test_a_garbled_value_is_refused():
    with pytest.raises(startup.StartupError, match="unparsed"):
        startup.read_values(printed(state()) + "\nnode_1 = 0.3x0")


def test_a_failed_analysis_is_refused_even_with_values_printed():
    with pytest.raises(startup.StartupError, match="failed"):
        startup.read_values("Warning: source stepping failed\n" + printed(state()))


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(startup.StartupError, match="missing"):
        startup.check(tmp_path / "none.spice", LIMITS)


def test_the_ota_starts_from_a_supply_ramp_at_every_corner():
    """The proof: a 1 ms ramp and 20 ms later every node within 1 mV of the operating point, and the supply current within 1 %."""
    results = startup.check(jobs=2)
    assert len(results) == 8
    failed = {corner.name: misses for corner, _, _, misses in results if misses}
    assert not failed


def test_a_loop_without_a_start_up_path_is_caught_where_leakage_does_not_start_it():
    """The review's case (R19): an operating point finds this loop working at every corner, and only the ramp at ss, -40 C shows it off."""
    results = startup.check(ROOT / "tests" / "cases" / "startup" / "loop_without_startup.spice", jobs=2)
    failed = sorted(corner.name for corner, _, _, misses in results if misses)
    assert failed == ["ss_m40"]

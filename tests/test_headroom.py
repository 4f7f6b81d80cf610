import pytest

from pongm import headroom, startup, topology

VOLTAGES = {"ref": 0.12, "tc": 0.13, "n4": 0.14, "n5": 0.15, "s1": 0.96, "s2": 0.95, "s3": 0.94, "s4": 0.93, "d1": 0.8, "tail": 0.5}


def test_vds_over_vt_by_hand():
    vt = 8.617333262e-5 * 300.15
    figures = headroom.vds_over_vt(VOLTAGES, 1.08, 27)
    assert figures["MR"] == pytest.approx(0.12 / vt)
    assert figures["MP1"] == pytest.approx((1.08 - 0.96) / vt)
    assert figures["MP4"] == pytest.approx((1.08 - 0.93) / vt)
    assert figures["M1"] == pytest.approx(0.3 / vt)
    assert figures["MR"] == pytest.approx(4.64, abs=0.01)
    assert set(figures) == set(topology.SG13G2_MIRROR_NODES) | {"M1"}


def test_a_missing_node_is_refused():
    voltages = dict(VOLTAGES)
    del voltages["s3"]
    with pytest.raises(startup.StartupError, match="s3"):
        headroom.vds_over_vt(voltages, 1.08, 27)


@pytest.mark.parametrize("first, second", [(3.99, 4.5), (4.5, 3.99)])
def test_the_least_is_found_in_either_order(first, second):
    points = [("tt", 1e-9, {"MP1": first}), ("ss_vmin", 5e-8, {"MP1": second})]
    value, corner, ib = headroom.least(points)["MP1"]
    assert value == 3.99
    assert corner == ("tt" if first < second else "ss_vmin")


def test_a_run_that_fell_back_to_the_transient_operating_point_is_refused():
    failed = "Warning: source stepping failed"
    assert startup.failed_analysis(f"Note: Dynamic gmin stepping completed\n") is None
    assert startup.failed_analysis(f"{failed}\nNote: Transient op started\nNote: Transient op finished successfully\n") == failed
    assert startup.failed_analysis("doAnalyses: TRAN:  Timestep too small; time = 0.0005") is not None


def test_every_mirror_device_and_the_pair_hold_4_vt_at_every_corner_and_crossing():
    """From 1 to 50 nA at the six locked corners and at ss, -40 C and ff, 85 C (1.08 V), on the schematic."""
    points = headroom.check(jobs=2)
    assert len(points) == 8 * len(headroom.CURRENTS)
    short = {name: where for name, where in headroom.least(points).items() if where[0] < headroom.LEAST_VDS_OVER_VT}
    assert not short

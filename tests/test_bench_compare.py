import pytest

from conftest import ROOT
from pongm import bench_compare
from pongm.bench_compare import CompareError, compare, figures_of, report

CASES = ROOT / "tests" / "cases" / "bench_compare"


def read(name):
    return figures_of((CASES / name).read_text(), name)


def rows_by_name(before, after):
    return {row[0]: row for row in compare(before, after)}


# Figures

def test_the_recorded_sample_agrees():
    rows = rows_by_name({"s1": read("before.txt")}, {"s1": read("after.txt")})
    assert rows["offset_mv"][2] == pytest.approx(3e-5, abs=1e-12)
    assert rows["iout_up_p50"][2] == pytest.approx(abs(1.478399 / 1.478403 - 1), rel=1e-6)
    assert "iout_zero" not in rows
    assert report(list(rows.values()))[1] is True


@pytest.mark.parametrize("text, reason", [
    ("gm_1 = 3.5E-O9\n", "prints gm_1 as '3.5E-O9', not a number"),
    ("gm_1 = 1\ngm_1 = 2\n", "prints gm_1 twice"),
    ("gm_1 = nan\n", "prints gm_1 as 'nan', not a number"),
    ("gm_1 = 1e999\n", "prints gm_1 as '1e999', not a number"),
    ("Note: nothing here\n", "prints no figure"),
])
def test_unusable_logs(text, reason):
    with pytest.raises(CompareError, match=reason.replace("(", r"\(").replace(")", r"\)")):
        figures_of(text, "run.log")


def test_a_repeated_equal_figure_is_one():
    assert figures_of("gm_1 = 1e-9\ngm_1 = 1e-9\n", "run.log") == {"gm_1": 1e-9}


# Tolerances, just inside and just past

@pytest.mark.parametrize("name, before, after, held", [
    ("gm_3", 1e-8, 1.0009e-8, True),
    ("gm_3", 1e-8, 1.0011e-8, False),
    ("gm_3", 1e-8, 0.9989e-8, False),
    ("iout_down_m50", -1e-10, -1.0011e-10, False),
    ("iq_over_ib", 2.4, 2.4 * 1.0009, True),
    ("gain_db_2", 80.0, 80.049, True),
    ("gain_db_2", 80.0, 79.949, False),
    ("offset_mv", 1.0, 1.0009, True),
    ("offset_mv", 1.0, 0.9989, False),
])
def test_each_tolerance(name, before, after, held):
    rows = compare({"s1": {name: before}}, {"s1": {name: after}})
    assert report(rows)[1] is held


def test_a_current_from_zero():
    assert compare({"s1": {"gm_1": 0.0}}, {"s1": {"gm_1": 0.0}})[0][2] == 0
    assert report(compare({"s1": {"gm_1": 0.0}}, {"s1": {"gm_1": 1e-15}}))[1] is False


# The worst sample, in either order

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_sample_is_named(order):
    gaps = {"a": 0.5, "b": 2.0}
    before = {label: {"gain_db_1": 80.0} for label in order}
    after = {label: {"gain_db_1": 80.0 + gaps[label] / 100} for label in order}
    row = compare(before, after)[0]
    assert row[2] == pytest.approx(0.02)
    assert row[4] == "b"
    text, held = report([row])
    assert "at b" in text and held


# What must fail

def test_a_figure_the_deck_no_longer_prints():
    with pytest.raises(CompareError, match="now prints no offset_mv"):
        compare({"s1": {"offset_mv": 1.0}}, {"s1": {"gm_1": 1e-9}})


def test_different_samples():
    with pytest.raises(CompareError, match="different samples"):
        compare({"s1": {"gm_1": 1e-9}}, {"s2": {"gm_1": 1e-9}})


def test_no_known_figure():
    with pytest.raises(CompareError, match="no figure of a known kind"):
        compare({"s1": {"chord": 1e-9}}, {"s1": {"chord": 1e-9}})


def test_a_missing_run_log(tmp_path):
    with pytest.raises(CompareError, match="run.log is missing"):
        bench_compare.samples_in(tmp_path, "mc", "tt_vmin", 1)


def test_an_unknown_commit(tmp_path, monkeypatch):
    with pytest.raises(CompareError, match="git has no benches/mc.sch at nocommit"):
        bench_compare.netlist_at("mc", "nocommit", tmp_path)

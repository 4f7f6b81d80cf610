import argparse
import os
import stat

import pytest

from pongm import yields


def write_sample(folder, corner, number, pass_all="1", offset="0.5", up_p50="1.5e-10", up_m50="-1.5e-10", post=True):
    where = folder / f"{corner}_sample_{number}"
    where.mkdir(parents=True)
    lines = [f"iout_up_p50 = {up_p50}", f"iout_up_m50 = {up_m50}", "ib_used = 1e-9"]
    if offset is not None:
        lines.append(f"offset_mv = {offset}")
    (where / "run.log").write_text("\n".join(lines) + "\n")
    if post:
        text = "asym_pct = 0.1\n" + (f"pass_all = {pass_all}\n" if pass_all is not None else "")
        (where / "post.log").write_text(text)


# The 95 % interval

def test_wilson_interval_by_hand():
    # 475 of 500: centre (0.95 + z^2/1000)/(1 + z^2/500), half z sqrt(0.95 0.05/500 + z^2/10^6)/(1 + z^2/500)
    low, high = yields.wilson(475, 500)
    assert low == pytest.approx(0.92723, abs=1e-4)
    assert high == pytest.approx(0.96591, abs=1e-4)
    low, high = yields.wilson(500, 500)
    assert high == 1.0 and low == pytest.approx(0.99237, abs=1e-4)
    for passed, count in ((1, 0), (-1, 10), (11, 10)):
        with pytest.raises(yields.YieldError):
            yields.wilson(passed, count)


# One sample

@pytest.mark.parametrize("pass_all, passed", [("1", True), ("0", False), ("0.5", False), ("1x", False), ("nan", False), (None, False)])
def test_only_a_clean_pass_all_of_1_passes(tmp_path, pass_all, passed):
    write_sample(tmp_path, "tt_vmin", 1, pass_all=pass_all)
    sample = yields.sample_of(tmp_path / "tt_vmin_sample_1", 1)
    assert sample.passed is passed
    if pass_all not in ("1", "0"):
        assert "counted as a failed sample" in sample.note


def test_a_sample_without_its_logs_is_a_failed_one(tmp_path):
    write_sample(tmp_path, "tt_vmin", 1, post=False)
    assert yields.sample_of(tmp_path / "tt_vmin_sample_1", 1) == yields.Sample(1, False, note="no post.log")
    assert yields.sample_of(tmp_path / "tt_vmin_sample_2", 2) == yields.Sample(2, False, note="no run.log")


def test_pass_all_printed_twice_is_a_failed_sample(tmp_path):
    write_sample(tmp_path, "tt_vmin", 1)
    post = tmp_path / "tt_vmin_sample_1" / "post.log"
    post.write_text(post.read_text() + "pass_all = 1\n")
    assert not yields.sample_of(tmp_path / "tt_vmin_sample_1", 1).passed


def test_signed_asymmetry_of_a_sample_by_hand(tmp_path):
    write_sample(tmp_path, "tt_vmin", 1, up_p50="1.52e-10", up_m50="-1.49e-10")
    sample = yields.sample_of(tmp_path / "tt_vmin_sample_1", 1)
    assert sample.asymmetry_pct == pytest.approx(0.3, abs=1e-9)
    assert sample.offset_mv == 0.5


@pytest.mark.parametrize("name", ["iout_up_p50", "iout_up_m50", "ib_used"])
def test_a_run_log_without_a_current_gives_no_asymmetry(tmp_path, name):
    write_sample(tmp_path, "tt_vmin", 1)
    run = tmp_path / "tt_vmin_sample_1" / "run.log"
    run.write_text("".join(line for line in run.read_text().splitlines(keepends=True) if not line.startswith(name)))
    sample = yields.sample_of(tmp_path / "tt_vmin_sample_1", 1)
    assert sample.asymmetry_pct is None
    assert sample.offset_mv == 0.5


# A corner

def test_the_sigmas_are_held_within_15_percent_either_way():
    for ratio, held in ((1.149, True), (1.151, False), (0.851, True), (0.849, False)):
        # Two values a and -a have a sample sigma of a sqrt(2)
        value = ratio / 2 ** 0.5
        _, within = yields.sigma_line("offset", [value, -value], 1.0, "mV")
        assert within is held


@pytest.mark.parametrize("predicted", [2.0, 0.5])
@pytest.mark.parametrize("ratio, held", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_the_sigma_is_held_against_a_prediction_other_than_1(predicted, ratio, held):
    value = ratio * predicted / 2 ** 0.5
    text, within = yields.sigma_line("offset", [value, -value], predicted, "mV")
    assert within is held
    assert f"ratio {ratio:.3f}" in text


def test_the_summary_names_each_failed_sample(tmp_path):
    for number in range(1, 5):
        write_sample(tmp_path, "ss_vmin", number, pass_all="0" if number in (2, 4) else "1")
    samples = yields.samples_of(tmp_path, "ss_vmin", 4)
    share, text, _ = yields.summary("ss_vmin", samples, None)
    assert share == 0.5
    assert "sample 2 failed" in text and "sample 4 failed" in text and "sample 3" not in text


@pytest.mark.parametrize("failed, code", [(25, 0), (26, 1)])
def test_the_run_exits_non_zero_below_95_percent(tmp_path, monkeypatch, capsys, failed, code):
    monkeypatch.setattr(yields, "ROOT", tmp_path)

    def simulate(kit, corner, count, schematic, jobs, out):
        folder = yields.sample_folder(out)
        for number in range(1, count + 1):
            write_sample(folder, corner, number, pass_all="0" if number <= failed else "1")
        return "signoff sim (stand-in)"

    monkeypatch.setattr(yields, "simulate", simulate)
    arguments = argparse.Namespace(kit="sky130", samples=500, corners=["tt_vmin"], schematic=True, jobs=1)
    assert yields.run(arguments) == code
    out = capsys.readouterr().out
    assert f"{(500 - failed) / 500:.4f}" in out


def test_a_failed_simulation_fails_the_run(tmp_path, monkeypatch, capsys):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'SIGNOFF ERROR: deliberate failure of a test stand-in' >&2\nexit 2\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(yields, "ROOT", tmp_path)
    arguments = argparse.Namespace(kit="sky130", samples=3, corners=["tt_vmin"], schematic=True, jobs=1)
    assert yields.run(arguments) == 2
    assert "exited with 2" in capsys.readouterr().err


def test_an_unknown_kit_is_refused(capsys):
    arguments = argparse.Namespace(kit="nokit", samples=3, corners=["tt_vmin"], schematic=True, jobs=1)
    assert yields.run(arguments) == 2
    assert "nokit" in capsys.readouterr().err


def write_gm(folder, corner, number, steps):
    run = folder / f"{corner}_sample_{number}" / "run.log"
    run.write_text(run.read_text() + "".join(f"ib_{step} = {ib}\ngm_{step} = {gm}\n" for step, (ib, gm) in enumerate(steps, 1)))


def test_the_gm_at_1_na_is_read_by_its_current(tmp_path):
    write_sample(tmp_path, "tt_vmin", 1)
    write_gm(tmp_path, "tt_vmin", 1, [(1e-10, 3e-10), (1e-9, 3.4e-9), (2e-9, 6.9e-9)])
    assert yields.sample_of(tmp_path / "tt_vmin_sample_1", 1).gm_at_matching == 3.4e-9


@pytest.mark.parametrize("steps", [[(2e-9, 6.9e-9)], [(1e-9, 3.4e-9), (1e-9, 3.5e-9)], [(1e-9, -3.4e-9)], [(1e-9, "x")]])
def test_a_missing_repeated_or_garbled_gm_gives_none(tmp_path, steps):
    write_sample(tmp_path, "tt_vmin", 1)
    write_gm(tmp_path, "tt_vmin", 1, steps)
    assert yields.sample_of(tmp_path / "tt_vmin_sample_1", 1).gm_at_matching is None


def test_the_gm_spread_is_printed_against_the_sizer(tmp_path):
    # Gm of 0.99 and 1.01 nA/V: a sample sigma of 1.414 % of the mean
    for number, gm in ((1, 0.99e-9), (2, 1.01e-9)):
        write_sample(tmp_path, "tt_vmin", number)
        write_gm(tmp_path, "tt_vmin", number, [(1e-9, gm)])
    samples = yields.samples_of(tmp_path, "tt_vmin", 2)
    prediction = {"sigma_offset_mv": 1e-9, "sigma_asymmetry_pct": 1e-9, "sigma_gm_error_pct": 1.5}
    _, text, _ = yields.summary("tt_vmin", samples, prediction)
    assert "Gm at 1 nA over its mean: sigma 1.414 % of 2 samples against 1.5 % predicted, ratio 0.943 (within 15 %)" in text

import pytest

from pongm import spice

BENCH = """** sch_path: bench.sch
Vsupply vdd 0 {vdd}
Rload vdd 0 1k
.param vdd=1.8
.control
op
let load_current = -i(vsupply)
print load_current
.endc
.end
"""


def test_deck_layout():
    deck = spice.make_deck(BENCH, process="ss", temp=85, vdd=1.62, params={"ib": "1n"})
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1].endswith("/sky130A/libs.tech/combined/sky130.lib.spice ss")
    assert ".option gmin=1e-16 abstol=1e-15" in lines
    assert ".temp 85" in lines
    assert "** sch_path: bench.sch" not in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"

    # our parameters follow the bench defaults, so they win
    last = {line: number for number, line in enumerate(lines)}
    assert last[".param vdd=1.62"] > last[".param vdd=1.8"]
    assert lines[-2] == ".param ib=1n"


def test_run_prints_figures(tmp_path):
    netlist = tmp_path / "bench.spice"
    netlist.write_text(BENCH)
    run = spice.run(netlist, vdd=1.0)
    assert run.figure("load_current") == pytest.approx(1e-3, rel=1e-6)


def test_run_fails_on_error(tmp_path):
    netlist = tmp_path / "bench.spice"
    netlist.write_text(BENCH.replace("Rload vdd 0 1k", "Xload vdd 0 no_such_cell"))
    with pytest.raises(spice.SpiceError):
        spice.run(netlist)


def test_figure_printed_once(tmp_path):
    netlist = tmp_path / "bench.spice"
    netlist.write_text(BENCH)
    run = spice.run(netlist)
    with pytest.raises(spice.SpiceError, match="printed 0 times"):
        run.figure("gain_db")


def test_run_fails_on_error_line(tmp_path):
    netlist = tmp_path / "bench.spice"
    netlist.write_text(BENCH.replace("op\n", "op\ndc vsupply 0 1 0.1\nmeas dc outside find i(vsupply) at=5\n"))
    with pytest.raises(spice.SpiceError, match="out of interval"):
        spice.run(netlist)


# ngspice off PATH

def test_run_without_ngspice(tmp_path, monkeypatch):
    netlist = tmp_path / "bench.spice"
    netlist.write_text(BENCH)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(spice.SpiceError, match="ngspice is not installed or not on PATH"):
        spice.run(netlist)


def test_run_in_folder_without_ngspice(tmp_path):
    (tmp_path / "run.sp").write_text(spice.make_deck(BENCH))
    with pytest.raises(spice.SpiceError, match="ngspice is not installed or not on PATH"):
        spice.run_in_folder(tmp_path, "run.sp", {"PATH": str(tmp_path / "bin")})
    assert not (tmp_path / "run.log").exists()

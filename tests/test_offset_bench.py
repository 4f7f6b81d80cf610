import re
import subprocess

import pytest

from conftest import ROOT
from pongm import spice

BENCH = ROOT / "build" / "benches" / "offset.spice"
DUT = ROOT / "build" / "sky130" / "sym_cascode_ota.subckt.spice"
CELL_SOURCES = sorted((ROOT / "xschem" / "sky130").glob("sym_cascode_ota.*"))

# Series sources on the gates of M1 and M2 (volts), in the order the deck runs them.
# A case past the end of the sweep follows one that crosses, so a value left over
# from the run before would show up as a printed offset.
CASES = {
    "plain": (0, 0),
    "m1_2mv": (2e-3, 0),
    "m2_2mv": (0, 2e-3),
    "m1_49mv": (49e-3, 0),
    "m2_49mv": (0, 49e-3),
    "m1_51mv": (51e-3, 0),
    "m2_51mv": (0, 51e-3),
    "m1_100mv": (100e-3, 0),
}


def check_fresh(netlist, sources):
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make netlists first")
    stale = [source.name for source in sources if source.stat().st_mtime > netlist.stat().st_mtime]
    if stale:
        pytest.fail(f"{netlist} is older than {', '.join(stale)}; run make netlists first")


def replace_once(pattern, replacement, text, what):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        pytest.fail(f"{what}: found {count} times, expected once")
    return text


def add_gate_sources(dut):
    dut = replace_once(r"^(XM1 d1 )INP ", r"Vshift_m1 gate_m1 INP 0\n\1gate_m1 ", dut, "XM1 with its gate on INP")
    return replace_once(r"^(XM2 d2 )INN ", r"Vshift_m2 gate_m2 INN 0\n\1gate_m2 ", dut, "XM2 with its gate on INN")


def shifted_deck():
    """The offset bench around a copy of the schematic netlist with a source in series with each input gate."""
    check_fresh(BENCH, [ROOT / "benches" / "offset.sch", *CELL_SOURCES])
    check_fresh(DUT, CELL_SOURCES)

    # DUT from the schematic netlist
    bench = replace_once(r"^\.subckt sym_cascode_ota .*?^\.ends\b[^\n]*", "", BENCH.read_text(), "the OTA inside the bench netlist")
    dut = add_gate_sources(DUT.read_text())

    # The bench's own control lines once for each case
    body = re.search(r"^\.control\n(.*?)^\.endc", bench, flags=re.MULTILINE | re.DOTALL)
    if body is None:
        pytest.fail(f"{BENCH} has no .control block")
    control = ""
    for name, (m1, m2) in CASES.items():
        control += f"alter v.xdut.vshift_m1 = {m1}\nalter v.xdut.vshift_m2 = {m2}\necho case {name}\n{body.group(1)}"
    bench = replace_once(r"^\.control\n.*?^\.endc", lambda _: f".control\n{control}.endc", bench, "the .control block")
    return spice.make_deck(bench + dut, process="tt", temp=27, vdd=1.62, params={"ib": "1n"})


@pytest.fixture(scope="module")
def sections(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_bench")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(shifted_deck())
    result = subprocess.run([spice.find_ngspice(), "-b", "run.sp"], cwd=folder, capture_output=True, text=True, errors="replace")
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]

    found = {}
    name = None
    for line in log.splitlines():
        match = re.fullmatch(r"case (\w+)", line.strip())
        if match:
            name = match.group(1)
            found[name] = []
        elif name is not None:
            found[name].append(line)
    assert list(found) == list(CASES), f"the log holds cases {list(found)}:\n{log[-2000:]}"
    return found


def offset_mv(lines):
    trouble = [line for line in lines if spice.TROUBLE.search(line)]
    assert not trouble, trouble
    values = spice.read_figures("\n".join(lines)).get("offset_mv", [])
    assert len(values) == 1, f"offset_mv printed {len(values)} times"
    return values[0]


def test_a_shift_on_the_m1_gate_moves_the_offset_down(sections):
    moved = offset_mv(sections["m1_2mv"]) - offset_mv(sections["plain"])
    print(f"offset {offset_mv(sections['plain']):.5f} mV, moved by {moved:.5f} mV")
    assert moved == pytest.approx(-2.0, abs=0.05)


def test_a_shift_on_the_m2_gate_moves_the_offset_up(sections):
    moved = offset_mv(sections["m2_2mv"]) - offset_mv(sections["plain"])
    print(f"offset {offset_mv(sections['plain']):.5f} mV, moved by {moved:.5f} mV")
    assert moved == pytest.approx(2.0, abs=0.05)


# Sweep ends at -50 and +50 mV

@pytest.mark.parametrize("case, expected", [("m1_49mv", -49.0), ("m2_49mv", 49.0)])
def test_an_offset_inside_the_sweep_is_found(sections, case, expected):
    moved = offset_mv(sections[case]) - offset_mv(sections["plain"])
    assert moved == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("case", ["m1_51mv", "m2_51mv", "m1_100mv"])
def test_no_value_past_the_end_of_the_sweep(sections, case):
    lines = sections[case]
    assert not spice.read_figures("\n".join(lines)).get("offset_mv"), "\n".join(lines)
    assert any("meas dc offset_v when i(vout)=0 failed" in line for line in lines), "\n".join(lines)


# Inputs the deck is built from

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        check_fresh(tmp_path / "offset.spice", CELL_SOURCES)


def test_a_pair_device_off_its_input_fails():
    netlist = DUT.read_text()
    garbled = netlist.replace("XM1 d1 INP ", "XM1 d1 INN ")
    assert garbled != netlist
    with pytest.raises(pytest.fail.Exception, match="XM1 with its gate on INP: found 0 times"):
        add_gate_sources(garbled)

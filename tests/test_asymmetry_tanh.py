import math
import os
import re
import subprocess
import sys

from conftest import ROOT
from pongm import spice

OFFSET = 2e-3
STEP = 1e-3


def offset_copy(netlist, folder):
    """Return a copy of the iout bench whose INP sits OFFSET above its usual value."""
    text = netlist.read_text()
    text, count = re.subn(
        r"^(Einp\s+)inp(\s+cm\s.*)$",
        r"\1inp_shifted\2\nVoffset inp inp_shifted {offset}",
        text,
        flags=re.MULTILINE | re.IGNORECASE,
    )
    assert count == 1, "the iout bench no longer drives INP from Einp"

    # Gm by a central difference about the balance point vd = -OFFSET
    probes = (
        f"meas dc gm_probe_low find i(vout) at={-OFFSET - STEP}\n"
        f"meas dc gm_probe_high find i(vout) at={-OFFSET + STEP}\n"
    )
    text, count = re.subn(r"^\.endc", probes + ".endc", text, count=1, flags=re.MULTILINE)
    assert count == 1, "the iout bench has no .endc"

    copy = folder / "iout_offset.spice"
    copy.write_text(text)
    return copy


def mirror_ratio():
    """B of the drawn OTA: MP3's fingers over MP1's."""
    text = (ROOT / "xschem" / "sky130" / "sym_cascode_ota.sch").read_text()
    fingers = {name: int(re.search(r"\{name=" + name + r"\n[^}]*?^mult=(\d+)$", text, re.MULTILINE).group(1)) for name in ("MP1", "MP3")}
    return fingers["MP3"] / fingers["MP1"]


def test_asymmetry_follows_tanh_law(bench_netlist, tmp_path):
    ratio = mirror_ratio()
    run = spice.run(offset_copy(bench_netlist("iout"), tmp_path), params={"ib": "1n", "offset": OFFSET})
    bias = run.figure("ib_used")
    assert bias == 1e-9

    (tmp_path / "run.log").write_text(run.log)
    post = subprocess.run(
        [sys.executable, "-m", "pongm.measure.asymmetry"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert post.returncode == 0, post.stderr
    measured = float(re.search(r"^asym_pct = (\S+)$", post.stdout, re.MULTILINE).group(1))

    # Gm/Ib = B/(2nVt) gives the slope voltage 2nVt
    gm = (run.figure("gm_probe_high") - run.figure("gm_probe_low")) / (2 * STEP)
    slope = ratio * bias / gm
    predicted = 100 * ratio * abs(math.tanh((50e-3 + OFFSET) / slope) + math.tanh((-50e-3 + OFFSET) / slope))

    print(f"gm/ib = {gm / bias:.4g} /V, 2nVt = {slope * 1e3:.4g} mV, "
          f"asym_pct measured {measured:.4g}, tanh law {predicted:.4g}")
    assert 0.8 < measured / predicted < 1.25

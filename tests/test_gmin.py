import re
import tomllib

from conftest import ROOT
from pongm import spice


def signoff_gmin():
    options = tomllib.loads((ROOT / "signoff" / "ota_sky130.toml").read_text())["spice"]["options"]
    return float(re.search(r"\bgmin=(\S+)", options).group(1))


def test_gain_does_not_lean_on_gmin(bench_netlist):
    # The gain signoff reports, at its gmin, against a gmin a hundred times lower
    netlist = bench_netlist("ac")
    used = signoff_gmin()
    assert used <= 1e-15
    gains = {gmin: spice.run(netlist, params={"ib_min": "1n"}, gmin=gmin).figure("gain_db") for gmin in (used, used / 100)}
    print(f"gain_db at gmin {used:g}: {gains[used]:.4f}, at {used / 100:g}: {gains[used / 100]:.4f}")
    assert abs(gains[used] - gains[used / 100]) < 0.5

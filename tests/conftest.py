from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def bench_netlist():
    def find(name):
        netlist = ROOT / "build" / "benches" / f"{name}.spice"
        sources = [ROOT / "benches" / f"{name}.sch", *sorted((ROOT / "xschem" / "sky130").glob("sym_cascode_ota.*"))]
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make netlists first")
        stale = [source.name for source in sources if source.stat().st_mtime > netlist.stat().st_mtime]
        if stale:
            pytest.fail(f"{netlist} is older than {', '.join(stale)}; run make netlists first")
        return netlist

    return find

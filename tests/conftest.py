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


@pytest.fixture(scope="session")
def lut_slice(tmp_path_factory):
    """Build each coarse table slice once per run."""
    from pongm import lut

    built = {}

    def get(kit, device):
        if (kit, device) not in built:
            path = tmp_path_factory.mktemp(f"lut_{kit}") / f"{device}.npz"
            built[kit, device] = lut.build(kit, device, lut.slice_grid(kit, device), path, jobs=1)
        return built[kit, device]

    return get


# Known misses stand in signoff/pending as rows "tests:NODEID  reason". They
# run as strict xfails, so CI prints them, and one that starts to pass fails
# until its row is taken out.
def known_misses():
    misses = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("tests:"):
            key, _, reason = line.partition(" ")
            misses[key.removeprefix("tests:")] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = known_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason="listed miss in signoff/pending: " + misses[item.nodeid]))
    collected = {item.nodeid for item in items}
    files = {nodeid.split("::")[0] for nodeid in collected}
    unknown = [nodeid for nodeid in misses if nodeid.split("::")[0] in files and nodeid not in collected]
    # A run of chosen nodes or keywords leaves the other listed misses of a file uncollected
    chosen = config.getoption("keyword") or any("::" in argument for argument in config.args)
    if unknown and not chosen:
        raise pytest.UsageError("signoff/pending lists tests that do not exist: " + ", ".join(sorted(unknown)))

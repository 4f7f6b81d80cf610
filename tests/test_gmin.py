from pongm import spice


def test_gain_does_not_lean_on_gmin(bench_netlist):
    netlist = bench_netlist("ac")
    gains = {
        gmin: spice.run(netlist, params={"ib_min": "1n"}, gmin=gmin).figure("gain_db")
        for gmin in (1e-15, 1e-17)
    }
    print(f"gain_db at gmin 1e-15: {gains[1e-15]:.4f}, at 1e-17: {gains[1e-17]:.4f}")
    assert abs(gains[1e-15] - gains[1e-17]) < 0.5

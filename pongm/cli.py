import argparse
import os
import sys
import time
from pathlib import Path

from pongm import kits, lut


def cores():
    return len(os.sched_getaffinity(0))


def run_lut(arguments):
    chosen = []
    for kit_data in kits.KITS.values():
        for device in kit_data.devices:
            if arguments.kit and kit_data.name not in arguments.kit:
                continue
            if arguments.device and device.name not in arguments.device:
                continue
            chosen.append((kit_data.name, device.name))
    for name in arguments.kit or []:
        kits.kit(name)
    known = {device for _, device in chosen}
    for name in arguments.device or []:
        if name not in known:
            raise kits.KitError(f"no kit of {', '.join(arguments.kit or kits.KITS)} has a device {name!r}")

    begin = time.monotonic()
    total_points = 0
    for kit, device in chosen:
        grid = lut.slice_grid(kit, device) if arguments.slice else lut.default_grid(kit, device)
        path = Path(arguments.out) / kit / f"{device}.npz"
        start = time.monotonic()
        lut.build(kit, device, grid, path, jobs=arguments.jobs, progress=not arguments.quiet)
        seconds = time.monotonic() - start
        total_points += grid.points
        shape = " x ".join(str(size) for size in grid.shape)
        print(
            f"{path}: {shape} = {grid.points} points, {grid.table_bytes / 1e6:.1f} MB in memory, "
            f"{path.stat().st_size / 1e6:.1f} MB on disk, {seconds:.1f} s, {grid.points / seconds:.0f} points/s"
        )
    seconds = time.monotonic() - begin
    print(f"lut: {len(chosen)} tables, {total_points} points in {seconds:.1f} s with {arguments.jobs} jobs, {total_points / seconds:.0f} points/s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pongm")
    commands = parser.add_subparsers(dest="command", required=True)

    # Mismatch coefficients
    from pongm import mismatch

    mismatch_parser = commands.add_parser("mismatch", help="Monte Carlo of device pairs from the kits' mismatch models, written to designs/<kit>/mismatch.json")
    mismatch_parser.add_argument("--kit", action="append", help="only this kit (repeatable)")
    mismatch_parser.add_argument("--pairs", type=int, default=mismatch.PAIRS, help=f"pairs per geometry (default {mismatch.PAIRS})")
    mismatch_parser.add_argument("--seed", type=int, default=mismatch.SEED, help=f"base seed (default {mismatch.SEED})")
    mismatch_parser.add_argument("--out", default="designs", help="record folder (default designs)")
    mismatch_parser.add_argument("--jobs", type=int, default=cores(), help="parallel ngspice runs (default: every core)")
    mismatch_parser.add_argument("--quiet", action="store_true", help="no progress bar")
    mismatch_parser.set_defaults(handler=lambda arguments: mismatch.run(arguments, argv))

    lut_parser = commands.add_parser("lut", help="build the lookup tables with batch ngspice")
    lut_parser.add_argument("--kit", action="append", help="only this kit (repeatable)")
    lut_parser.add_argument("--device", action="append", help="only this device (repeatable)")
    lut_parser.add_argument("--slice", action="store_true", help="build the coarse CI slice instead of the full grid")
    lut_parser.add_argument("--out", default="build/lut", help="output folder (default build/lut)")
    lut_parser.add_argument("--jobs", type=int, default=cores(), help="parallel ngspice runs (default: every core)")
    lut_parser.add_argument("--quiet", action="store_true", help="no progress bar")
    lut_parser.set_defaults(handler=run_lut)

    # Measured gm/id of single fingers, the sizer's mismatch weights
    from pongm import weights

    weights_parser = commands.add_parser("weights", help="single-finger gm/id at weak currents from ngspice, written to designs/<kit>/weights.json")
    weights_parser.add_argument("--kit", default="sky130", help="kit (default sky130)")
    weights_parser.add_argument("--jobs", type=int, default=cores(), help="parallel ngspice runs (default: every core)")
    weights_parser.add_argument("--out", help="record folder (default designs)")
    weights_parser.set_defaults(handler=lambda arguments: weights.run(arguments, argv))

    # Model fit and the thesis's delta-band point
    from pongm import fit, thesis

    fit_parser = commands.add_parser("fit", help="fit the thesis's subthreshold model to the tables and write designs/<kit>/model.json")
    fit_parser.add_argument("--kit", action="append", help="only this kit (repeatable)")
    fit_parser.add_argument("--lut", default="build/lut", help="table folder (default build/lut)")
    fit_parser.add_argument("--out", default="designs", help="model folder (default designs)")
    fit_parser.add_argument("--figures", default="doc/figures", help="figure folder (default doc/figures)")
    fit_parser.add_argument("--no-figures", action="store_true", help="write no figures (no matplotlib needed)")
    fit_parser.add_argument("--device", action="append", help="fit only this device and keep the record's other devices as they are (repeatable)")
    fit_parser.set_defaults(handler=lambda arguments: fit.run(arguments, argv))

    thesis_parser = commands.add_parser("thesis", help="recompute the thesis's delta-band Gm from the fitted n of each kit")
    thesis_parser.add_argument("--kit", action="append", help="only this kit (repeatable)")
    thesis_parser.add_argument("--models", default="designs", help="model folder (default designs)")
    thesis_parser.set_defaults(handler=thesis.run)

    # Sizer
    from pongm import sizer
    from pongm.spice_numbers import parse

    def number(text):
        try:
            return parse(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None

    size_parser = commands.add_parser("size", help="size the cascoded symmetric OTA from the committed model and mismatch records")
    size_parser.add_argument("--kit", required=True, help="kit to size for")
    size_parser.add_argument("--gm", type=number, required=True, help="Gm target in A/V, SPICE suffixes allowed (8.8n)")
    size_parser.add_argument("--vdd", type=number, required=True, help="the design's minimum supply in V")
    size_parser.add_argument("--yield", dest="yield_target", type=number, required=True, help="yield target, between 0 and 1")
    size_parser.add_argument("--area-cap", type=number, help="largest bounding box in um2")
    size_parser.add_argument("--designs", help="record folder (default designs)")
    size_parser.add_argument("--write", action="store_true", help="write the sizes into the schematic and designs/<kit>/prediction.json")
    size_parser.add_argument("--jobs", type=int, default=cores(), help="parallel operating points (default: every core)")
    size_parser.add_argument("--tables", help="use the lookup tables in this folder (make lut) in the place of the fitted model")
    size_parser.add_argument("--quiet", action="store_true", help="no progress lines")
    size_parser.set_defaults(handler=lambda arguments: sizer.run(arguments, argv))

    # Predictions against ngspice
    from pongm import prediction_check

    check_parser = commands.add_parser("check-prediction", help="hold the sized OTA's predicted Gm, gain and sigmas against ngspice on its schematic")
    check_parser.add_argument("--kit", default="sky130", help="kit of the sized OTA (default sky130)")
    check_parser.add_argument("--part", dest="parts", action="append",
                              help=f"only this part (repeatable): {', '.join(prediction_check.PARTS)}")
    check_parser.set_defaults(handler=prediction_check.run)

    # Yield over mismatch
    from pongm import yields

    yield_parser = commands.add_parser("yield", help="the mc bench over mismatch samples at the minimum-supply corners, with the yield of each")
    yield_parser.add_argument("--kit", default="sky130", help="kit of the sized OTA (default sky130)")
    yield_parser.add_argument("--samples", type=int, default=yields.SAMPLES, help=f"samples a corner (default {yields.SAMPLES})")
    yield_parser.add_argument("--corner", dest="corners", action="append", help=f"only this corner (repeatable; default {', '.join(yields.CORNERS)})")
    yield_parser.add_argument("--schematic", action="store_true", help="simulate the schematic instead of the extracted layout")
    yield_parser.add_argument("--jobs", type=int, default=cores(), help="parallel runs (default: every core)")
    yield_parser.set_defaults(handler=yields.run)

    # Schematic from topology data
    from pongm import schematic, topology

    schematic_parser = commands.add_parser("schematic", help="write the hand-sized SG13G2 OTA's xschem schematic from pongm/topology.py")
    schematic_parser.add_argument("--kit", required=True, help="kit of the topology (ihp-sg13g2)")
    schematic_parser.add_argument("--out", default=str(schematic.SG13G2_SCHEMATIC), help="schematic to write")
    schematic_parser.set_defaults(handler=schematic.run)

    arguments = parser.parse_args(argv)
    if arguments.command == "yield" and not arguments.corners:
        arguments.corners = list(yields.CORNERS)
    try:
        return arguments.handler(arguments)
    except (kits.KitError, lut.LutError, topology.TopologyError) as error:
        print(f"pongm {arguments.command}: {error}", file=sys.stderr)
        return 1

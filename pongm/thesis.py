import math
import sys

from pongm import fit, kits, model

# Delta band of Table 4.4 (simple symmetric OTA, sizes of Table 4.1)
DELTA_GM = 1.1e-9
DELTA_IB = 92e-12
DELTA_TEMP_C = 27.0

# B = (W/L)6 / (W/L)4 of Table 4.1, equation 3.12. The other output path, M3
# to M5, is 10/12. The thesis made the two unequal to balance channel-length
# modulation, and 3.12 names M4 and M6.
DELTA_RATIO = 11.1 / 12

# n of the NMOS in Table 4.3
THESIS_N = 1.76

# Input NMOS, one finger of the narrowest width that both kits fitted
INPUT_DEVICE = {"sky130": "sky130_fd_pr__nfet_01v8", "ihp-sg13g2": "sg13_lv_nmos"}
INPUT_LENGTH_UM = 2.0
INPUT_WIDTH_UM = 1.0
CORNER = "tt_27"


def input_length(fitted, device, wanted=INPUT_LENGTH_UM, width_um=INPUT_WIDTH_UM):
    """The fitted L nearest the one wanted, the shorter of two equally near."""
    lengths = sorted({entry["length_um"] for entry in fitted["devices"][device]["entries"] if entry["width_um"] == width_um})
    if not lengths:
        raise fit.ModelError(f"the {fitted['kit']} model has no {device} entry at W = {width_um:g} um")
    return min(lengths, key=lambda length: (abs(length - wanted), length))


def input_band(fitted, chosen, current):
    """The band whose currents hold the current of one input device, or else the nearest band in log current."""
    distance = lambda band: max(math.log(band["current_range"][0] / current), math.log(current / band["current_range"][1]), 0.0)
    return min(chosen["bands"], key=lambda band: (distance(band), band["band"]))


def delta_band(fitted):
    """The thesis's delta-band Gm recomputed from the fitted n of one kit's input NMOS."""
    kit = fitted["kit"]
    device = INPUT_DEVICE[kit]
    length_um = input_length(fitted, device)
    chosen = fit.entry(fitted, device, CORNER, length_um, 0.0, width_um=INPUT_WIDTH_UM)
    band = input_band(fitted, chosen, DELTA_IB / 2)
    edges = fitted["region"]["band_edges"]
    gm = model.transconductance(DELTA_IB, band["n"], chosen["temp_c"], DELTA_RATIO)
    return {
        "kit": kit,
        "device": device,
        "width_um": INPUT_WIDTH_UM,
        "length_um": length_um,
        "corner": CORNER,
        "band": (edges[band["band"]], edges[band["band"] + 1]),
        "n": band["n"],
        "ratio": DELTA_RATIO,
        "ib": DELTA_IB,
        "gm": float(gm),
        "thesis_gm": DELTA_GM,
    }


def thesis_own():
    """The same formula with the thesis's own NMOS n of Table 4.3."""
    return float(model.transconductance(DELTA_IB, THESIS_N, DELTA_TEMP_C, DELTA_RATIO))


def comparison(fitted_models):
    rows = [delta_band(fitted) for fitted in fitted_models]
    lines = [
        f"Delta band, Table 4.4: Ib = {DELTA_IB * 1e12:g} pA, thesis Gm = {DELTA_GM * 1e9:g} nA/V, "
        f"Gm = B Ib / (2 n Vt) with B = 11.1/12 = {DELTA_RATIO:.3f}, Vsb = 0, for comparison only",
        f"{'kit':<12} {'device':<25} {'W (um)':>6} {'L (um)':>6} {'corner':>7} {'band (A)':>15} {'n':>6} {'Gm (nA/V)':>10} {'thesis':>7} {'ratio':>6}",
    ]
    for row in rows:
        lines.append(
            f"{row['kit']:<12} {row['device']:<25} {row['width_um']:>6g} {row['length_um']:>6g} {row['corner']:>7} "
            f"{row['band'][0]:>7g} {row['band'][1]:>7g} {row['n']:>6.3f} "
            f"{row['gm'] * 1e9:>10.3f} {row['thesis_gm'] * 1e9:>7.2f} {row['gm'] / row['thesis_gm']:>6.3f}"
        )
    own = thesis_own()
    lines.append(
        f"{'thesis':<12} {'NMOS of Table 4.3':<25} {'':>6} {3:>6g} {'27 C':>7} {'':>15} {THESIS_N:>6.3f} "
        f"{own * 1e9:>10.3f} {DELTA_GM * 1e9:>7.2f} {own / DELTA_GM:>6.3f}"
    )
    return rows, "\n".join(lines)


def load_models(kit_names=None, root=None):
    models = []
    for name in kit_names or list(kits.KITS):
        kits.kit(name)
        path = fit.model_path(name) if root is None else fit.model_path(name, root)
        models.append(fit.load_model(path, name))
    return models


def run(arguments):
    try:
        _, text = comparison(load_models(arguments.kit, arguments.models))
    except (fit.ModelError, fit.FitError, kits.KitError) as error:
        print(f"pongm thesis: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0

"""Writes spread.json, the Gm/Ib error over mismatch measured against pongm.joint_yield (see COMMAND)."""
import argparse
import json
import math
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from pongm import joint_yield, lut, mismatch, sizer  # noqa: E402
from pongm.measure import gm_error  # noqa: E402
from pongm.prediction_check import design_of  # noqa: E402

KIT = "sky130"
CORNERS = ("tt_vmin", "ss_vmin", "ff_vmin")
SAMPLES = 500
PATH = Path(__file__).resolve().parent / "spread.json"
COMMAND = ("python3 tests/cases/joint_yield/spread_study.py --runs build/yield/schematic --nominal NOMINAL "
           "(runs of make yield-schematic JOBS=5; NOMINAL/<corner> from signoff sim signoff/ota_sky130.toml gm "
           "--corner <corner> --schematic --out NOMINAL/<corner>)")
SHAPING = ("pongm/joint_yield.py", "pongm/sizer.py", "pongm/mismatch.py", "pongm/fit.py", "pongm/point.py",
           "designs/sky130/model.json", "designs/sky130/mismatch.json", "designs/sky130/prediction.json",
           "tests/cases/joint_yield/spread_study.py")


def signed_errors(text, record, corner):
    """Gm/Ib error at each bench current, signed, as a fraction."""
    pairs = gm_error.measured_pairs(text)
    gm_error.check_currents(pairs)
    result = {}
    for bias, gm in pairs:
        listed = [ib for ib in gm_error.LISTED if gm_error.same_current(ib, bias)]
        if listed:
            row = sizer.prediction_at(record, corner.process, corner.temp_c, corner.vdd, listed[0])
            result[listed[0]] = gm / row["gm"] - 1
    return [result[ib] for ib in gm_error.LISTED]


def weights_at(records, design, corner, ib):
    """gm/id of the pair, MT, MP3 and MN5 at their own bias."""
    point = sizer.operating_point(records, design, corner, ib)
    bench = sizer.Bench(records, design, corner)
    tail = bench.evaluate("MT", point["nodes"]["IBIAS"], point["nodes"]["tc"])
    return dict(point["weights"], tail=tail["gm_over_id"])


def sigmas_of(records, design):
    """sigma(dVT) in mV of the pair and of each mirror's two devices."""
    nfet, pfet = records.devices["n"], records.devices["p"]
    devices = design.devices

    def pair(kind, first, second):
        one, other = devices[first], devices[second]
        return mismatch.pair_sigma(records.mismatch, kind, other.width_um, other.length_um, one.fingers, other.fingers).dvt_mv

    return {"pair": pair(nfet, "M1", "M2"), "tail": pair(nfet, "MR", "MT"), "pmos": pair(pfet, "MP1", "MP3"),
            "nmos": pair(nfet, "MN4", "MN5")}


def spread(values):
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values)}


def study(runs, nominal):
    record = sizer.load_prediction(KIT)
    design = design_of(record)
    records = sizer.Records.load(KIT)
    specification = sizer.read_specification(KIT)
    by_name = {corner.name: corner for corner in specification.corners}
    sigmas = sigmas_of(records, design)
    limit = 0.2

    result = {"made_by": f"{COMMAND}, at commit {lut.git_commit(SHAPING)}", "runs": str(runs), "nominal": str(nominal),
              "sigma_dvt_mv": sigmas, "currents": list(gm_error.LISTED), "corners": {}}
    for name in CORNERS:
        corner = by_name[name]

        # Measured
        folder = Path(runs) / name / "spec" / "mc"
        samples = [signed_errors((folder / f"{name}_sample_{number}" / "run.log").read_text(), record, corner)
                   for number in range(1, SAMPLES + 1)]
        columns = list(zip(*samples))
        worst_index = [max(range(len(errors)), key=lambda index: abs(errors[index])) for errors in samples]
        worst = [abs(errors[index]) for errors, index in zip(samples, worst_index)]
        worst_signed = [errors[index] for errors, index in zip(samples, worst_index)]
        nominal_errors = signed_errors((Path(nominal) / name / "spec" / "gm" / name / "run.log").read_text(), record, corner)

        # Predicted, from the sizer's operating point at each current
        weights = [weights_at(records, design, corner, ib) for ib in gm_error.LISTED]
        loadings = [joint_yield.gm_error_loadings(weight, sigmas) for weight in weights]
        predicted = [joint_yield.gm_error_sigma(weight, sigmas) for weight in weights]
        largest = max(range(len(predicted)), key=lambda index: predicted[index])
        zero_mean = joint_yield.worst_error_spread([0.0] * len(predicted), loadings)
        with_nominal = joint_yield.worst_error_spread(nominal_errors, loadings)

        # Share inside all three rows at 1 nA, the Gm row at its largest sigma there
        covariance = joint_yield.covariance(weights[0], sigmas, design.ratio)
        row_sigmas, correlation = joint_yield.correlation_of(covariance)
        matched = sizer.matching(records, design, sizer.operating_point(records, design, corner, sizer.MATCHING_IB), specification)
        systematic = matched["systematic_error"]
        means = [-systematic / weights[0]["pair"], design.ratio * systematic, 0.0]
        limits = [1e-3 * specification.offset_mv, specification.asymmetry_pct / 100, limit]
        two_rows = joint_yield.share(means, [row_sigmas[0], row_sigmas[1], 0.0], correlation, limits)
        three_rows = joint_yield.share(means, row_sigmas, correlation, limits)
        gm_alone = joint_yield.share([0.0], [row_sigmas[2]], [[1.0]], [limit])

        result["corners"][name] = {
            "samples": len(samples),
            "measured": {
                "signed_by_current": [spread(column) for column in columns],
                "nominal_signed_by_current": nominal_errors,
                "worst": spread(worst),
                "worst_signed": spread(worst_signed),
                "largest_worst": max(worst),
                "worst_current_count": [worst_index.count(index) for index in range(len(gm_error.LISTED))],
            },
            "predicted": {
                "weights_by_current": weights,
                "signed_sigma_by_current": predicted,
                "largest_sigma_current": gm_error.LISTED[largest],
                "worst_zero_mean": zero_mean,
                "worst_nominal_mean": with_nominal,
                "sigmas_at_1nA": {"offset_mv": 1e3 * row_sigmas[0], "asymmetry_pct": 100 * row_sigmas[1], "gm_error_pct": 100 * row_sigmas[2]},
                "correlation_at_1nA": correlation.tolist(),
                "share_offset_asymmetry": two_rows,
                "share_sizer": matched["yield"],
                "share_gm_alone": gm_alone,
                "share_all_three": three_rows,
            },
        }
    return result


def table(result):
    lines = []
    for name, entry in result["corners"].items():
        measured, predicted = entry["measured"], entry["predicted"]
        lines.append(f"{name}: {entry['samples']} samples")
        lines.append(f"  {'Ib (nA)':>7} {'nominal %':>9} {'mean %':>7} {'sigma %':>7} {'pred. %':>7} {'ratio':>6} {'worst':>5}")
        for index, ib in enumerate(result["currents"]):
            column = measured["signed_by_current"][index]
            sigma = predicted["signed_sigma_by_current"][index]
            lines.append(f"  {ib * 1e9:>7g} {100 * measured['nominal_signed_by_current'][index]:>9.3f} {100 * column['mean']:>7.3f} "
                         f"{100 * column['sigma']:>7.3f} {100 * sigma:>7.3f} {column['sigma'] / sigma:>6.3f} "
                         f"{measured['worst_current_count'][index]:>5}")
        for label, key in (("worst |error|", "worst"), ("signed error where worst", "worst_signed")):
            shape = "sigma_worst" if key == "worst" else "sigma_signed"
            mean = "mean_worst" if key == "worst" else "mean_signed"
            zero, nominal = predicted["worst_zero_mean"], predicted["worst_nominal_mean"]
            lines.append(f"  {label}: mean {100 * measured[key]['mean']:.3f} %, sigma {100 * measured[key]['sigma']:.3f} %; "
                         f"predicted with nominal means {100 * nominal[mean]:.3f} / {100 * nominal[shape]:.3f} % "
                         f"(ratio {measured[key]['sigma'] / nominal[shape]:.3f}), with zero means {100 * zero[mean]:.3f} / "
                         f"{100 * zero[shape]:.3f} %")
        lines.append("  predicted worst current share, nominal means: "
                     + ", ".join(f"{share:.3f}" for share in predicted["worst_nominal_mean"]["worst_share"]))
        lines.append(f"  largest |error| {100 * measured['largest_worst']:.2f} %; share at 1 nA: offset and asymmetry "
                     f"{predicted['share_offset_asymmetry']:.6f} (sizer {predicted['share_sizer']:.6f}), Gm alone "
                     f"{predicted['share_gm_alone']:.6f}, all three {predicted['share_all_three']:.6f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, required=True, help="folder of make yield-schematic, holding <corner>/spec/mc")
    parser.add_argument("--nominal", type=Path, required=True, help="folder holding <corner>/spec/gm/<corner>/run.log")
    options = parser.parse_args()
    result = study(options.runs, options.nominal)
    PATH.write_text(json.dumps(result, indent=1) + "\n")
    print(table(result))
    print(f"wrote {PATH}")


if __name__ == "__main__":
    main()

"""python3 -m steps trsup|dnl RECORD [--reference LABEL]: figures for a bench's post."""

import argparse
import sys

from .extract import ExtractionError, read_edges, endpoint_step, linearity, supply_shift


def trsup(curves, reference):
    steps = {label: endpoint_step(delays) for label, delays in curves.items()}
    lines = []
    for label, step in steps.items():
        lines.append(f"tr_ps = {step * 1e12:.4f}")
        lines.append(f"ti_ns_{label.replace('.', 'p')} = {curves[label][0] * 1e9:.4f}")
    lines.append(f"tr_shift_pct = {supply_shift(steps, reference):.4f}")
    return lines


def dnl(curves):
    lines, worst_dnl, worst_inl = [], 0.0, 0.0
    for label, delays in curves.items():
        step, dnl_values, inl_values = linearity(delays)
        path_dnl = max(map(abs, dnl_values))
        path_inl = max(map(abs, inl_values))
        lines.append(f"tr_ps_{label} = {step * 1e12:.4f}")
        lines.append(f"dnl_lsb_{label} = {path_dnl:.4f}")
        lines.append(f"inl_lsb_{label} = {path_inl:.4f}")
        worst_dnl, worst_inl = max(worst_dnl, path_dnl), max(worst_inl, path_inl)
    lines.append(f"dnl_lsb = {worst_dnl:.4f}")
    lines.append(f"inl_lsb = {worst_inl:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m steps")
    parser.add_argument("figure", choices=["trsup", "dnl"])
    parser.add_argument("record")
    parser.add_argument("--reference", default="v1.80", help="label of the 1.80 V curve (trsup)")
    parser.add_argument("--labels", help="comma-separated labels that must all be present")
    arguments = parser.parse_args(argv)
    try:
        curves = read_edges(arguments.record)
        if arguments.labels:
            wanted = arguments.labels.split(",")
            absent = [label for label in wanted if label not in curves]
            if absent:
                raise ExtractionError(f"{arguments.record} has no record of {', '.join(absent)}")
        # Every figure is worked out before any is printed, so a failed record prints none.
        lines = trsup(curves, arguments.reference) if arguments.figure == "trsup" else dnl(curves)
    except ExtractionError as error:
        print(f"steps: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

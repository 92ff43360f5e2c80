"""Residue transfer of both stages from one stage-bench run (points.txt of its run folder).

usage: python3 doc/plots/residue.py POINTS_TXT OUTPUT_PNG
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

VREF = 0.6


def read_points(path):
    vdd = None
    points = {1: [], 2: []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "vdd":
                vdd = float(words[1])
            elif words[0] == "stage" and len(words) == 12:
                stage = int(words[1])
                vin, residue = float(words[5]), float(words[7])
                high, low = float(words[9]), float(words[11])
                points[stage].append((vin, residue, high, low))
            else:
                sys.exit(f"{path}:{number}: unparsed line: {line.strip()}")
    if vdd is None or not points[1] or not points[2]:
        sys.exit(f"{path}: no supply line or no points of a stage")
    return vdd, points


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    vdd, points = read_points(sys.argv[1])
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})

    # ideal transfer, one line a band
    for digit, (start, stop) in ((-1, (-0.6, -0.15)), (0, (-0.15, 0.15)), (1, (0.15, 0.6))):
        transfer.plot([start, stop], [2 * start - digit * VREF, 2 * stop - digit * VREF],
                      color="0.7", linewidth=1)

    for stage, marker in ((1, "o"), (2, "s")):
        vin = [p[0] for p in points[stage]]
        residue = [p[1] for p in points[stage]]
        digit = [(p[2] > vdd / 2) + (p[3] > vdd / 2) - 1 for p in points[stage]]
        deviation = [1e3 * (r - (2 * v - d * VREF)) for v, r, d in zip(vin, residue, digit)]
        transfer.plot(vin, residue, marker, fillstyle="none", label=f"stage {stage}")
        error.plot(vin, deviation, marker, fillstyle="none", label=f"stage {stage}")

    transfer.set_ylabel("residue (V, differential)")
    transfer.legend()
    transfer.grid(True, linewidth=0.3)
    error.set_xlabel("stage input (V, differential)")
    error.set_ylabel("residue - (2 vin - D vref) (mV)")
    error.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


main()

"""Errors of the 16 conversion levels after the endpoint fit, one series a corner, from the
conv bench's output (command.log of each corner's run folder).

usage: python3 doc/plots/levels.py OUTPUT_PNG CORNER=COMMAND_LOG [CORNER=COMMAND_LOG ...]
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

LEVEL = re.compile(r"^level code\s+(\d+): converted\s+(\d+), ([+-]\d+\.\d+) LSB from the endpoint line$")


def read_levels(path):
    levels = []
    with open(path) as handle:
        for line in handle:
            match = LEVEL.match(line.strip())
            if match:
                levels.append((int(match.group(1)), float(match.group(3))))
    if len(levels) != 16:
        sys.exit(f"{path}: {len(levels)} level lines, expected 16")
    return levels


def main():
    if len(sys.argv) < 3 or any("=" not in argument for argument in sys.argv[2:]):
        sys.exit(__doc__.strip())
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for index, argument in enumerate(sys.argv[2:]):
        corner, path = argument.split("=", 1)
        levels = read_levels(path)
        offset = (index - 1) * 6
        axes.plot([code + offset for code, _ in levels], [error for _, error in levels], "o",
                  fillstyle="none", label=corner)
    for limit, style in ((1, "--"), (2, ":")):
        for sign in (1, -1):
            axes.axhline(sign * limit, color="0.5", linestyle=style, linewidth=0.8)
    axes.set_xlim(-20, 1043)
    axes.set_ylim(-2.5, 2.5)
    axes.set_xlabel("level (code centre)")
    axes.set_ylabel("error after endpoint fit (LSB)")
    axes.legend(loc="lower right", ncol=3)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[1], dpi=90)


main()

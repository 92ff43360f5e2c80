"""Output spectrum of the model's near-Nyquist sine record (codes.txt in the sine folder of a
model bench run), with its SNDR and SFDR as the model bench computes them.

usage: python3 doc/plots/spectrum.py CODES_TXT CARRIER_BIN TITLE OUTPUT_PNG
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

SAMPLE_RATE = 400e3


def read_codes(path):
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text.isdigit() or int(text) > 1023:
                sys.exit(f"{path}:{number}: not a code: {text}")
            codes.append(int(text))
    if len(codes) < 4096 or len(codes) & (len(codes) - 1):
        sys.exit(f"{path}: {len(codes)} codes, not a power of two of at least 4096")
    return numpy.array(codes, dtype=float)


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip())
    codes = read_codes(sys.argv[1])
    carrier = int(sys.argv[2])
    count = len(codes)

    # one-sided power, full scale a sine of 512 LSB amplitude
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean()))**2 / (count / 2)**2 * 2
    power[0] = 0.0
    full_scale = 512.0**2 / 2
    dbfs = 10 * numpy.log10(numpy.maximum(power / full_scale, 1e-20))
    rest = power.copy()
    rest[carrier] = 0.0
    sndr = 10 * numpy.log10(power[carrier] / rest.sum())
    sfdr = 10 * numpy.log10(power[carrier] / rest.max())

    figure, axes = plt.subplots(figsize=(6, 3.4))
    frequency = numpy.arange(len(power)) * SAMPLE_RATE / count / 1e3
    axes.plot(frequency[1:], dbfs[1:], linewidth=0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"{sys.argv[3]}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB, {count} conversions",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[4], dpi=90)


main()

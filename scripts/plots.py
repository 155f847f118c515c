"""Datasheet plots at typical."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import read_table  # noqa: E402


def bode(axes_mag, axes_phase, frequency, value, label):
    axes_mag.semilogx(frequency, 20 * np.log10(np.abs(value)), label=label)
    axes_phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(value))), label=label)


def loop_plot(record, out):
    frequency, real, imaginary = read_table(record, ["frequency", "t", "t"])
    gain = real + 1j * imaginary
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    bode(top, bottom, frequency, gain, "T")
    top.axhline(0, color="grey", lw=0.5)
    bottom.axhline(-180, color="grey", lw=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("main loop gain, differential, tt (schematic)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def zt_plot(record, out):
    frequency, real, imaginary = read_table(record, ["frequency", "zt", "zt"])
    zt = real + 1j * imaginary
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    bode(top, bottom, frequency, zt, "Zt")
    top.set_ylabel("|Zt| (dBohm)")
    top.set_ylim(20, 72)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("closed-loop transimpedance Vod/Id, tt (schematic)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="spec folder of a signoff sim of the ac and loop benches")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    # draw each plot from its bench's record
    for name, bench, record, draw in (("loop_gain.png", "loop", "loop_dm.dat", loop_plot),
                                      ("zt.png", "ac", "ac_zt.dat", zt_plot)):
        print(f"plotting {bench}/tt/{record} into {args.out / name}")
        draw(args.runs / bench / "tt" / record, args.out / name)


if __name__ == "__main__":
    main()

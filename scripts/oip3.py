# OIP3 from two tones by FFT of a coherent record
import math
import os
import sys

import numpy

from records import RecordError, print_figures, read_prints, read_table, run_folder

# wrdata prints 9 significant digits: a time difference is off by up to 1e-8 of the largest time
ROUNDING = 1e-8
# every tone and product must lie this close to a whole bin of the record
ON_BIN = 1e-6


def dbv(amplitude):
    """Level in dBV rms of a sine of peak amplitude."""
    return 20 * math.log10(amplitude / math.sqrt(2))


def tone_bins(f1, f2, span):
    """Bins of f1, f2 and of the products 2 f1 - f2 and 2 f2 - f1 in a record of span seconds."""
    if span <= 0:
        raise RecordError(f"span {span:g} s is not positive")
    if not 0 < f1 < f2:
        raise RecordError(f"tones {f1:g} and {f2:g} Hz are not 0 < f1 < f2")
    if 2 * f1 - f2 <= 0:
        raise RecordError(f"lower product 2 f1 - f2 = {2 * f1 - f2:g} Hz is not positive")
    bins = {}
    for name, frequency in (("f1", f1), ("f2", f2), ("low", 2 * f1 - f2), ("high", 2 * f2 - f1)):
        cycles = frequency * span
        if abs(cycles - round(cycles)) > ON_BIN * cycles:
            raise RecordError(f"{name} at {frequency:g} Hz makes {cycles:.6g} cycles in {span:g} s, "
                              "not a whole number")
        bins[name] = round(cycles)
    return bins


def spectrum(time, vod, span):
    """Peak amplitude of every bin of a record that spans span seconds at a uniform step."""
    samples = len(vod)
    if samples < 16:
        raise RecordError(f"{samples} samples, too few for a spectrum")
    # check uniform step
    step = (time[-1] - time[0]) / (samples - 1)
    spread = numpy.abs(numpy.diff(time) - step).max()
    if step <= 0 or spread > 1e-6 * step + ROUNDING * numpy.abs(time).max():
        raise RecordError(f"step not uniform: spread {spread:.3g} s on a step of {step:.6g} s")
    # check span: whole periods of the tones' common frequency, the last step left out
    if abs(samples * step - span) > step / 2:
        raise RecordError(f"record spans {samples * step:.6g} s, expected {span:.6g} s")
    return 2 * numpy.abs(numpy.fft.rfft(vod)) / samples


def measure(time, vod, f1, f2, span):
    """Tone levels, IM3 products and OIP3 (dBV rms) of each side; oip3_dbv is the worse side."""
    bins = tone_bins(f1, f2, span)
    amplitude = spectrum(time, vod, span)
    if bins["high"] >= len(amplitude) - 1:
        raise RecordError(f"upper product at bin {bins['high']} is at or above the record's Nyquist "
                          f"bin {len(amplitude) - 1}")
    # check that the two tones are the two largest components
    tones = sorted((bins["f1"], bins["f2"]))
    largest = sorted(numpy.argsort(amplitude[1:])[-2:] + 1)
    if list(largest) != tones:
        raise RecordError(f"tones at bins {tones} are not the two largest components "
                          f"(those are at bins {list(largest)})")
    level = {name: amplitude[index] for name, index in bins.items()}
    for name in ("low", "high"):
        if level[name] == 0:
            raise RecordError(f"{name} product is exactly zero")
    p1, p2 = dbv(level["f1"]), dbv(level["f2"])
    low, high = dbv(level["low"]), dbv(level["high"])
    # 2 f1 - f2 grows with the square of tone 1, 2 f2 - f1 with that of tone 2
    oip3_low = (2 * p1 + p2 - low) / 2
    oip3_high = (2 * p2 + p1 - high) / 2
    return {
        "oip3_dbv": min(oip3_low, oip3_high),
        "oip3_low_dbv": oip3_low,
        "oip3_high_dbv": oip3_high,
        "im3_low_dbc": low - p1,
        "im3_high_dbc": high - p2,
        "tone1_dbv": p1,
        "tone2_dbv": p2,
    }


def measure_folder(folder):
    """The reference and the OIP3 figures of the records in one run folder."""
    time, vod = read_table(os.path.join(folder, "oip3_vod.dat"), ["time", "vod"])
    reference = read_prints(os.path.join(folder, "oip3_ref.txt"), ["f1", "f2", "span"])
    try:
        return reference, measure(time, vod, **reference)
    except RecordError as error:
        raise RecordError(f"{folder}: {error}") from error


def main():
    folder = run_folder("OIP3 of oip3_vod.dat against oip3_ref.txt")
    # read and measure the records
    try:
        reference, figures = measure_folder(folder)
    except RecordError as error:
        sys.exit(f"oip3: {error}")
    print(f"# oip3: tones {reference['f1']:g} and {reference['f2']:g} Hz, "
          f"{reference['span']:g} s record")
    print_figures(figures)


if __name__ == "__main__":
    main()

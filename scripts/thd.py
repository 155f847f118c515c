# THD by FFT of a coherent record
import os
import sys

import numpy

from records import RecordError, print_figures, read_prints, read_table, run_folder

HARMONICS = 10
# wrdata prints 9 significant digits: a time difference is off by up to 1e-8 of the largest time
ROUNDING = 1e-8


def harmonics(time, vod, f0, periods):
    """Peak amplitudes of harmonics 1 to 10 of a record of whole periods of f0."""
    samples = len(vod)
    # check record shape
    if f0 <= 0:
        raise RecordError(f"f0 {f0:g} Hz is not positive")
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise RecordError(f"periods {periods:g} is not a whole number")
    periods = round(periods)
    if samples < (2 * HARMONICS + 1) * periods:
        raise RecordError(f"{samples} samples for {periods} periods, "
                          f"at least {2 * HARMONICS + 1} per period needed")
    # check uniform step
    step = (time[-1] - time[0]) / (samples - 1)
    spread = numpy.abs(numpy.diff(time) - step).max()
    if spread > 1e-6 * step + ROUNDING * numpy.abs(time).max():
        raise RecordError(f"step not uniform: spread {spread:.3g} s on a step of {step:.6g} s")
    # check span of whole periods
    if abs(samples * step - periods / f0) > step / 2:
        raise RecordError(f"record spans {samples * step * f0:.6g} periods of f0, expected {periods}")
    # take spectrum, harmonic h in bin h * periods
    amplitude = 2 * numpy.abs(numpy.fft.rfft(vod)) / samples
    fundamental = amplitude[periods]
    if fundamental == 0 or fundamental < amplitude[1:].max():
        largest = (numpy.argmax(amplitude[1:]) + 1) / periods
        raise RecordError(f"fundamental {fundamental:.3g} V is not the largest component "
                          f"(that is at {largest:g} f0)")
    return amplitude[periods * numpy.arange(1, HARMONICS + 1)]


def measure(time, vod, f0, periods, vref):
    """THD, harmonics 2 and 3 and gain error of one record."""
    if vref <= 0:
        raise RecordError(f"vref {vref:g} V is not positive")
    amplitude = harmonics(time, vod, f0, periods)
    power = amplitude ** 2
    return {
        "thd_db": 10 * numpy.log10(power[1:].sum() / power[0]),
        "h2_db": 20 * numpy.log10(amplitude[1] / amplitude[0]),
        "h3_db": 20 * numpy.log10(amplitude[2] / amplitude[0]),
        "gain_err_pct": 100 * (amplitude[0] / vref - 1),
    }


def measure_folder(folder):
    """The reference and the THD figures of the records in one run folder."""
    time, vod = read_table(os.path.join(folder, "thd_vod.dat"), ["time", "vod"])
    reference = read_prints(os.path.join(folder, "thd_ref.txt"), ["f0", "periods", "vref"])
    try:
        return reference, measure(time, vod, **reference)
    except RecordError as error:
        raise RecordError(f"{folder}: {error}") from error


def main():
    folder = run_folder("THD of thd_vod.dat against thd_ref.txt")
    # read and measure the records
    try:
        reference, figures = measure_folder(folder)
    except RecordError as error:
        sys.exit(f"thd: {error}")
    print(f"# thd: {reference['periods']:g} periods of {reference['f0']:g} Hz")
    print_figures(figures)


if __name__ == "__main__":
    main()

# Generator of the measurement test records in tests/cases
import pathlib

import numpy

CASES = pathlib.Path(__file__).resolve().parent
F0 = 1e6
VREF = 0.2


def table(header, *columns):
    """Lines of a record as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in header)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    return lines


def write(folder, name, lines):
    path = CASES / folder / name
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"# wrote {path.relative_to(CASES)}, {len(lines)} lines")


def write_cases(cases, record_name, reference_name):
    """Each case's record (none for a missing-record case) and its reference print."""
    for folder, (record, reference) in cases.items():
        if record:
            write(folder, record_name, record)
        write(folder, reference_name, reference)


def thd_record(amplitudes, periods=3, per_period=64, step_jitter=0.0):
    """Sum of harmonics of F0 (h: peak volts) over whole periods, offset 3 mV."""
    index = numpy.arange(round(periods * per_period))
    time = (index + step_jitter * (index % 2)) / (per_period * F0)
    vod = 3e-3 + sum(amplitude * numpy.sin(2 * numpy.pi * h * F0 * time + 0.7 * h)
                     for h, amplitude in amplitudes.items())
    return table(["time", "vod"], time, vod)


def thd_reference(periods, vref=VREF):
    """Lines of the reference print of a THD run."""
    return [f"f0 = {F0:.6e}", f"periods = {periods:.6e}", f"vref = {vref:.6e}"]


def loop_case(name, frequency, gain=1e3, poles=(1e3, 2e6), resonance=None):
    """Loop gain T of poles (Hz), optionally with a resonance (Hz, Q), as frequency t t."""
    loop = gain / numpy.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    if resonance:
        centre, quality = resonance
        loop = loop / (1 - (frequency / centre) ** 2 + 1j * frequency / (centre * quality))
    write("loop", name, table(["frequency", "t", "t"], frequency, loop.real, loop.imag))


def iq_record(final, settle=None):
    """Supply current of a power-up settling to final (A) with time constant settle (s), else a ramp."""
    steps = numpy.minimum(1e-9 * 1.05 ** numpy.arange(400), 1e-6)
    time = numpy.concatenate(([0], numpy.cumsum(steps)))
    time = numpy.union1d(time[time < 100e-6], numpy.append(numpy.linspace(95e-6, 96e-6, 21), 100e-6))
    current = final * (1 - numpy.exp(-time / settle)) if settle else final * time / 100e-6
    return table(["time", "i_vddo"], time, current)


def zt_record(frequency, rf=2000.0, pole=20e6):
    """Closed-loop Zt of a single pole, inverting as the ac bench's, as frequency zt zt."""
    zt = -rf / (1 + 1j * frequency / pole)
    return table(["frequency", "zt", "zt"], frequency, zt.real, zt.imag)


def oip3_record(tones, products, span=5e-6, samples=250, step_jitter=0.0):
    """Sum of sines (frequency: peak volts) over span seconds, offset 2 mV."""
    index = numpy.arange(samples)
    time = (index + step_jitter * (index % 2)) * span / samples
    components = {**tones, **products}
    vod = 2e-3 + sum(amplitude * numpy.sin(2 * numpy.pi * frequency * time + 1e-7 * frequency)
                     for frequency, amplitude in components.items())
    return table(["time", "vod"], time, vod)


def oip3_reference(f1=1e6, f2=1.2e6, span=5e-6):
    """Lines of the reference print of an OIP3 run."""
    return [f"f1 = {f1:.6e}", f"f2 = {f2:.6e}", f"span = {span:.6e}"]


def recovery_record(low_tau, high_tau, final=2e-3, level=0.9, step=10e-9, end=9e-6, settle=None):
    """Output driven to -level from 4 us and to +level from 6.5 us, each released 1 us later
    and decaying to final with its time constant; settle moves the final value slowly."""
    time = numpy.arange(round(3.5e-6 / step), round(end / step) + 1) * step
    vod = numpy.full(len(time), final)
    for start, release, sign, tau in ((4e-6, 5e-6, -1, low_tau), (6.5e-6, 7.5e-6, 1, high_tau)):
        driven = (time > start + step / 2) & (time < release)
        vod[driven] = sign * level
        after = time >= release
        vod[after] += (sign * level - final) * numpy.exp(-(time[after] - release) / tau)
    if settle:
        vod += settle * (time - time[0]) / (time[-1] - time[0])
    return table(["time", "vod"], time, vod)


def recovery_reference(low=5e-6, high=7.5e-6, window=1.5e-6, band=0.01, fullscale=0.5):
    """Lines of the reference print of a recovery run."""
    return [f"release_low = {low:.6e}", f"release_high = {high:.6e}", f"window = {window:.6e}",
            f"band = {band:.6e}", f"fullscale = {fullscale:.6e}"]


def main():
    # write THD records, h2 at -40 dBc, h3 at -50 dBc, h11 outside the sum
    distorted = thd_record({1: -VREF, 2: VREF * 1e-2, 3: VREF * 10 ** -2.5, 11: VREF * 10 ** -1.5})
    short = {"periods": 2, "per_period": 24}
    thd_cases = {
        "thd_distorted": (distorted, thd_reference(3)),
        "thd_pure": (thd_record({1: -VREF}), thd_reference(3)),
        "thd_gain": (thd_record({1: -1.015 * VREF, 10: 1.015 * VREF * 1e-2}), thd_reference(3)),
        "thd_fraction": (thd_record({1: -VREF}, periods=2.5, per_period=24), thd_reference(2.5)),
        "thd_span": (thd_record({1: -VREF}, periods=3, per_period=24), thd_reference(2)),
        "thd_nonuniform": (thd_record({1: -VREF}, step_jitter=0.2, **short), thd_reference(2)),
        "thd_largest": (thd_record({1: -VREF, 2: 1.5 * VREF}, **short), thd_reference(2)),
        "thd_garbled": (distorted[:50] + [" 7.65625000e-07 -1.9x3e-01 "] + distorted[51:],
                        thd_reference(3)),
        "thd_missing": (None, thd_reference(2)),
        "thd_badref": (thd_record({1: -VREF}, **short), thd_reference(2)[:2] + [f"vref {VREF:.6e}"]),
    }
    write_cases(thd_cases, "thd_vod.dat", "thd_ref.txt")
    # write loop records, 100 Hz to 10 GHz at 40 points a decade
    frequency = numpy.logspace(2, 10, 321)
    loop_case("fast.dat", frequency)
    loop_case("slow.dat", frequency, poles=(1e3, 0.5e6))
    loop_case("peaked.dat", frequency, resonance=(3e6, 8))
    loop_case("positive.dat", frequency, gain=-1e3)
    loop_case("open_end.dat", frequency[:121])
    loop_case("no_gain.dat", frequency, gain=0.5)
    loop_case("short.dat", frequency[::40])
    loop_case("reversed.dat", frequency[::-1])
    magnitude = numpy.abs(1e3 / (1 + 1j * frequency / 1e3))
    write("loop", "columns.dat", table(["frequency", "t"], frequency, magnitude))
    # write quiescent records
    ramp = iq_record(137.5e-6)
    iq_cases = {
        "iq_settled": iq_record(137.5e-6, 15e-6),
        "iq_typical": iq_record(125e-6, 5e-6),
        "iq_negative": iq_record(-40e-6, 5e-6),
        "iq_ramp": ramp,
        "iq_garbled": ramp[:30] + [ramp[30].split()[0]] + ramp[31:],
        "iq_empty": ramp[:1],
        "iq_nan": ramp[:30] + [ramp[30].split()[0] + " nan"] + ramp[31:],
    }
    for folder, record in iq_cases.items():
        write(folder, "iq.dat", record)
    # write sweep records: Zt of a 20 MHz pole from 1 kHz to 1 GHz at 40 points a decade
    frequency = numpy.logspace(3, 9, 241)
    pole = zt_record(frequency)
    # the ac deck's printed figures beside each record
    figures = ["rf_ohm = 2000", "zt_db = 66.02", "zt_err_pct = -0.01", "bw_mhz = 19.97", "zin_ohm = 14.7"]
    magnitude = numpy.abs(2000.0 / (1 + 1j * frequency / 20e6))
    zt_cases = {
        "sweeps_zt": (pole, figures),
        "sweeps_zt_nofigures": (pole, None),
        "sweeps_zt_badfigures": (pole, figures[:3]),
        "sweeps_zt_short": (zt_record(frequency[:121]), figures),
        "sweeps_zt_garbled": (pole[:60] + [pole[60].replace("e", "x", 1)] + pole[61:], figures),
        "sweeps_zt_columns": (table(["frequency", "zt"], frequency, magnitude), figures),
    }
    for folder, (record, printed) in zt_cases.items():
        write(folder, "ac_zt.dat", record)
        if printed:
            write(folder, "ac_figures.txt", printed)

    # write two-tone records: tones of 0.25 V and 0.125 V, products at -80 and -70 dBc
    tones = {1.0e6: 0.25, 1.2e6: 0.25}
    uneven = {1.0e6: 0.25, 1.2e6: 0.125}
    high_worse = oip3_record(tones, {0.8e6: 0.25e-4, 1.4e6: 0.25 * 10 ** -3.5})
    oip3_cases = {
        "oip3_high_worse": (high_worse, oip3_reference()),
        "oip3_low_worse": (oip3_record(tones, {0.8e6: 0.25 * 10 ** -3.5, 1.4e6: 0.25e-4}),
                           oip3_reference()),
        "oip3_uneven": (oip3_record(uneven, {0.8e6: 1e-5, 1.4e6: 1e-5}), oip3_reference()),
        "oip3_offbin": (oip3_record({1.0e6: 0.25, 1.25e6: 0.25}, {}), oip3_reference(f2=1.25e6)),
        "oip3_span": (oip3_record(tones, {}, span=4e-6, samples=200), oip3_reference()),
        "oip3_nonuniform": (oip3_record(tones, {}, step_jitter=0.2), oip3_reference()),
        "oip3_largest": (oip3_record(tones, {3.0e6: 0.3}), oip3_reference()),
        "oip3_garbled": (high_worse[:40] + [" 7.80000000e-07 -1.2x4e-01 "] + high_worse[41:],
                         oip3_reference()),
        "oip3_missing": (None, oip3_reference()),
        "oip3_badref": (high_worse, oip3_reference()[:2]),
    }
    write_cases(oip3_cases, "oip3_vod.dat", "oip3_ref.txt")
    # write recovery records, time constants in both orders
    slow_high = recovery_record(40e-9, 80e-9)
    recovery_cases = {
        "recovery_slow_high": (slow_high, recovery_reference()),
        "recovery_slow_low": (recovery_record(80e-9, 40e-9), recovery_reference()),
        "recovery_swapped_sign": (recovery_record(40e-9, 80e-9, level=-0.9), recovery_reference()),
        "recovery_onset": (slow_high, recovery_reference(low=4e-6, high=6.5e-6)),
        "recovery_unsettled": (recovery_record(40e-9, 80e-9, settle=1.0), recovery_reference()),
        "recovery_short": (recovery_record(40e-9, 80e-9, end=8.5e-6), recovery_reference()),
        "recovery_garbled": (slow_high[:100] + [slow_high[100].split()[0]] + slow_high[101:],
                             recovery_reference()),
        "recovery_missing": (None, recovery_reference()),
        "recovery_badref": (slow_high, recovery_reference()[:4] + ["fullscale 0.5"]),
    }
    write_cases(recovery_cases, "recovery_vod.dat", "recovery_ref.txt")


if __name__ == "__main__":
    main()

# Fit of the behavioural model's parameters to block responses
import numpy
from scipy.optimize import least_squares

# the band that the fits weigh: the loop's crossover region around the 10 MHz comparison
BAND = (1e6, 100e6)
# the clip is fitted up to this compression of the output stage's source
KNEE = 0.1


class FitError(Exception):
    """A block response that the model's form cannot be fitted to."""


def check_response(frequency, *columns):
    """Frequencies rising and covering the band, every column finite and as long."""
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 8:
        raise FitError(f"{len(frequency)} frequencies, at least 8 needed")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("frequencies do not rise")
    if frequency[0] > BAND[0] / 10 or frequency[-1] < BAND[1]:
        raise FitError(f"frequencies {frequency[0]:g} to {frequency[-1]:g} Hz do not cover "
                       f"{BAND[0] / 10:g} to {BAND[1]:g} Hz")
    for column in columns:
        column = numpy.asarray(column)
        if column.shape != frequency.shape:
            raise FitError(f"a column of {column.shape} against {frequency.shape} frequencies")
        if not numpy.all(numpy.isfinite(column)):
            raise FitError("a non-finite value in a response")
    return frequency


def in_band(frequency):
    return (frequency >= BAND[0]) & (frequency <= BAND[1])


def capacitance(frequency, admittance):
    """Least-squares capacitance of the imaginary part of an admittance over the band."""
    omega = 2 * numpy.pi * frequency[in_band(frequency)]
    return float(numpy.sum(omega * admittance[in_band(frequency)].imag) / numpy.sum(omega ** 2))


def fit_complex(model, start, frequency, data, weights=None):
    """Parameters (positive, fitted in log) that bring model(p, f) to data, by relative error."""
    weights = numpy.ones_like(frequency) if weights is None else weights

    def residual(log_p):
        error = model(numpy.exp(log_p), frequency) / data - 1
        return numpy.concatenate([weights * error.real, weights * error.imag])

    result = least_squares(residual, numpy.log(start), method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    return numpy.exp(result.x)


def fit_pole(frequency, data):
    """Gain (the lowest frequency's) and pole of a single-pole response, the pole fitted in the band."""
    gain = float(data[0].real)
    if gain <= 0:
        raise FitError(f"gain {gain:g} at {frequency[0]:g} Hz is not positive")
    (pole,) = fit_complex(lambda p, f: single_pole([gain, p[0]], f), [frequency[-1] / 10],
                          frequency, data, band_weights(frequency))
    return gain, float(pole)


def band_weights(frequency):
    """Full weight inside the band, a tenth outside."""
    return numpy.where(in_band(frequency), 1.0, 0.1)


def fit_feedback(frequency, ia_a, ib_a, ia_b, ib_b):
    """Rf, Cf and the shunt capacitance of each end from the two drives of the network.

    Driven at a: ia is Yaa, ib is -Yba; driven at b: ia is Yab, ib is -Ybb.
    """
    frequency = check_response(frequency, ia_a, ib_a, ia_b, ib_b)
    series = -numpy.asarray(ia_b)
    shunt_in = numpy.asarray(ia_a) + numpy.asarray(ia_b)
    shunt_out = -numpy.asarray(ib_b) - numpy.asarray(ib_a)
    if series[0].real <= 0:
        raise FitError(f"series conductance {series[0].real:g} S is not positive")
    return {"rf": float(1 / series[0].real), "cf": capacitance(frequency, series),
            "cf_in": max(capacitance(frequency, shunt_in), 0.0),
            "cf_out": max(capacitance(frequency, shunt_out), 0.0)}


def stage1_admittance(p, frequency):
    r1, c1, cc, rz = p
    s = 2j * numpy.pi * frequency
    return 1 / r1 + s * c1 + 1 / (rz + 1 / (s * cc))


def single_pole(p, frequency):
    gain, pole = p
    return gain / (1 + 1j * frequency / pole)


def stage1_impedance(frequency, vid, vo1, vid_b, vo1_b):
    """Each side's impedance at stage 1's output, Z = vo1_b - H vid_b with H = vo1/vid."""
    check_response(frequency, vid, vo1, vid_b, vo1_b)
    return numpy.asarray(vo1_b) - numpy.asarray(vo1) / numpy.asarray(vid) * numpy.asarray(vid_b)


def fit_stage1(frequency, vid, vo1, iin, vid_b, vo1_b):
    """Stage 1's transconductance, next pole, output network and input capacitance.

    From the drive at the input (vid, vo1, iin) and a unit differential current injected at
    its outputs (vid_b, vo1_b): H = vo1/vid, Z = vo1_b - H vid_b is each side's impedance,
    -H/Z = gm1/(1 + s/(2 pi f2)).
    """
    frequency = check_response(frequency, vid, vo1, iin, vid_b, vo1_b)
    gain = numpy.asarray(vo1) / numpy.asarray(vid)
    impedance = stage1_impedance(frequency, vid, vo1, vid_b, vo1_b)
    transconductance = -gain / impedance
    gm1, f2 = fit_pole(frequency, transconductance)

    # output network: r1 from DC, the rest fitted
    admittance = 1 / impedance
    r1 = 1 / admittance[0].real
    start = [r1, 1e-12, 2 * capacitance_low(frequency, admittance), 100.0]
    r1, c1, cc, rz = fit_complex(stage1_admittance, start, frequency, admittance, band_weights(frequency))
    cin = capacitance(frequency, numpy.asarray(iin) / numpy.asarray(vid))
    return {"cin": max(cin, 0.0), "gm1": float(gm1), "f2": float(f2), "r1": float(r1),
            "c1": float(c1), "cc": float(cc), "rz": float(rz)}


def series_rc(p, frequency):
    cc, rz = p
    return 1 / (rz + 1 / (2j * numpy.pi * frequency * cc))


def stage1_input_admittance(frequency, vid, iin):
    """Admittance across the stage-1 inputs, iin/vid, with iin the current into the p side."""
    check_response(frequency, vid, iin)
    return numpy.asarray(iin) / numpy.asarray(vid)


def fit_input_network(frequency, admittance_high, admittance_low):
    """The input network switched in at the low step, a capacitor and its resistor in series
    across the inputs: the admittance that the stage-1 inputs gain from the high step to the
    low one."""
    frequency = check_response(frequency, admittance_high, admittance_low)
    branch = numpy.asarray(admittance_low) - numpy.asarray(admittance_high)
    cn = capacitance_low(frequency, branch)
    if cn <= 0:
        raise FitError(f"the low step adds {cn:g} F across the inputs, not a capacitor")
    cn, rn = fit_complex(series_rc, [cn, 100.0], frequency, branch, band_weights(frequency))
    return {"cn_lo": float(cn), "rn_lo": float(rn)}


def capacitance_low(frequency, admittance):
    """Capacitance of the admittance's imaginary part a decade above its lowest frequency."""
    index = numpy.searchsorted(frequency, 10 * frequency[0])
    return float(admittance[index].imag / (2 * numpy.pi * frequency[index]))


def output_impedance(p, frequency):
    rout, lout = p
    return rout + 2j * numpy.pi * frequency * lout


def fit_output(frequency, vpin_a, iout_a, vpin_b, iout_b):
    """The output stage's closed gain, its pole and its output impedance.

    From the drive at vi (vpin_a, iout_a) and a unit current into the load node (vpin_b,
    iout_b): the pin is E vi - Z iout, so Z = -vpin_b/iout_b and E = vpin_a + Z iout_a.
    """
    frequency = check_response(frequency, vpin_a, iout_a, vpin_b, iout_b)
    impedance = -numpy.asarray(vpin_b) / numpy.asarray(iout_b)
    source = numpy.asarray(vpin_a) + impedance * numpy.asarray(iout_a)
    if source[0].real <= 0 or impedance[0].real <= 0:
        raise FitError(f"output stage gain {source[0].real:g} or resistance {impedance[0].real:g} ohm "
                       "is not positive")
    gain, pole = fit_pole(frequency, source)
    rout = float(impedance[0].real)
    band = in_band(frequency)
    omega = 2 * numpy.pi * frequency[band]
    lout = float(numpy.sum(omega * impedance[band].imag) / numpy.sum(omega ** 2))
    return {"gain_out": float(gain), "f_out": float(pole), "rout": rout, "lout": max(lout, 0.0)}


def clip_shape(u, swing, order):
    """The model's soft clip on one side: linear at zero, levelling off at the swing."""
    return u / (1 + numpy.abs(u / swing) ** order) ** (1 / order)


def fit_clip(sweep, vpinp, vpinn, ioutp, ioutn, gain, rout):
    """Swing and order of the clip above and below the common mode, from a DC sweep of the
    loaded output stages.

    The sweep is each input's step from its quiescent level, upward on the p side and
    downward on the n side. Each output's source (the pin plus rout times its current) is
    taken from its level at zero, and the rise and the fall are fitted apart, each up to
    where the source has fallen KNEE below the linear drive: the knee is what sets the
    distortion, while beyond it the stage's tail still rises where the model levels off.
    """
    sweep = numpy.asarray(sweep, dtype=float)
    if len(sweep) < 20 or numpy.any(numpy.diff(sweep) <= 0) or sweep[0] >= 0 or sweep[-1] <= 0:
        raise FitError("the clip sweep must rise through zero, 20 points at least")
    drive, swing = [], []
    for sign, vpin, iout in ((1, vpinp, ioutp), (-1, vpinn, ioutn)):
        source = numpy.asarray(vpin, dtype=float) + rout * numpy.asarray(iout, dtype=float)
        if not numpy.all(numpy.isfinite(source)):
            raise FitError("a non-finite value in the clip sweep")
        drive.append(sign * gain * sweep)
        swing.append(source - float(numpy.interp(0.0, sweep, source)))
    drive, swing = numpy.concatenate(drive), numpy.concatenate(swing)

    # fit the rise and the fall, each to its knee
    fitted = {}
    for name, side in (("up", drive > 0), ("down", drive < 0)):
        u, target = numpy.abs(drive[side]), numpy.abs(swing[side])
        if target.max() <= 0 or numpy.any(swing[side] * drive[side] < 0):
            raise FitError(f"the output does not follow the input on the {name} side")
        if not numpy.any(target < (1 - KNEE) * u):
            raise FitError(f"the sweep does not reach the clip on the {name} side")
        keep = target >= (1 - KNEE) * u
        if keep.sum() < 10:
            raise FitError(f"{keep.sum()} points below the knee on the {name} side, 10 needed")
        u, target = u[keep], target[keep]
        result = least_squares(lambda p: clip_shape(u, p[0], p[1]) - target, [target.max(), 3.0],
                               bounds=([1e-3, 1.0], [10.0, 50.0]))
        if not result.success:
            raise FitError(f"clip fit on the {name} side did not converge: {result.message}")
        fitted[f"swing_{name}"], fitted[f"order_{name}"] = float(result.x[0]), float(result.x[1])
    return fitted


def zt_magnitude(frequency, zt, at):
    """|Zt| at one frequency, interpolated in log frequency and log magnitude."""
    frequency = numpy.asarray(frequency, dtype=float)
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("frequencies do not rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = numpy.abs(numpy.asarray(zt))
    if not numpy.all(numpy.isfinite(magnitude)) or numpy.any(magnitude <= 0):
        raise FitError("a non-finite or zero transimpedance")
    return float(numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequency), numpy.log(magnitude))))


def error_db(model_ohm, transistor_ohm):
    """The model's |Zt| less the transistors', in dB."""
    if model_ohm <= 0 or transistor_ohm <= 0:
        raise FitError(f"|Zt| of {model_ohm:g} or {transistor_ohm:g} ohm is not positive")
    return float(20 * numpy.log10(model_ohm / transistor_ohm))


def model_card(name, parameters):
    """The .model card of the compiled tia_model module."""
    lines = [f"* {name}: tia_model parameters fitted to block simulations (generated by scripts/model_bench.py)",
             f".model {name} tia_model"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"

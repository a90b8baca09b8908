# Model parameters of furrow_amp from the block simulations of benches in model/bench.py

import math
import re

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Drives of the admittance runs: the differential input, n1 and out, each with the others held
# at AC ground.
DRIVES = ("in", "n1", "out")
PORTS = ("n1", "out", "in")


class ExtractionError(Exception):
    pass


def read_figures(text, names):
    """Figures printed as `name = number`, each of the given names exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ExtractionError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ExtractionError(f"{name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ExtractionError(f"{name} is not finite: {match.group(2)!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractionError("not printed: " + ", ".join(missing))
    return found


def admittance_names():
    names = ["frequency_low", "frequency_high"]
    for drive in DRIVES:
        for port in PORTS:
            for band in ("low", "high"):
                names += [f"y_{port}_{drive}_{band}_re", f"y_{port}_{drive}_{band}_im"]
    return names


def admittance(figures, port, drive, band):
    return complex(figures[f"y_{port}_{drive}_{band}_re"], figures[f"y_{port}_{drive}_{band}_im"])


def positive(name, value):
    if not value > 0:
        raise ExtractionError(f"{name} = {value:.4g} is not positive")
    return value


def series_rc(admittance, w):
    """R and C of a series R-C branch with this admittance at the angular frequency w."""
    impedance = 1 / admittance
    return impedance.real, -1 / (w * impedance.imag)


def stage_parameters(figures):
    """gm, output resistance and capacitance of each stage, C_c, R_z and the input capacitance.

    The admittances are currents into the core at port n1, out or the input, per volt of drive,
    with the other ports at AC ground. The core's two-port on (n1, out) is then
    y11 = g1 + jwC1 + yc, y12 = -yc, y21 = gm6 - yc, y22 = g2 + jwC2 + yc, with yc the admittance of
    C_c in series with R_z, and the input drive gives gm1 at n1.
    """
    w_low = 2 * math.pi * positive("frequency_low", figures["frequency_low"])
    w_high = 2 * math.pi * positive("frequency_high", figures["frequency_high"])
    if not w_high > 100 * w_low:
        raise ExtractionError("frequency_high must lie at least a hundred times above frequency_low")

    def y(port, drive, band):
        return admittance(figures, port, drive, band)

    def compensation(band):
        return -y("n1", "out", band)

    # conductances at the low frequency, where C_c carries almost nothing
    gm1 = y("n1", "in", "low").real
    g1 = (y("n1", "n1", "low") - compensation("low")).real
    gm6 = (y("out", "n1", "low") + compensation("low")).real
    g2 = (y("out", "out", "low") - compensation("low")).real

    # capacitances and R_z at the high frequency
    c1 = (y("n1", "n1", "high") - compensation("high")).imag / w_high
    c2 = (y("out", "out", "high") - compensation("high")).imag / w_high
    rz, cc = series_rc(compensation("high"), w_high)
    cin = y("in", "in", "high").imag / w_high

    return {
        "gm1": positive("gm1", gm1),
        "ro1": 1 / positive("1/ro1", g1),
        "c1": positive("c1", c1),
        "gm6": positive("gm6", gm6),
        "ro2": 1 / positive("1/ro2", g2),
        "c2": positive("c2", c2),
        "cc": positive("cc", cc),
        "rz": positive("rz", rz),
        "cin": positive("cin", cin),
    }


def compensation_branch(figures):
    """C_c and R_z from the branch's admittance at the high frequency, with vbp held."""
    w_high = 2 * math.pi * positive("frequency_high", figures["frequency_high"])
    rz, cc = series_rc(-complex(figures["y_branch_re"], figures["y_branch_im"]), w_high)
    return {"rz": positive("branch rz", rz), "cc": positive("branch cc", cc)}


def operating_parameters(figures):
    """Levels and currents at the operating point and the output stage's current limits."""
    i_supply = figures["i_stage1"] + figures["i_stage2"] + figures["i_bias"]
    return {
        "v_n1": figures["v_n1"],
        "v_out": figures["v_out"],
        "i_tail": positive("i_tail", figures["i_stage1"]),
        "i_supply": positive("i_supply", i_supply),
        # current out of the core's output with n1 pulled low, and into it with n1 pulled high
        "i_source": positive("i_source", -figures["i_out_n1_low"]),
        "i_sink": positive("i_sink", figures["i_out_n1_high"]),
    }


def noise_parameters(points):
    """White level, 1/f coefficient and exponent through three input-referred densities (V/rtHz).

    The model's density squared is white^2 + flicker / f^exponent. The points are (frequency,
    density) a equal ratio apart, so that the flicker part falls by the same factor over each step
    and the white level has a closed form.
    """
    if len(points) != 3:
        raise ExtractionError("the noise fit takes three points")
    (f1, s1), (f2, s2), (f3, s3) = [(positive("noise frequency", frequency),
                                     positive("noise density", density) ** 2)
                                    for frequency, density in points]
    if not f1 < f2 < f3:
        raise ExtractionError("the noise frequencies must rise")
    ratio = f2 / f1
    if abs(f3 / f2 / ratio - 1) > 1e-6:
        raise ExtractionError("the noise frequencies must lie an equal ratio apart")

    # A core without 1/f noise reads as flat within rounding.
    if abs(s1 - s3) <= 1e-6 * s1:
        return {"noise_white": math.sqrt(s3), "noise_flicker": 0.0, "noise_exponent": 1.0}

    curvature = s1 + s3 - 2 * s2
    white_squared = (s1 * s3 - s2 * s2) / curvature if curvature > 0 else -1.0
    positive("white noise squared", white_squared)
    low, middle = s1 - white_squared, s2 - white_squared
    if not low > middle > 0:
        raise ExtractionError("the noise does not fall with frequency as white plus 1/f noise does")
    exponent = math.log(low / middle) / math.log(ratio)
    return {
        "noise_white": math.sqrt(white_squared),
        "noise_flicker": middle * f2 ** exponent,
        "noise_exponent": exponent,
    }


def swing_parameters(figures):
    low = figures["v_low"]
    high = figures["v_high"]
    if not low < high:
        raise ExtractionError(f"output swing from {low:.4g} V to {high:.4g} V is empty")
    return {"v_low": low, "v_high": high}


def bandwidth_error_pct(model, transistors):
    """The model's bandwidth over the transistors', minus one, in percent."""
    return (positive("model bandwidth", model) / positive("transistor bandwidth", transistors) - 1) * 100


def model_card(name, parameters):
    lines = [f".model {name} furrow_amp"]
    lines += [f"+ {key}={value:.6e}" for key, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n"

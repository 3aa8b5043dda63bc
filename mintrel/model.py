import math
from dataclasses import dataclass

import numpy

# KIT CONSTANTS
# rppd card of the kit (res_rppd, r3_cmc): local rsh spread in % um, width and length spread in um^1.5.
SMM_RSH = 1.5
SMM_W = 0.01
SMM_L = 0.01
RPPD_WIDTH_OFFSET = 0.006  # um, the rppd subcircuit hands W = w + 6 nm to the r3_cmc instance

HARMONICS = range(2, 10)


class ModelError(RuntimeError):
    pass


# DEVIATIONS
# Every element's drawn deviation becomes the current it withholds from its own channel, at the
# terminal voltages and currents of the nominal operating point. The current flows from the element's
# higher terminal to its lower one.

def mos_current_error(gm, current, delvto, factuo, w, l, drawn_w, drawn_l, width=1.0, length=-1.0):
    """Current (A) that a MOS withholds: gm times its threshold shift, less its current-factor and size gain.

    width and length are the relative change of the current per relative change of W and of L at
    fixed terminal voltages, 1 and -1 for a long channel.
    """
    return gm * delvto - abs(current) * ((factuo - 1) + width * (w / drawn_w - 1) + length * (l / drawn_l - 1))


def rppd_size_deviation(nsmm_w, nsmm_l, w_um, l_um):
    """Width and length (um) that an rppd segment's draw adds to its effective size."""
    width = w_um + RPPD_WIDTH_OFFSET
    return nsmm_w * SMM_W / math.sqrt(l_um), nsmm_l * SMM_L / math.sqrt(width)


def rppd_deviation(nsmm_rsh, nsmm_w, nsmm_l, w_um, l_um, weff_um, leff_um):
    """Relative resistance deviation of one rppd segment from its nominal value.

    nsmm_* are the instance's drawn numbers of sigma, w_um and l_um the drawn size, and weff_um and
    leff_um the effective size of the segment without mismatch, as a nominal operating point reports it.
    """
    width = w_um + RPPD_WIDTH_OFFSET
    sheet = math.exp(0.01 * nsmm_rsh * SMM_RSH / math.sqrt(width * l_um)) - 1
    dw, dl = rppd_size_deviation(nsmm_w, nsmm_l, w_um, l_um)
    return (1 + sheet) * (1 + dl / leff_um) / (1 + dw / weff_um) - 1


def chain_current_error(current, segments):
    """Current (A) that a chain of rppd segments withholds; segments holds (resistance, relative deviation)."""
    total = sum(resistance for resistance, _ in segments)
    if not total > 0:
        raise ModelError(f"an rppd chain of {total} Ohm")
    return abs(current) * sum(resistance * deviation for resistance, deviation in segments) / total


# OFFSET

@dataclass
class Element:
    """A transistor or an rppd chain, as the model sees it."""
    name: str
    group: str
    high: str  # net the channel current leaves
    low: str  # net it enters
    error: float  # A withheld from high to low


def offset(elements, transresistance):
    """Input-referred offset (V): every withheld current times the transresistance between its nets.

    transresistance maps a net to the change of (OUTP-OUTN)/2 per ampere injected into it, and is
    zero for the supplies and for any net that carries too little current to be perturbed.
    """
    return sum(element.error * (transresistance.get(element.high, 0.0) - transresistance.get(element.low, 0.0))
               for element in elements)


def offset_by_group(elements, transresistance):
    shares = {}
    for element in elements:
        share = element.error * (transresistance.get(element.high, 0.0) - transresistance.get(element.low, 0.0))
        shares[element.group] = shares.get(element.group, 0.0) + share
    return shares


# GAIN

def feedback_factor(rin, rf, frequency=0.0, sum_capacitance=0.0, feedback_capacitance=0.0):
    """Share of the output difference that reaches the summing nodes, their load included."""
    omega = 2 * math.pi * frequency
    shunt = rin / (1 + 1j * omega * rin * sum_capacitance)
    series = rf / (1 + 1j * omega * rf * feedback_capacitance)
    return shunt / (shunt + series)


def closed_loop_gain(open_loop, rin, rf, frequency=0.0, sum_capacitance=0.0, feedback_capacitance=0.0):
    """(OUTP-OUTN) / (INP-INN) for an open-loop gain A, complex at frequency.

    The ideal gain Zf / Rin does not depend on the summing-node load, which acts through beta alone.
    """
    beta = feedback_factor(rin, rf, frequency, sum_capacitance, feedback_capacitance)
    ideal = rf / (1 + 2j * math.pi * frequency * rf * feedback_capacitance) / rin
    return ideal / (1 + 1 / (open_loop * beta))


# TRIM

def trim_offset(code, untrimmed, group_currents, transresistance_p, transresistance_n):
    """Input-referred offset (V) at a sign-magnitude code; the DAC sinks its groups from FOLDTOPP or FOLDTOPN.

    group_currents maps each group's weight (1, 2, 4, 8, 16) to the sum of its unit currents.
    """
    if not -31 <= code <= 31 or code != int(code):
        raise ModelError(f"trim code {code}")
    sunk = sum(current for weight, current in group_currents.items() if abs(code) & weight)
    node = transresistance_p if code >= 0 else transresistance_n
    return untrimmed - sunk * node


def trim_steps(transfer):
    """Change of offset between adjacent codes of a transfer {code: offset}, over -31 to +31."""
    codes = sorted(transfer)
    if codes != list(range(-31, 32)):
        raise ModelError(f"the trim transfer holds {len(codes)} codes, not the 63 from -31 to +31")
    return {code: transfer[code] - transfer[code - 1] for code in codes[1:]}


def worst(values, key=abs):
    """The value of greatest key: the largest step by magnitude, or the highest THD with key=float."""
    values = list(values)
    if not values:
        raise ModelError("nothing to take the worst of")
    return max(values, key=key)


# NOISE

def input_noise(feedback_density, amplifier_density, noise_gain, gain):
    """Input-referred density: the network's own output noise and the amplifier's summing-node
    density times the noise gain, both referred to INP-INN through the closed-loop gain."""
    return math.sqrt(feedback_density ** 2 + (amplifier_density * noise_gain) ** 2) / abs(gain)


# DISTORTION
# The output stage sits inside the Miller loop, so at 100 kHz the first-stage current sets the output
# through Cc, and the stage's static nonlinearity appears as the nonlinear part d(vout) of the voltage
# that FIRSTP-FIRSTN must carry. That error is divided by 1 + T at each harmonic, T = beta A(f). The
# feedback network's own nonlinearity is outside the loop's reach: the static closed-loop curve holds
# it, as the nonlinear part n(vout) of the pin voltage INP-INN, and it reaches the output times the gain.

@dataclass
class Nonlinearity:
    coefficients: list  # one voltage as a polynomial in OUTP-OUTN, lowest order first
    span: float  # V of OUTP-OUTN over which it was fitted, either side of zero
    residual: float = 0.0  # V, greatest misfit of the sweep

    def error(self, vout):
        vout = numpy.asarray(vout, float)
        return sum((coefficient * vout ** order for order, coefficient in enumerate(self.coefficients) if order >= 2),
                   numpy.zeros_like(vout))


def fit_nonlinearity(output, voltage, order=7):
    """Least-squares polynomial of a voltage against the output difference over a static sweep."""
    output, voltage = numpy.asarray(output, float), numpy.asarray(voltage, float)
    if len(output) != len(voltage) or len(output) < order + 3:
        raise ModelError(f"{len(output)} sweep points for a fit of order {order}")
    if not (numpy.all(numpy.isfinite(output)) and numpy.all(numpy.isfinite(voltage))):
        raise ModelError("the sweep holds a value that is not a number")
    scale = float(numpy.max(numpy.abs(output)))
    if not scale > 0:
        raise ModelError("the sweep never moved the output")
    fitted = numpy.polynomial.polynomial.polyfit(output / scale, voltage, order)
    residual = numpy.max(numpy.abs(numpy.polynomial.polynomial.polyval(output / scale, fitted) - voltage))
    coefficients = [float(value) / scale ** power for power, value in enumerate(fitted)]
    span = min(-float(numpy.min(output)), float(numpy.max(output)))
    return Nonlinearity(coefficients, span, float(residual))


def harmonics(function, amplitude, points=256):
    """Cosine coefficients 0 to 9 of function(amplitude cos theta); a static curve makes no sine terms."""
    theta = 2 * numpy.pi * numpy.arange(points) / points
    spectrum = numpy.fft.rfft(function(amplitude * numpy.cos(theta))) / points
    return [float(spectrum[0].real)] + [2 * float(spectrum[k].real) for k in range(1, 10)]


def thd(amplitude, loop_gain, amplifier, network=None, gain=2.0):
    """THD (dB) of OUTP-OUTN = amplitude cos(2 pi f t).

    loop_gain(k) is the complex T at the k-th harmonic, amplifier holds d(vout) and network n(vout).
    """
    for part in filter(None, (amplifier, network)):
        if amplitude > part.span * (1 + 1e-9):
            raise ModelError(f"{amplitude:.3f} V lies beyond the fitted span of {part.span:.3f} V")
    inside = harmonics(amplifier.error, amplitude)
    outside = harmonics(network.error, amplitude) if network else [0.0] * 10
    power = sum(abs(inside[k] / (1 + loop_gain(k)) - gain * outside[k]) ** 2 for k in HARMONICS)
    if not power > 0:
        raise ModelError("the model holds no distortion at all")
    return 10 * math.log10(power / amplitude ** 2)

from dataclasses import dataclass, replace

import numpy as np

from bear import measure

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C


class ModelError(ValueError):
    """The model cannot be built or evaluated from what it was given."""


# FEEDBACK NETWORK
# One side holds every capacitor that touches its OTA input x. Cf runs from x to the opposite
# output, as in the channel, and Cfx is the stray from x to its own-side output.

@dataclass(frozen=True)
class Side:
    cin: float         # input capacitor, F
    cf: float          # feedback capacitor, x to the opposite output
    cp: float          # x to AC ground, OTA gates and wiring
    cx: float = 0.0    # the other input's lead to x
    cfx: float = 0.0   # x to its own-side output
    g: float = 0.0     # pseudo-resistor conductance across Cf, S
    r_lead: float = 0.0  # electrode lead in series with Cin, Ohm

    def total(self, cxx):
        return self.cin + self.cx + self.cf + self.cfx + self.cp + 2.0 * cxx


@dataclass(frozen=True)
class Network:
    p: Side
    n: Side
    cxx: float = 0.0   # between the two OTA inputs


def ideal_gain(network):
    """Closed-loop differential gain with infinite loop gain and no pseudo-resistor."""
    side = network.p
    return (side.cin - side.cx) / (side.cf - side.cfx)


def noise_gain(network):
    """OTA input noise to the channel's input, at midband: (Cin + Cf + Cp + ...) / (Cin - Cx)."""
    side = network.p
    return side.total(network.cxx) / (side.cin - side.cx)


# OTA AND CMFB
# The OTA with its CMFB and output load is a linear two-port in differential (d) and common (c)
# mode: o_d = a_dm x_d + z_dm i_d and o_c = a_cm x_c + z_cm i_c, with o_d = o_p - o_n,
# x_d = x_p - x_n, i_d = (i_p - i_n)/2 and i_c = (i_p + i_n)/2 injected into the outputs.
#
# Common-mode current that reaches the outputs from the feedback network, less what the
# loads c_load take, leaves through the pairs. The tail is a current source, so it passes
# through the NMOS halves, and a current split delta between the halves turns it into a
# differential current of delta/2 per ampere.

@dataclass(frozen=True)
class Ota:
    a_dm: complex
    z_dm: complex
    a_cm: complex = 0.0
    z_cm: complex = 0.0
    c_load: float = 0.0   # load on each output inside the two-port, F
    split: float = 0.0    # fractional current imbalance of the pairs' halves
    cm_to_dm: complex = 0.0  # differential input error per volt of x_c, from the OTA's mismatch


def ota_at(frequency, grid, two_port, c_load):
    """The two-port at one frequency, interpolated on log frequency from its simulated grid
    (a_dm, z_dm, a_cm and z_cm as complex arrays); outside the grid the end values hold."""
    log_f, log_grid = np.log10(frequency), np.log10(grid)

    def at(values):
        return complex(np.interp(log_f, log_grid, values.real)
                       + 1j * np.interp(log_f, log_grid, values.imag))
    return Ota(c_load=c_load, **{name: at(values) for name, values in two_port.items()})


def _input_admittance(side, s):
    if side.r_lead == 0.0:
        return s * side.cin
    return 1.0 / (side.r_lead + 1.0 / (s * side.cin))


def solve(frequency, network, ota, v_p, v_n):
    """Node voltages (x_p, x_n, o_p, o_n) for input voltages v_p and v_n at one frequency.

    KCL at each OTA input and the two-port's equations, in that order.
    """
    s = 2j * np.pi * frequency
    p, n, cxx = network.p, network.n, network.cxx
    yin_p, yin_n = _input_admittance(p, s), _input_admittance(n, s)
    yf_p, yf_n = p.g + s * p.cf, n.g + s * n.cf
    y_p = yin_p + s * p.cx + yf_p + s * p.cfx + s * p.cp + s * cxx
    y_n = yin_n + s * n.cx + yf_n + s * n.cfx + s * n.cp + s * cxx

    # external currents into the outputs: i_p = yf_n (x_n - o_p) + s cfx_p (x_p - o_p), and
    # the mirror image for i_n
    ip = np.array([s * p.cfx, yf_n, -(yf_n + s * p.cfx), 0.0])
    i_n = np.array([yf_p, s * n.cfx, 0.0, -(yf_p + s * n.cfx)])
    i_d, i_c = (ip - i_n) / 2.0, (ip + i_n) / 2.0

    matrix = np.zeros((4, 4), dtype=complex)
    rhs = np.zeros(4, dtype=complex)

    matrix[0] = [y_p, -s * cxx, -s * p.cfx, -yf_p]
    rhs[0] = yin_p * v_p + s * p.cx * v_n
    matrix[1] = [-s * cxx, y_n, -yf_n, -s * n.cfx]
    rhs[1] = yin_n * v_n + s * n.cx * v_p

    # o_p - o_n = a_dm (x_p - x_n + cm_to_dm x_c) + z_dm (i_d + split/2 (2 i_c - 2 s c_load o_c))
    through_pairs = 2.0 * i_c - s * ota.c_load * np.array([0.0, 0.0, 1.0, 1.0])
    matrix[2] = np.array([-ota.a_dm, ota.a_dm, 1.0, -1.0]) - ota.z_dm * i_d \
        - ota.z_dm * ota.split / 2.0 * through_pairs \
        - ota.a_dm * ota.cm_to_dm * np.array([0.5, 0.5, 0.0, 0.0])
    # (o_p + o_n)/2 = a_cm (x_p + x_n)/2 + z_cm i_c
    matrix[3] = np.array([-ota.a_cm / 2.0, -ota.a_cm / 2.0, 0.5, 0.5]) - ota.z_cm * i_c

    try:
        return np.linalg.solve(matrix, rhs)
    except np.linalg.LinAlgError:
        raise ModelError(f"singular network at {frequency:g} Hz") from None


def dm_gain(frequency, network, ota):
    """(o_p - o_n) / (v_p - v_n) for a differential input."""
    nodes = solve(frequency, network, ota, 0.5, -0.5)
    return nodes[2] - nodes[3]


def cm_to_dm(frequency, network, ota):
    """(o_p - o_n) / v for the same v on both inputs."""
    nodes = solve(frequency, network, ota, 1.0, 1.0)
    return nodes[2] - nodes[3]


def cmrr_db(frequency, network, ota):
    conversion = abs(cm_to_dm(frequency, network, ota))
    if conversion == 0.0:
        return np.inf
    return float(20.0 * np.log10(abs(dm_gain(frequency, network, ota)) / conversion))


# NOISE
# The OTA's input-referred power density is a white floor plus K / f^ef, with ef fitted.

@dataclass(frozen=True)
class NoiseFit:
    white: float      # V^2/Hz
    flicker: float    # V^2/Hz at 1 Hz
    exponent: float

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white + self.flicker * frequency ** -self.exponent


def _fit_at(frequency, psd, exponent):
    """White floor and flicker level for a fixed exponent, least squares on relative error."""
    basis = np.column_stack([np.ones_like(frequency), frequency ** -exponent]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    residual = basis @ np.array([white, flicker]) - 1.0
    return white, flicker, float(residual @ residual)


def fit_noise(frequency, density, exponent_range=(0.5, 1.5)):
    """Fit white + K / f^ef to a voltage density (V/rtHz), ef searched within the range."""
    try:
        frequency, density = measure._vectors(frequency, density, minimum=6)
    except measure.MeasureError as error:
        raise ModelError(f"noise data: {error}") from None
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ModelError("noise data must be positive")
    if frequency.max() / frequency.min() < 100:
        raise ModelError("noise fit needs at least two decades")
    psd = density ** 2

    # golden-section search on the exponent, the two levels by least squares at each step
    low, high = exponent_range
    ratio = (np.sqrt(5.0) - 1.0) / 2.0
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    cost_a, cost_b = _fit_at(frequency, psd, a)[2], _fit_at(frequency, psd, b)[2]
    while high - low > 1e-7:
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = _fit_at(frequency, psd, a)[2]
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = _fit_at(frequency, psd, b)[2]
    exponent = (low + high) / 2.0
    white, flicker, _ = _fit_at(frequency, psd, exponent)
    if white < 0 or flicker <= 0:
        raise ModelError(f"noise fit gave a negative term (white {white:.3g}, flicker {flicker:.3g})")
    return NoiseFit(white, flicker, exponent)


def pr_noise_psd(frequency, g, cin, temperature_c):
    """Input-referred density (V^2/Hz) of both pseudo-resistors, 4kTg each into x.

    Through the loop each side's current leaves the output as i / (g + jwCf) and the gain is
    (Cin/Cf) jwCf / (g + jwCf), so at the input it is exactly i / (w Cin) at every frequency.
    """
    kelvin = temperature_c + 273.15
    omega = 2.0 * np.pi * np.asarray(frequency, dtype=float)
    return 2.0 * 4.0 * BOLTZMANN * kelvin * g / (omega * cin) ** 2


def input_noise_psd(frequency, fit, network, temperature_c):
    """Channel input-referred power density: OTA through the divider, plus the pseudo-resistors."""
    side = network.p
    return (fit.density(frequency) * noise_gain(network) ** 2
            + pr_noise_psd(frequency, side.g, side.cin - side.cx, temperature_c))


def integrated_noise(fit, network, temperature_c, f_low, f_high):
    """RMS of input_noise_psd from f_low to f_high, in closed form."""
    if not 0 < f_low < f_high:
        raise ModelError("band must satisfy 0 < f_low < f_high")
    side = network.p
    white = fit.white * (f_high - f_low)
    if abs(fit.exponent - 1.0) < 1e-9:
        flicker = fit.flicker * np.log(f_high / f_low)
    else:
        power = 1.0 - fit.exponent
        flicker = fit.flicker * (f_high ** power - f_low ** power) / power
    ota = (white + flicker) * noise_gain(network) ** 2
    kelvin = temperature_c + 273.15
    pr = (2.0 * 4.0 * BOLTZMANN * kelvin * side.g / (2.0 * np.pi * (side.cin - side.cx)) ** 2
          * (1.0 / f_low - 1.0 / f_high))
    return float(np.sqrt(ota + pr))


# HIGH-PASS CORNER AGAINST VRES

@dataclass(frozen=True)
class PseudoResistor:
    """Differential conductance of one pseudo-resistor side against its gate line voltage."""
    vgate: np.ndarray
    conductance: np.ndarray

    def __post_init__(self):
        vgate = np.asarray(self.vgate, dtype=float)
        conductance = np.asarray(self.conductance, dtype=float)
        if vgate.ndim != 1 or vgate.shape != conductance.shape or len(vgate) < 2:
            raise ModelError("pseudo-resistor sweep needs two equal vectors")
        if np.any(np.diff(vgate) <= 0):
            raise ModelError("pseudo-resistor sweep must rise in vgate")
        if np.any(conductance <= 0) or not np.all(np.isfinite(conductance)):
            raise ModelError("pseudo-resistor conductance must be positive and finite")

    def at(self, vgate):
        """Conductance, interpolated on its logarithm, which is near linear in weak inversion."""
        if not self.vgate[0] <= vgate <= self.vgate[-1]:
            raise ModelError(f"vgate {vgate:.4g} V is outside the sweep")
        return float(np.exp(np.interp(vgate, self.vgate, np.log(self.conductance))))


def highpass_hz(g, cf):
    """First-order high-pass corner, f_HP = g / (2 pi Cf)."""
    return g / (2.0 * np.pi * cf)


# MISMATCH
# Spreads follow the PDK's own statistics: a MIM unit varies by k_mim / sqrt(area) and a MOS
# threshold by k_vt / sqrt(W L), each draw independent.

@dataclass(frozen=True)
class Spreads:
    cin_rel: float     # sigma of one side's Cin, relative
    cf_rel: float      # sigma of one side's Cf, relative
    vt_pmos: float     # sigma of one PMOS pair half's threshold, V
    vt_nmos: float     # sigma of one NMOS pair half's threshold, V
    pr_log_g: float    # sigma of ln(g) of one pseudo-resistor device, two in series a side
    ota_cm: complex = 0.0  # sigma of the OTA's cm_to_dm, real and imaginary parts


def mim_sigma(k_mim, width_um, length_um, units):
    """Relative sigma of `units` parallel MIM units of width x length (um, as etched)."""
    return k_mim / np.sqrt(width_um * length_um) / np.sqrt(units)


def vt_sigma(k_vt, area_um2):
    return k_vt / np.sqrt(area_um2)


def pair_split(dvt_pmos, dvt_nmos, slope_ut):
    """Fractional current imbalance of the halves of both pairs.

    Each output node makes its PMOS half and its NMOS half carry the same current, so both
    pairs split alike: delta = (dVt_p + dVt_n) / (2 (n_p + n_n) Ut), here with n_p = n_n.
    In weak inversion gm follows the current, so the halves' gm differ by the same fraction.
    """
    return (dvt_pmos + dvt_nmos) / (4.0 * slope_ut)


def sample(network, ota, spreads, slope_ut, rng):
    """One mismatch draw of the feedback network and of the pairs' split."""
    def side(base):
        g1, g2 = np.exp(spreads.pr_log_g * rng.standard_normal(2))
        return replace(base,
                       cin=base.cin * (1.0 + spreads.cin_rel * rng.standard_normal()),
                       cf=base.cf * (1.0 + spreads.cf_rel * rng.standard_normal()),
                       g=base.g * 2.0 / (1.0 / g1 + 1.0 / g2))
    drawn = Network(side(network.p), side(network.n), network.cxx)
    dvt_p = spreads.vt_pmos * (rng.standard_normal() - rng.standard_normal())
    dvt_n = spreads.vt_nmos * (rng.standard_normal() - rng.standard_normal())
    cm_to_dm = (spreads.ota_cm.real * rng.standard_normal()
                + 1j * spreads.ota_cm.imag * rng.standard_normal())
    return drawn, replace(ota, split=pair_split(dvt_p, dvt_n, slope_ut), cm_to_dm=cm_to_dm)


def cmrr_samples(frequency, network, ota, spreads, slope_ut, count, seed):
    """CMRR (dB) of `count` mismatch draws."""
    if count < 1:
        raise ModelError("count must be positive")
    rng = np.random.default_rng(seed)
    out = np.empty(count)
    for k in range(count):
        out[k] = cmrr_db(frequency, *sample(network, ota, spreads, slope_ut, rng))
    return out


def yield_pct(values, minimum):
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise ModelError("no samples")
    return float(100.0 * np.mean(values >= minimum))

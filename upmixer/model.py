"""Behavioural model parameters from block simulations"""

import math
from dataclasses import dataclass, fields

import numpy as np

from .measure import MeasureError, compression_point, emf_for_available_dbm

SOURCE_OHMS = 100.0
LOAD_OHMS = 50.0
OUTPUT_OHMS = 50.0
KNEE_VOLTS = 0.05
ONE_DB = 10.0 ** (-1.0 / 20.0)
FIT_TOLERANCE_DB = 3.0
FOURIER_SAMPLES = 4096


# IF low-pass

def lowpass(freqs, gain, natural, quality):
    """Magnitude of a second-order low-pass."""
    ratio = np.asarray(freqs, dtype=float) / natural
    return gain / np.sqrt((1.0 - ratio**2) ** 2 + (ratio / quality) ** 2)


def fit_lowpass(freqs, magnitudes):
    """Gain, natural frequency and Q of the second-order low-pass nearest a magnitude response.

    1/|H|^2 is a polynomial a + b f^2 + c f^4 in the response's parameters, so a weighted
    linear least-squares fit finds them without a search. The weight makes each point's
    error relative."""
    freqs = np.asarray(freqs, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if freqs.ndim != 1 or freqs.shape != magnitudes.shape:
        raise MeasureError("freqs and magnitudes must be equal-length vectors")
    if len(freqs) < 4:
        raise MeasureError(f"{len(freqs)} points are too few for a second-order fit")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(magnitudes))):
        raise MeasureError("freqs and magnitudes must be finite")
    if np.any(freqs <= 0.0) or np.any(magnitudes <= 0.0):
        raise MeasureError("freqs and magnitudes must be positive")

    # solve for a, b and c with the frequency in GHz to keep the columns near unity
    scaled = freqs / 1e9
    inverse = 1.0 / magnitudes**2
    columns = np.column_stack((np.ones_like(scaled), scaled**2, scaled**4)) / inverse[:, None]
    (a, b, c), *_ = np.linalg.lstsq(columns, np.ones_like(scaled), rcond=None)
    if not (a > 0.0 and c > 0.0):
        raise MeasureError(f"the response is no second-order low-pass (a {a:.3g}, c {c:.3g})")

    # back to gain, natural frequency and Q
    natural = (a / c) ** 0.25
    damping = natural**2 * b / a + 2.0
    if not damping > 0.0:
        raise MeasureError(f"the response has no real Q (1/Q^2 = {damping:.3g})")
    fitted = (1.0 / math.sqrt(a), natural * 1e9, 1.0 / math.sqrt(damping))

    # refuse a response that the low-pass can't follow
    error = fit_error_db(freqs, magnitudes, *fitted)
    if error > FIT_TOLERANCE_DB:
        raise MeasureError(f"the response is no second-order low-pass ({error:.2f} dB off the fit)")
    return fitted


def fit_error_db(freqs, magnitudes, gain, natural, quality):
    """Largest magnitude error of a fitted low-pass, in dB."""
    fitted = lowpass(freqs, gain, natural, quality)
    return float(np.max(np.abs(20.0 * np.log10(np.asarray(magnitudes, dtype=float) / fitted))))


def port_resistance(ratio, source_ohms=SOURCE_OHMS):
    """Port resistance that divides a source's EMF to the given share."""
    if not 0.0 < ratio < 1.0:
        raise MeasureError(f"port voltage must be a share of the EMF between 0 and 1, got {ratio:.4g}")
    return source_ohms * ratio / (1.0 - ratio)


# Describing functions

def fundamental(shape, amplitude, samples=FOURIER_SAMPLES):
    """First sine coefficient of shape(amplitude * sin(theta))."""
    if not amplitude > 0.0:
        raise MeasureError(f"amplitude must be positive, got {amplitude}")
    theta = 2.0 * np.pi * np.arange(samples) / samples
    return float(2.0 / samples * np.sum(shape(amplitude * np.sin(theta)) * np.sin(theta)))


def switch_fundamental(amplitude, knee=KNEE_VOLTS):
    """Fundamental of the tanh LO switch for an LO of the given peak voltage."""
    return fundamental(lambda volts: np.tanh(volts / knee), amplitude)


def tanh_fundamental(amplitude, saturation):
    """Fundamental of saturation * tanh(x / saturation) for a sine of the given amplitude."""
    return saturation * fundamental(lambda volts: np.tanh(volts / saturation), amplitude)


def one_db_drive():
    """Sine amplitude, over the saturation voltage, at which a tanh has compressed by 1 dB."""
    low, high = 0.01, 10.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tanh_fundamental(middle, 1.0) / middle > ONE_DB:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Model parameters

@dataclass
class Card:
    r_if: float
    v_ifcm: float
    h_if: float
    f_if: float
    q_if: float
    g_lp: float
    vsat_lp: float
    g_hl: float
    vsat_hl: float
    r_lo: float
    v_knee: float
    leak_lp: float
    leak_hl: float
    r_out: float
    r_iref: float
    i_lp: float
    i_hl: float

    def model_line(self, name="mixer"):
        values = " ".join(f"{field.name}={getattr(self, field.name):.6g}" for field in fields(self))
        return f".model {name} upmixer_va {values}\n"

    def items(self):
        return [(field.name, getattr(self, field.name)) for field in fields(self)]

    def lowpass(self):
        """Gain, natural frequency and Q from the source EMF to the gm bases."""
        return self.h_if * self.r_if / (self.r_if + SOURCE_OHMS), self.f_if, self.q_if


@dataclass
class NetworkRun:
    """IF network response: gm base voltage over source EMF, and the port's share of the EMF."""
    freqs: np.ndarray
    base_over_emf: np.ndarray
    port_share: float


@dataclass
class ModeRun:
    """One mode's gain and compression steps at one IF frequency, and its LO leak."""
    if_freq: float
    drive_dbm: np.ndarray
    output_dbm: np.ndarray
    lo_emf: float
    lo_port: float
    leak: float
    supply_amps: float
    iref_volts: float
    if_common_volts: float


def base_amplitude(network, emf, freq):
    """gm base voltage for an IF EMF, from the fitted low-pass."""
    gain, natural, quality = network
    return emf * float(lowpass(freq, gain, natural, quality))


def emf_from_dbm(dbm):
    return emf_for_available_dbm(dbm, SOURCE_OHMS)


def fit_mode(network, run, knee=KNEE_VOLTS):
    """Conversion coefficient, saturation and leak of one mode.

    The small-signal step sets the coefficient, so the model's gain equals the
    transistors' at the fit frequency. The saturation puts the tanh's 1 dB point at
    the transistors' input P1dB."""
    # LO port and switch drive
    r_lo = port_resistance(run.lo_port / run.lo_emf)
    lo_volts = run.lo_emf * r_lo / (r_lo + SOURCE_OHMS)
    switch = switch_fundamental(lo_volts, knee)

    # tanh saturation at the measured compression point
    drive, output = np.asarray(run.drive_dbm, dtype=float), np.asarray(run.output_dbm, dtype=float)
    ip1db, _ = compression_point(drive, output, small_signal_points=1)
    saturation = base_amplitude(network, emf_from_dbm(ip1db), run.if_freq) / one_db_drive()

    # conversion coefficient from the lowest drive, through the tanh at that drive
    base = base_amplitude(network, emf_from_dbm(drive[0]), run.if_freq)
    sideband = math.sqrt(2.0 * LOAD_OHMS * 1e-3 * 10.0 ** (output[0] / 10.0))
    divider = LOAD_OHMS / (LOAD_OHMS + OUTPUT_OHMS)
    coefficient = 2.0 * sideband / (tanh_fundamental(base, saturation) * switch * divider)

    # LO feedthrough per volt at the LO port
    leak = run.leak / (divider * lo_volts)
    return {"g": coefficient, "vsat": saturation, "r_lo": r_lo, "leak": leak}


def model_output_dbm(card, mode, drive_dbm, freq, knee=KNEE_VOLTS, lo_emf=None):
    """Sideband power that the model gives for a drive, from its describing functions."""
    gain, saturation = (card.g_lp, card.vsat_lp) if mode == "lp" else (card.g_hl, card.vsat_hl)
    network = card.lowpass()
    lo_volts = lo_emf * card.r_lo / (card.r_lo + SOURCE_OHMS)
    switch = switch_fundamental(lo_volts, knee)
    divider = LOAD_OHMS / (LOAD_OHMS + card.r_out)
    powers = []
    for dbm in np.atleast_1d(drive_dbm):
        base = base_amplitude(network, emf_from_dbm(dbm), freq)
        sideband = gain * tanh_fundamental(base, saturation) * switch / 2.0 * divider
        powers.append(10.0 * math.log10(sideband**2 / (2.0 * LOAD_OHMS) / 1e-3))
    return np.array(powers)


def fit_filter(network_run):
    """The IF port's termination and low-pass as model parameters, and the fitted low-pass."""
    network = fit_lowpass(network_run.freqs, np.abs(network_run.base_over_emf))
    gain, natural, quality = network
    r_if = port_resistance(network_run.port_share)
    return {"r_if": r_if, "h_if": gain * (r_if + SOURCE_OHMS) / r_if, "f_if": natural, "q_if": quality}, network


def fit(network_run, modes, knee=KNEE_VOLTS):
    """Every model parameter from the network run and both modes' runs."""
    port, network = fit_filter(network_run)

    fitted = {mode: fit_mode(network, run, knee) for mode, run in modes.items()}
    lp, hl = modes["lp"], modes["hl"]
    return Card(
        **port, v_ifcm=0.5 * (lp.if_common_volts + hl.if_common_volts),
        g_lp=fitted["lp"]["g"], vsat_lp=fitted["lp"]["vsat"],
        g_hl=fitted["hl"]["g"], vsat_hl=fitted["hl"]["vsat"],
        r_lo=0.5 * (fitted["lp"]["r_lo"] + fitted["hl"]["r_lo"]), v_knee=knee,
        leak_lp=fitted["lp"]["leak"], leak_hl=fitted["hl"]["leak"],
        r_out=OUTPUT_OHMS,
        r_iref=0.5 * (lp.iref_volts + hl.iref_volts) / 100e-6,
        i_lp=lp.supply_amps, i_hl=hl.supply_amps,
    )

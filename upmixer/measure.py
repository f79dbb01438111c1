"""Spectral and compression measurements"""

import math
from pathlib import Path

import numpy as np

MIN_ROWS = 5
PERIOD_TOLERANCE = 1e-6
FREQUENCY_TOLERANCE = 1e-9


class MeasureError(ValueError):
    pass


# Waveform files

def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # check the header
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: header must start with 'time', found {names[0]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name (wr_singlescale not set?)")

    # parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")

    # drop repeated breakpoints
    keep = np.ones(len(data), dtype=bool)
    keep[1:] = np.diff(data[:, 0]) != 0.0
    data = data[keep]
    if len(data) < MIN_ROWS:
        raise MeasureError(f"{path}: only {len(data)} time points")
    if np.any(np.diff(data[:, 0]) <= 0.0):
        raise MeasureError(f"{path}: time is not increasing")

    return {name: data[:, column] for column, name in enumerate(names)}


# Tones

def tone(time, values, freq, start, stop, points_per_period=64, samples=None):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be equal-length vectors")
    if not (freq > 0 and stop > start):
        raise MeasureError(f"bad tone request: freq {freq}, window {start} to {stop}")

    # refuse a window off the data
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")

    # refuse a tone off the bin grid
    periods = freq * (stop - start)
    cycles = round(periods)
    if cycles < 1 or abs(periods - cycles) > PERIOD_TOLERANCE * periods:
        raise MeasureError(f"window holds {periods:.6g} periods of {freq:.6g} Hz, not a whole number")

    # resample at least as finely as the simulator
    if samples is None:
        inside = np.count_nonzero((time >= start) & (time <= stop))
        samples = max(math.ceil(periods * points_per_period), inside)
    grid = start + (stop - start) * np.arange(samples) / samples
    resampled = np.interp(grid, time, values)

    # take the exact-bin DFT against absolute time
    return complex(2.0 / samples * np.sum(resampled * np.exp(-2j * np.pi * freq * grid)))


def watts_to_dbm(watts):
    return 10.0 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def tone_power_dbm(time, values, freq, start, stop, load_ohms=50.0):
    if not load_ohms > 0:
        raise MeasureError(f"load must be positive, got {load_ohms}")
    amplitude = abs(tone(time, values, freq, start, stop))
    return watts_to_dbm(amplitude**2 / (2.0 * load_ohms))


def available_power_dbm(emf_peak, source_ohms):
    if not source_ohms > 0:
        raise MeasureError(f"source resistance must be positive, got {source_ohms}")
    return watts_to_dbm(emf_peak**2 / (8.0 * source_ohms))


def emf_for_available_dbm(dbm, source_ohms):
    if not source_ohms > 0:
        raise MeasureError(f"source resistance must be positive, got {source_ohms}")
    return math.sqrt(8.0 * source_ohms * 1e-3 * 10.0 ** (dbm / 10.0))


def conversion_gain_db(output_dbm, available_input_dbm):
    try:
        output_dbm = float(output_dbm)
        available_input_dbm = float(available_input_dbm)
    except (TypeError, ValueError):
        raise MeasureError("powers must be numbers") from None
    if not (math.isfinite(output_dbm) and math.isfinite(available_input_dbm)):
        raise MeasureError(f"power not finite: output {output_dbm}, input {available_input_dbm}")
    return output_dbm - available_input_dbm


# Frequency responses

def _response(freqs, gains_db):
    freqs = np.asarray(freqs, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if freqs.ndim != 1 or freqs.shape != gains_db.shape:
        raise MeasureError("freqs and gains must be equal-length vectors")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gains_db))):
        raise MeasureError("freqs and gains must be finite")
    if np.any(np.diff(freqs) <= 0.0):
        raise MeasureError("freqs must be strictly increasing")
    return freqs, gains_db


def _band(freqs, gains_db, low, high):
    freqs, gains_db = _response(freqs, gains_db)
    inside = (freqs >= low * (1 - FREQUENCY_TOLERANCE)) & (freqs <= high * (1 + FREQUENCY_TOLERANCE))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {low:.4g} to {high:.4g} Hz")
    return gains_db[inside]


def flatness_db(freqs, gains_db, low, high):
    gains = _band(freqs, gains_db, low, high)
    return float(gains.max() - gains.min())


def largest_rise_db(freqs, gains_db, low, high):
    gains = _band(freqs, gains_db, low, high)
    lowest_before = np.minimum.accumulate(gains)
    return float(max(0.0, np.max(gains[1:] - lowest_before[:-1])))


def rejection_db(freqs, gains_db, reference, other):
    freqs, gains_db = _response(freqs, gains_db)

    # find each frequency in the sweep
    def gain_at(freq):
        match = np.flatnonzero(np.isclose(freqs, freq, rtol=FREQUENCY_TOLERANCE, atol=0.0))
        if len(match) != 1:
            raise MeasureError(f"{freq:.6g} Hz is not in the sweep")
        return gains_db[match[0]]

    return float(gain_at(reference) - gain_at(other))


# Compression

def compression_point(input_dbm, output_dbm, small_signal_points=3):
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.shape != output_dbm.shape:
        raise MeasureError("input and output must be equal-length vectors")
    if small_signal_points < 1 or len(input_dbm) < small_signal_points + 1:
        raise MeasureError(f"{len(input_dbm)} drive levels are too few")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise MeasureError("powers must be finite")
    if np.any(np.diff(input_dbm) <= 0.0):
        raise MeasureError("drive must be strictly increasing")

    gain = output_dbm - input_dbm
    small_signal = gain[:small_signal_points].mean()
    drop = small_signal - gain

    # find the first step past 1 dB
    past = np.flatnonzero(drop >= 1.0)
    if len(past) == 0:
        raise MeasureError(f"no 1 dB compression up to {input_dbm[-1]:.2f} dBm drive")
    step = past[0]
    if step == 0:
        raise MeasureError("gain at the lowest drive is already 1 dB below small signal")

    # interpolate between the neighbouring steps
    fraction = (1.0 - drop[step - 1]) / (drop[step] - drop[step - 1])
    ip1db = input_dbm[step - 1] + fraction * (input_dbm[step] - input_dbm[step - 1])
    return float(ip1db), float(ip1db + small_signal - 1.0)


# Two-tone intercept

def oip3_dbm(wanted_dbm, products_dbm):
    """Output third-order intercept from the weaker wanted tone and the stronger product."""
    values = [*wanted_dbm, *products_dbm]
    if len(wanted_dbm) != 2 or len(products_dbm) != 2:
        raise MeasureError("two wanted tones and two third-order products are needed")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"powers must be finite numbers, got {values}")
    output, product = min(wanted_dbm), max(products_dbm)
    if product >= output:
        raise MeasureError(f"product {product:.2f} dBm is not below the wanted tone {output:.2f} dBm")
    return output + (output - product) / 2.0


# Device stress

def largest_vce(columns, pairs):
    if not pairs:
        raise MeasureError("no transistors given")
    best_value, best_name = -math.inf, None
    for name, (collector, emitter) in pairs.items():
        for column in (collector, emitter):
            if column not in columns:
                raise MeasureError(f"{name}: column {column!r} not in the waveforms")
        value = float(np.max(np.asarray(columns[collector]) - np.asarray(columns[emitter])))
        if value > best_value:
            best_value, best_name = value, name
    return best_value, best_name


# Sidebands

def sidebands_dbm(time, values, lo_freq, if_freq, start, stop, load_ohms=50.0):
    """Upper and lower sideband power at the load."""
    if not (0 < if_freq < lo_freq):
        raise MeasureError(f"IF {if_freq:.6g} Hz must lie between zero and the LO {lo_freq:.6g} Hz")
    upper = tone_power_dbm(time, values, lo_freq + if_freq, start, stop, load_ohms)
    lower = tone_power_dbm(time, values, lo_freq - if_freq, start, stop, load_ohms)
    return upper, lower


def image_rejection_db(upper_dbm, lower_dbm):
    """Wanted upper sideband over the lower sideband; negative when the lower one is selected."""
    values = (upper_dbm, lower_dbm)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"sideband powers must be finite numbers, got {values}")
    return float(upper_dbm - lower_dbm)


# LO phasor and trim search

def lo_phasor(time, values, source, freq, start, stop):
    """Output tone as a complex peak amplitude, with the source's own phase as zero."""
    reference = tone(time, source, freq, start, stop)
    if abs(reference) == 0.0:
        raise MeasureError(f"the source has no tone at {freq:.6g} Hz")
    return tone(time, values, freq, start, stop) * abs(reference) / reference


def trim_matrix(middle, step_i, step_q, codes_i, codes_q):
    """The phasor moved per code on each axis, as the columns of a real 2 x 2 matrix."""
    if codes_i == 0 or codes_q == 0:
        raise MeasureError("each axis needs a step of at least one code")
    columns = [(step_i - middle) / codes_i, (step_q - middle) / codes_q]
    matrix = np.array([[column.real for column in columns], [column.imag for column in columns]])
    if not np.all(np.isfinite(matrix)):
        raise MeasureError("trim phasors must be finite")

    # refuse axes that are parallel or dead
    scale = np.linalg.norm(matrix[:, 0]) * np.linalg.norm(matrix[:, 1])
    if scale == 0.0 or abs(np.linalg.det(matrix)) < 0.05 * scale:
        raise MeasureError("the two trim axes are parallel or do not move the phasor")
    return matrix


def trim_offset(matrix, phasor):
    """Code offsets on the I and Q axes that cancel the phasor, by the linear model."""
    if not np.isfinite(complex(phasor)):
        raise MeasureError("phasor must be finite")
    offset = np.linalg.solve(matrix, -np.array([phasor.real, phasor.imag]))
    return float(offset[0]), float(offset[1])


def trim_codes(codes, offset, lowest=0, highest=255):
    """Codes moved by an offset, rounded and held to the DAC's range."""
    return tuple(int(min(highest, max(lowest, round(code + step)))) for code, step in zip(codes, offset, strict=True))

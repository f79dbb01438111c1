"""Model fit and agreement benches"""

import os
import sys
from pathlib import Path

import numpy as np

from . import benches, decks, measure, model, post

MODES = post.MODES
WORKERS = 3

# deck outputs
TONE_OUTPUT = "tones.txt"
NETWORK_OUTPUT = "network.txt"
GRID_OUTPUT = "grid.txt"

# fit: IF network by AC, gain and compression at 1 GHz IF, LO leak with the IF silent
FIT_FREQ = 1.0e9
FIT_LEVELS = {0: (-30, -13, -11, -9, -7), 1: (-30, -9, -7, -5, -3)}
NETWORK_BAND = (0.1e9, 4e9)

# comparison at IF frequencies that the fit leaves out
COMPARE_FREQS = (0.5e9, 1.25e9, 2.5e9)
COMPARE_DBM = -30
COMPARE_RUNS = {"0g5_2g5": (0.5e9, 2.5e9), "1g25": (1.25e9,)}
EXCLUDED_SHARE = 0.05

# settled windows, whole periods of every tone, sideband and the LO
LONG_WINDOW = (0.8e-9, 2.8e-9)
SHORT_WINDOW = post.SHORT_WINDOW
FIT_WINDOW = (0.8e-9, 1.8e-9)
EDGE_WINDOW = post.COMPRESSION_WINDOW

# model compression at 1.25 GHz IF, in even steps
MODEL_LEVELS = tuple(range(-30, 3))

# model IF response on the 50 MHz grid, 3.75 GHz alone
GRID_DBM = -50
GRID_TONES = tuple(step * post.GRID for step in range(1, 81))
GRID_APART = 3.75e9


def newman_phase(number, count):
    """Newman's phases keep a multitone's crest low."""
    return 180.0 * number**2 / count % 360


def tag(freq):
    return f"{freq / 1e9:g}".replace(".", "g") if freq % 1e9 else f"{freq / 1e9:g}g"


def if_sources(tones, emf=None):
    """IF tones in series between ifa and ifb, each with its EMF for the given available power,
    or with the deck expression `emf` in place of every EMF."""
    if not tones:
        return "VIF ifa ifb 0\n"
    lines = []
    for number, (freq, dbm, phase) in enumerate(tones):
        plus = "ifa" if number == 0 else f"ifs{number}"
        minus = "ifb" if number == len(tones) - 1 else f"ifs{number + 1}"
        amplitude = emf if emf is not None else f"{model.emf_from_dbm(dbm):.6g}"
        lines.append(f"VIF{number} {plus} {minus} SIN(0 {amplitude} {freq:.6g} 0 0 {phase:.4g})")
    return "\n".join(lines) + "\n"


def grid_sources():
    """The IF sources of benches/model_filter_grid.sp: the grid less the tone apart, in Newman's
    phases of the whole grid, each at the deck's EMF."""
    count = len(GRID_TONES)
    tones = [(freq, GRID_DBM, newman_phase(number, count)) for number, freq in enumerate(GRID_TONES) if freq != GRID_APART]
    return if_sources(tones, emf="{emf}")


# Deck parameters

def tone_params(tones, sources):
    """Frequency and EMF of each IF source in series, a source left over at zero EMF."""
    if len(tones) > sources:
        raise ValueError(f"{len(tones)} tones for {sources} sources")
    params = {}
    for number in range(1, sources + 1):
        freq, dbm = tones[number - 1] if number <= len(tones) else (FIT_FREQ, None)
        params[f"freq{number}"] = freq
        params[f"emf{number}"] = 0.0 if dbm is None else model.emf_from_dbm(dbm)
    return params


def card_params(card):
    """The card as deck parameters, in the digits of its .model line so that every run uses the card on record."""
    return {name: float(f"{value:.6g}") for name, value in card.items()}


def tone_run(name, mode, tones, stop, card=None):
    """A tone run on the transistors or, given a card, on the compiled model.

    The transistors take a deck with one source for one tone or none, because a second source
    in series, even at zero EMF, costs them about a fifth more CPU time."""
    if card is not None:
        deck, params = "model_compiled_tones", tone_params(tones, 2) | card_params(card)
    elif len(tones) <= 1:
        deck, params = "model_one_tone", tone_params(tones, 1)
    else:
        deck, params = "model_two_tones", tone_params(tones, 2)
    return name, decks.copy(deck, mode_high=mode, stop=stop, **params), [TONE_OUTPUT]


# Runs

def run_all(folder, runs):
    """Every run, as (name, deck text, outputs), in its own folder, a few at a time."""
    benches.run_all(folder, runs, WORKERS)


def read_network(path):
    """AC response columns written by wrdata, as frequency, base and port."""
    print(f"reading {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "base", "port"]:
        raise measure.MeasureError(f"{path}: header is not 'frequency base port'")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise measure.MeasureError(f"{path}: non-numeric field") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected at least 10 rows of three finite numbers")
    return data[:, 0], data[:, 1], data[:, 2]


# Fit

def network_runs():
    return [(f"network_mode{mode}", decks.copy("model_network", mode_high=mode), [NETWORK_OUTPUT]) for mode in MODES]


def network_run(folder):
    """Both modes' IF network responses, averaged, off the comparison frequencies."""
    responses = [read_network(folder / f"network_mode{mode}" / NETWORK_OUTPUT) for mode in MODES]
    freqs = responses[0][0]
    if any(len(response[0]) != len(freqs) or np.any(response[0] != freqs) for response in responses):
        raise measure.MeasureError("the two modes' AC sweeps differ in frequency")
    base = np.mean([response[1] for response in responses], axis=0)
    port = np.mean([response[2] for response in responses], axis=0)
    for mode, response in zip(MODES.values(), responses):
        spread = np.max(np.abs(20 * np.log10(response[1] / base)))
        print(f"network: {mode} response within {spread:.3f} dB of the two modes' mean")

    # leave the comparison frequencies out
    used = (freqs >= NETWORK_BAND[0]) & (freqs <= NETWORK_BAND[1])
    for freq in COMPARE_FREQS:
        used &= np.abs(freqs / freq - 1) > EXCLUDED_SHARE
    return model.NetworkRun(freqs[used], base[used], float(port[0]))


def report_filter(run, card):
    """The low-pass fit's points and largest error."""
    gain, natural, quality = card.lowpass()
    error = model.fit_error_db(run.freqs, run.base_over_emf, gain, natural, quality)
    print(f"network: {len(run.freqs)} points from {run.freqs[0] / 1e9:.3g} to {run.freqs[-1] / 1e9:.3g} GHz, "
          f"gain {gain:.4f}, {natural / 1e9:.4f} GHz, Q {quality:.4f}, largest error {error:.3f} dB")
    post.report("fit_network_error_db", error)


def tone_columns(path):
    print(f"reading {path.name}")
    return measure.read_waveforms(path)


def amplitude(columns, positive, negative, freq, window):
    values = columns[positive] - (columns[negative] if negative else 0.0)
    return abs(measure.tone(columns["time"], values, freq, *window))


def gain_runs(mode):
    runs = [tone_run(f"leak_mode{mode}", mode, [], post.ISOLATION_STOP)]
    runs += [tone_run(f"gain_mode{mode}_{level}", mode, [(FIT_FREQ, level)], FIT_WINDOW[1]) for level in FIT_LEVELS[mode]]
    return runs


def read_mode(folder, mode):
    """One mode's gain steps, LO leak, supply current and IREF voltage."""
    leak = tone_columns(folder / f"leak_mode{mode}" / TONE_OUTPUT)
    steps = []
    for level in FIT_LEVELS[mode]:
        columns = tone_columns(folder / f"gain_mode{mode}_{level}" / TONE_OUTPUT)
        steps.append((post.source_dbm(columns, "v(ifa)", "v(ifb)", FIT_FREQ, FIT_WINDOW),
                      post.output_dbm(columns, post.LO_FREQ + FIT_FREQ, FIT_WINDOW), columns))
    steps.sort(key=lambda step: step[0])
    for drive, output, _ in steps:
        print(f"{MODES[mode]}: in {drive:7.2f} dBm  out {output:7.2f} dBm  gain {output - drive:6.2f} dB")
    small = steps[0][2]
    return model.ModeRun(
        if_freq=FIT_FREQ,
        drive_dbm=np.array([step[0] for step in steps]),
        output_dbm=np.array([step[1] for step in steps]),
        lo_emf=amplitude(leak, "v(lopa)", "v(lona)", post.LO_FREQ, post.ISOLATION_WINDOW),
        lo_port=amplitude(leak, "v(lop)", "v(lon)", post.LO_FREQ, post.ISOLATION_WINDOW),
        leak=amplitude(leak, "v(rfout)", None, post.LO_FREQ, post.ISOLATION_WINDOW),
        supply_amps=-post.window_mean(small["time"], small["i(vcc)"], *FIT_WINDOW),
        iref_volts=post.window_mean(small["time"], small["v(iref)"], *FIT_WINDOW),
        if_common_volts=post.window_mean(small["time"], (small["v(ifp)"] + small["v(ifn)"]) / 2, *FIT_WINDOW),
    )


# Comparison

def compare_runs(card=None):
    label = "transistors" if card is None else "model"
    runs = []
    for mode in MODES:
        for name, freqs in COMPARE_RUNS.items():
            stop = LONG_WINDOW[1] if name != "1g25" else EDGE_WINDOW[1]
            runs.append(tone_run(f"{label}_{name}_mode{mode}", mode, [(freq, COMPARE_DBM) for freq in freqs], stop, card))
    return runs


def compare_gains(folder, label):
    """Conversion gain of each mode at every comparison frequency."""
    gains = {}
    for mode in MODES:
        for name, freqs in COMPARE_RUNS.items():
            columns = tone_columns(folder / f"{label}_{name}_mode{mode}" / TONE_OUTPUT)
            window = EDGE_WINDOW if name == "1g25" else LONG_WINDOW
            for freq in freqs:
                gains[MODES[mode], freq] = post.gain_db(columns, freq, window)
    return gains


# Model figures

def model_compression_runs(card):
    """One process a mode, which steps the drive over MODEL_LEVELS."""
    levels = {"pif_first": MODEL_LEVELS[0], "pif_last": MODEL_LEVELS[-1], "pif_step": MODEL_LEVELS[1] - MODEL_LEVELS[0]}
    outputs = [f"compression_{level}.txt" for level in MODEL_LEVELS]
    return [(f"model_compression_mode{mode}",
             decks.copy("model_sweep", mode_high=mode, stop=SHORT_WINDOW[1], freq=post.IF_FREQ, **levels, **card_params(card)),
             outputs) for mode in MODES]


def compression_curve(paths):
    """Drive and output of 1.25 GHz steps in order of drive, and their compression point."""
    drives, outputs = [], []
    for path in paths:
        columns = measure.read_waveforms(path)
        drives.append(post.source_dbm(columns, "v(ifa)", "v(ifb)", post.IF_FREQ, SHORT_WINDOW))
        outputs.append(post.output_dbm(columns, post.RF_FREQ, SHORT_WINDOW))
    order = np.argsort(drives)
    drives, outputs = np.array(drives)[order], np.array(outputs)[order]
    return drives, outputs, measure.compression_point(drives, outputs, small_signal_points=1)


def model_compression(folder):
    figures = {}
    for mode in MODES:
        paths = [folder / f"model_compression_mode{mode}" / f"compression_{level}.txt" for level in MODEL_LEVELS]
        _, _, (_, op1db) = compression_curve(paths)
        figures[f"op1db_{MODES[mode]}_dbm"] = op1db
    figures["op1db_step_db"] = figures["op1db_hl_dbm"] - figures["op1db_lp_dbm"]
    return figures


def print_card(card, folder):
    """The fitted parameters, printed and kept beside the runs as a model card."""
    (folder / "model_card.spice").write_text(f"* fitted at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n" + card.model_line())
    scale = {"f_if": (1e-9, "ghz"), "vsat_lp": (1e3, "mv"), "vsat_hl": (1e3, "mv"), "v_knee": (1e3, "mv"), "v_ifcm": (1.0, "v"),
             "i_lp": (1e3, "ma"), "i_hl": (1e3, "ma"), "r_iref": (1e-3, "kohm")}
    for name, value in card.items():
        factor, unit = scale.get(name, (1.0, ""))
        post.report(f"fit_{name}" + (f"_{unit}" if unit else ""), value * factor)


def model_bench(folder):
    # transistor runs for the fit and the comparison
    runs = network_runs()
    for mode in MODES:
        runs += gain_runs(mode)
    runs += compare_runs()
    run_all(folder, runs)

    # fit
    network = network_run(folder)
    modes = {MODES[mode]: read_mode(folder, mode) for mode in MODES}
    card = model.fit(network, modes)
    report_filter(network, card)
    print_card(card, folder)

    # the compiled model in the same conditions
    run_all(folder, compare_runs(card) + model_compression_runs(card))
    transistors, behaviour = compare_gains(folder, "transistors"), compare_gains(folder, "model")
    figures = {}
    for (mode, freq), gain in transistors.items():
        difference = behaviour[mode, freq] - gain
        print(f"{mode}: {freq / 1e9:5.2f} GHz  transistors {gain:7.3f} dB  model {behaviour[mode, freq]:7.3f} dB  difference {difference:+.3f} dB")
        figures[f"cg_transistors_{mode}_{tag(freq)}_db"] = gain
        figures[f"cg_model_{mode}_{tag(freq)}_db"] = behaviour[mode, freq]
    figures["cg_error_db"] = max(abs(behaviour[key] - transistors[key]) for key in transistors)

    # the model's own figures
    figures["cg_lp_db"] = behaviour["lp", post.IF_FREQ]
    figures["cg_hl_db"] = behaviour["hl", post.IF_FREQ]
    figures |= model_compression(folder)
    for name, value in figures.items():
        post.report(name, value)


def filter_bench(folder):
    """The model's IF response with only its low-pass fitted, since the rows are gain ratios."""
    run_all(folder, network_runs())
    network = network_run(folder)
    port, _ = model.fit_filter(network)
    card = model.Card(**port, v_ifcm=1.0, g_lp=1.0, vsat_lp=10.0, g_hl=1.0, vsat_hl=10.0, r_lo=100.0, v_knee=model.KNEE_VOLTS,
                      leak_lp=0.0, leak_hl=0.0, r_out=model.OUTPUT_OHMS, r_iref=9e3, i_lp=0.0, i_hl=0.0)
    report_filter(network, card)
    post.report("fit_f_if_ghz", card.f_if / 1e9)
    post.report("fit_q_if", card.q_if)

    # the 50 MHz grid with 3.75 GHz apart
    grid = decks.copy("model_filter_grid", stop=post.GRID_WINDOW[1], emf=model.emf_from_dbm(GRID_DBM), **card_params(card))
    run_all(folder, [("model_grid", grid, [GRID_OUTPUT]), tone_run("model_3g75", 0, [(GRID_APART, GRID_DBM)], SHORT_WINDOW[1], card)])

    # rows as the transistor IF response reads them
    columns = tone_columns(folder / "model_grid" / GRID_OUTPUT)
    freqs = np.array([freq for freq in GRID_TONES if freq != GRID_APART])
    gains = np.array([post.gain_db(columns, freq, post.GRID_WINDOW) for freq in freqs])
    third_gain = post.gain_db(tone_columns(folder / "model_3g75" / TONE_OUTPUT), GRID_APART, SHORT_WINDOW)
    at_band_edge = gains[np.isclose(freqs, post.BAND[1])][0]
    figures = {
        "flatness_db": measure.flatness_db(freqs, gains, *post.BAND),
        "rise_db": measure.largest_rise_db(freqs, gains, *post.BAND),
        "reject_2g5_db": measure.rejection_db(freqs, gains, post.BAND[1], post.REJECT[0]),
        "reject_3g75_db": at_band_edge - third_gain,
    }
    for name, value in figures.items():
        post.report(name, value)


BENCHES = {"model": model_bench, "model_filter": filter_bench}


def main(argv):
    # print the grid deck's source lines, which the deck holds as written
    if argv[1:] == ["grid_sources"]:
        print(grid_sources(), end="")
        return
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m upmixer.modelbench {{{'|'.join(BENCHES)}|grid_sources}}")
    BENCHES[argv[1]](Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    main(sys.argv)

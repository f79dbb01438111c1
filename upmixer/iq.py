"""I/Q benches, one ngspice process a run, side by side"""

import os
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, post, steps
from .benches import run_all

MIDDLE = (128, 128)
FULL_SCALE = {"plus": (255, 255), "minus": (0, 0)}
WINDOW = post.SHORT_WINDOW
LO_WINDOW = post.LO_WINDOW

# quad bases of each channel, top-cell nets
DRIVE = {"i": ("v(xdut.ilp)", "v(xdut.iln)"), "q": ("v(xdut.qlp)", "v(xdut.qln)")}

# IF drive grid in dBm at each port, past input P1dB + 3 dB in each mode at every corner, and
# the input P1dB of each corner where the step search starts (the typical one elsewhere)
COMPRESSION_LEVELS = {
    0: (-30, -13, -11, -10, -9, -8, -7, -6),
    1: (-30, -10, -8, -7, -6, -5, -4, -3, -2),
}
COMPRESSION_GUESS = {"tt": {0: -11.4, 1: -7.9}, "slow": {0: -12.6, 1: -8.7}, "fast": {0: -10.2, 1: -6.9}}


# Straight to gmin stepping: a first plain Newton solve can leave the npn13G2 self-heating at NaN
# and then every homotopy fails. Where gmin steps of ten fail as well, the run goes again with
# steps of two, which is slower but found every such operating point (design notes).
HOMOTOPY = ".option noopiter"
FALLBACK_HOMOTOPY = ".option noopiter gminfactor=2"


def slower_homotopy(text):
    if HOMOTOPY + "\n" not in text:
        raise ValueError("the deck has no homotopy option to replace")
    return text.replace(HOMOTOPY + "\n", FALLBACK_HOMOTOPY + "\n", 1)


def run(folder, runs):
    """Every run side by side, each again with the slower homotopy if it found no operating point."""
    run_all(folder, runs, fallback=slower_homotopy)


def copy(deck, name, output, **params):
    """A run of benches/DECK.sp as (folder name, deck text, outputs)."""
    return name, decks.copy(deck, **params), [output]


def code_tag(codes):
    return f"{codes[0]}_{codes[1]}"


def is_sample():
    """A mismatch sample, whose header loads the kit's mismatch libraries."""
    return "_mismatch" in Path(os.environ["SIGNOFF_HEADER"]).read_text()


# Conversion

CONVERSION_OUTPUT = "conversion.txt"


def conversion_name(mode, codes):
    return f"conversion_mode{mode}_{code_tag(codes)}"


def conversion_runs(full_scale):
    """One process a mode and code pair."""
    codes = [MIDDLE, *FULL_SCALE.values()] if full_scale else [MIDDLE]
    return [copy("iq_conversion", conversion_name(mode, pair), CONVERSION_OUTPUT, mode_high=mode, ti=pair[0], tq=pair[1])
            for mode in post.MODES for pair in codes]


def conversion_file(folder, mode, codes):
    return folder / conversion_name(mode, codes) / CONVERSION_OUTPUT


def conversion_figures(columns):
    time = columns["time"]
    available = post.source_dbm(columns, "v(ifia)", "v(ifib)", post.IF_FREQ, WINDOW)
    upper, lower = measure.sidebands_dbm(time, columns["v(rfout)"], post.LO_FREQ, post.IF_FREQ, *WINDOW, post.LOAD_OHMS)
    drive = {channel: measure.tone(time, columns[plus] - columns[minus], post.LO_FREQ, *WINDOW) for channel, (plus, minus) in DRIVE.items()}
    supply = -columns["i(vcc)"] * columns["v(vcc)"] - columns["i(vddd)"] * columns["v(vddd)"]
    return {
        "usb_db": measure.conversion_gain_db(upper, available),
        "lsb_db": measure.conversion_gain_db(lower, available),
        "image_db": measure.image_rejection_db(upper, lower),
        "drive_i_v": abs(drive["i"]),
        "drive_q_v": abs(drive["q"]),
        "split_ratio_db": 20 * np.log10(abs(drive["i"] / drive["q"])),
        "split_phase_deg": float(np.angle(drive["i"] / drive["q"], deg=True)),
        "power_mw": 1e3 * post.window_mean(time, supply, *WINDOW),
    }


def conversion(folder):
    full_scale = os.environ.get("SIGNOFF_CORNER") == "tt" and not is_sample()
    run(folder, conversion_runs(full_scale))

    figures = {}
    for number, mode in post.MODES.items():
        middle = conversion_figures(post.read_with_ground(conversion_file(folder, number, MIDDLE)))
        print(f"{mode}: upper {middle['usb_db']:.2f} dB, lower {middle['lsb_db']:.2f} dB, image {middle['image_db']:.2f} dB, "
              f"quad drive I {middle['drive_i_v']:.3f} V, Q {middle['drive_q_v']:.3f} V")
        figures |= {with_mode(name, mode): value for name, value in middle.items()}
        if full_scale:
            for sign, codes in FULL_SCALE.items():
                steered = conversion_figures(post.read_with_ground(conversion_file(folder, number, codes)))
                print(f"{mode}: trim at full scale {sign}, upper {steered['usb_db']:.2f} dB, image {steered['image_db']:.2f} dB")
                figures[f"image_fs_{sign}_{mode}_db"] = steered["image_db"]

    # worse mode
    figures["cg_lp_db"] = figures["usb_lp_db"]
    figures["cg_min_db"] = min(figures["usb_lp_db"], figures["usb_hl_db"])
    figures["image_db"] = min(figures["image_lp_db"], figures["image_hl_db"])
    if full_scale:
        figures["image_fs_db"] = min(value for name, value in figures.items() if name.startswith("image_fs_"))
    for name, value in figures.items():
        post.report(name, value)


def with_mode(name, mode):
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{mode}_{unit}"


# Compression

def core(net):
    return f"v(xdut.xcore.{net})"


def transistors():
    """Every npn13G2 of the I/Q core as its collector and emitter columns."""
    pairs = {}
    for channel in "iq":
        collectors = {1: f"g{channel}p", 2: f"g{channel}n"}

        # The corners draw no mismatch, so the first of each side's twenty gm devices stands for all.
        for side, collector in collectors.items():
            pairs[f"gm{channel}.q{side}a"] = (core(collector), core(f"xgm{channel}.e{side}a"))
        for switch, output, side in ((1, "outp", 1), (2, "outn", 1), (3, "outn", 2), (4, "outp", 2)):
            pairs[f"quad{channel}.q{switch}"] = (f"v(xdut.{output})", core(collectors[side]))
    for device, collector in (("q1", "bon"), ("q2", "bop")):
        pairs[f"buffer.{device}"] = (f"v(xdut.{collector})", core("xbuffer.t"))
    pairs["buffer.qt"] = (core("xbuffer.t"), core("xbuffer.et"))
    pairs |= {
        "bias.qa": (core("xbias.qa"), "0"),
        "bias.qb": (core("xbias.cb"), core("xbias.eb")),
        "bias.qr": (core("tbias"), core("xbias.er")),
        "bias.qrep": ("v(xdut.vbgm)", core("xbias.erep")),
        "replica.qrep": ("v(xdut.vbgm)", core("xreplica.erep")),
    }
    return pairs


COMPRESSION_OUTPUT = "compression.txt"


def step_name(mode, codes, level):
    return f"compression_mode{mode}_{code_tag(codes)}_{level}"


def compression_runs(mode, codes, level):
    """One process a drive step, with the trim at the given code pair."""
    return copy("iq_compression", step_name(mode, codes, level), COMPRESSION_OUTPUT,
                mode_high=mode, pif=level, ti=codes[0], tq=codes[1], stop=post.COMPRESSION_WINDOW[1])


def step_file(folder, mode, codes, level):
    return folder / step_name(mode, codes, level) / COMPRESSION_OUTPUT


def compression_step(path):
    columns = post.read_with_ground(path)
    drive = post.source_dbm(columns, "v(ifia)", "v(ifib)", post.IF_FREQ, post.COMPRESSION_WINDOW)
    output = post.output_dbm(columns, post.RF_FREQ, post.COMPRESSION_WINDOW)
    vce, device = measure.largest_vce(columns, transistors())
    return drive, output, vce, device


def compression(folder):

    # drive steps at the middle code, one process a step, only those that the figures read
    found = {}

    def steps_round(wanted):
        run(folder, [compression_runs(mode, MIDDLE, level) for mode, levels in wanted.items() for level in levels])
        for mode, levels in wanted.items():
            found.update({(mode, level): compression_step(step_file(folder, mode, MIDDLE, level)) for level in levels})
        return {mode: {level: found[mode, level][:2] for level in levels} for mode, levels in wanted.items()}

    searches = steps.search(COMPRESSION_LEVELS, steps.guess(COMPRESSION_GUESS), steps_round)
    figures, reaches = {}, {}
    for number, mode in post.MODES.items():

        # compression point of the upper sideband
        levels = sorted(searches[number].steps)
        print(f"{mode}: {len(levels)} of {len(COMPRESSION_LEVELS[number])} drive steps run ({', '.join(map(str, levels))} dBm)")
        steps_run = sorted(found[number, level] for level in levels)
        drives, outputs = np.array([step[0] for step in steps_run]), np.array([step[1] for step in steps_run])
        for drive, output, vce, device in steps_run:
            print(f"{mode}: in {drive:7.2f} dBm  out {output:7.2f} dBm  gain {output - drive:6.2f} dB  V_CE {vce:.3f} V ({device})")
        ip1db, op1db = measure.compression_point(drives, outputs, small_signal_points=1)
        if drives[-1] < ip1db + 3:
            raise measure.MeasureError(f"{mode}: the sweep stops at {drives[-1]:.2f} dBm, short of iP1dB + 3 dB ({ip1db + 3:.2f} dBm)")
        reach = int(np.searchsorted(drives, ip1db + 3 - 1e-9)) + 1
        if levels[reach - 1] != searches[number].reach:
            raise measure.MeasureError(f"{mode}: the steps reach iP1dB + 3 dB at {levels[reach - 1]} dBm, the search at {searches[number].reach} dBm")
        reaches[number] = (levels[reach - 1],)

        # V_CE rises with drive, so the highest step up to input P1dB + 3 dB runs again with the
        # trim at full scale
        middle = max((step[2], step[3]) for step in steps_run[:reach])
        print(f"{mode}: iP1dB {ip1db:.2f} dBm, largest V_CE {middle[0]:.3f} V ({middle[1]}) up to {drives[reach - 1]:.2f} dBm")
        figures |= {f"ip1db_{mode}_dbm": ip1db, f"op1db_{mode}_dbm": op1db, f"vce_middle_{mode}_v": middle[0]}

    # the top step again with the trim at full scale of either sign
    run(folder, [compression_runs(number, codes, level)
                 for number, levels in reaches.items() for codes in FULL_SCALE.values() for level in levels])
    for number, mode in post.MODES.items():
        steered = [compression_step(step_file(folder, number, codes, level)) for codes in FULL_SCALE.values() for level in reaches[number]]
        for drive, output, vce, device in sorted(steered):
            print(f"{mode}: trim at full scale, in {drive:7.2f} dBm  out {output:7.2f} dBm  V_CE {vce:.3f} V ({device})")
        figures[f"vce_full_scale_{mode}_v"] = max(step[2] for step in steered)

    # both modes and every code
    figures["op1db_step_db"] = figures["op1db_hl_dbm"] - figures["op1db_lp_dbm"]
    figures["vce_max_v"] = max(value for name, value in figures.items() if name.startswith("vce_"))
    for name, value in figures.items():
        post.report(name, value)


# Trim search

TRIM_STEP = 127
DRIFT_TEMPS = (-40, 85)
TRIM_OUTPUT = "trim.txt"


def trim_run(mode, name, codes, temp):
    """A search run at the corner's temperature, or a drift run at its own."""
    params = {"mode_high": mode, "ti": codes[0], "tq": codes[1], "stop": post.LO_STOP}
    if temp is None:
        return copy("trim", name, TRIM_OUTPUT, **params)
    return copy("trim_drift", name, TRIM_OUTPUT, temperature=temp, **params)


def trim_stage(folder, plans):
    """Run each mode's (name, codes, temperature) side by side, one process a run, and read every run."""
    runs = [trim_run(mode, name, codes, temp) for mode, plan in plans.items() for name, codes, temp in plan]
    run(folder, runs)
    return {name: post.read_with_ground(folder / name / TRIM_OUTPUT) for name, _, _ in runs}


def leak(columns):
    """LO phasor at RFOUT against the source, the LO port's available power, and the mismatch signature."""
    time = columns["time"]
    source = columns["v(lopa)"] - columns["v(lona)"]
    phasor = measure.lo_phasor(time, columns["v(rfout)"], source, post.LO_FREQ, *LO_WINDOW)
    port = post.source_dbm(columns, "v(lopa)", "v(lona)", post.LO_FREQ, LO_WINDOW)
    return phasor, port, columns["v(xdut.vbgm)"][0]


def isolation_db(phasor, port_dbm):
    return port_dbm - measure.watts_to_dbm(abs(phasor) ** 2 / (2 * post.LOAD_OHMS))


def trim(folder):
    modes = list(post.MODES)
    signatures = {}

    def measured(runs, name, mode):
        phasor, port, signature = leak(runs[name])
        signatures.setdefault(mode, []).append((name, signature))
        return phasor, isolation_db(phasor, port)

    # middle code and one step on each axis
    axes = {"middle": MIDDLE, "step_i": (MIDDLE[0] + TRIM_STEP, MIDDLE[1]), "step_q": (MIDDLE[0], MIDDLE[1] + TRIM_STEP)}
    runs = trim_stage(folder, {mode: [(f"{name}_mode{mode}", codes, None) for name, codes in axes.items()] for mode in modes})
    found, port = {}, {}
    for mode in modes:
        phasors = {name: measured(runs, f"{name}_mode{mode}", mode)[0] for name in axes}
        port[mode] = leak(runs[f"middle_mode{mode}"])[1]
        matrix = measure.trim_matrix(phasors["middle"], phasors["step_i"], phasors["step_q"], TRIM_STEP, TRIM_STEP)
        ranges = [isolation_db(phasors[name] - phasors["middle"], port[mode]) for name in ("step_i", "step_q")]
        found[mode] = {"matrix": matrix, "untrimmed": isolation_db(phasors["middle"], port[mode]), "range": max(ranges),
                       "codes": measure.trim_codes(MIDDLE, measure.trim_offset(matrix, phasors["middle"]))}
        print(f"{post.MODES[mode]}: LO port {port[mode]:.2f} dBm, untrimmed {found[mode]['untrimmed']:.2f} dB, "
              f"full-scale I {ranges[0]:.2f} dB, Q {ranges[1]:.2f} dB below the port, solved code {found[mode]['codes']}")

    # At a corner without mismatch only the trim range is a row; the search runs on the samples.
    if not is_sample():
        figures = {f"range_{post.MODES[mode]}_db": found[mode]["range"] for mode in modes}
        figures |= {f"lo_untrimmed_{post.MODES[mode]}_db": found[mode]["untrimmed"] for mode in modes}
        figures["range_db"] = max(found[mode]["range"] for mode in modes)
        for name, value in figures.items():
            post.report(name, value)
        return

    # solved code, then one Newton step from it with the same matrix
    runs = trim_stage(folder, {mode: [(f"solved_mode{mode}", found[mode]["codes"], None)] for mode in modes})
    newton = {}
    for mode in modes:
        phasor, isolation = measured(runs, f"solved_mode{mode}", mode)
        found[mode]["tried"] = [(isolation, found[mode]["codes"])]
        newton[mode] = measure.trim_codes(found[mode]["codes"], measure.trim_offset(found[mode]["matrix"], phasor))
        print(f"{post.MODES[mode]}: code {found[mode]['codes']} gives {isolation:.2f} dB, Newton step to {newton[mode]}")
    plans = {mode: [(f"newton_mode{mode}", newton[mode], None)] if newton[mode] != found[mode]["codes"] else [] for mode in modes}
    runs = trim_stage(folder, plans)
    for mode in modes:
        if plans[mode]:
            found[mode]["tried"].append((measured(runs, f"newton_mode{mode}", mode)[1], newton[mode]))
        found[mode]["trimmed"], found[mode]["kept"] = max(found[mode]["tried"])
        print(f"{post.MODES[mode]}: kept code {found[mode]['kept']}, trimmed {found[mode]['trimmed']:.2f} dB")

    # the same mismatch in every process of a mode
    for mode, marks in signatures.items():
        spread = max(mark for _, mark in marks) - min(mark for _, mark in marks)
        print(f"{post.MODES[mode]}: VBGM {marks[0][1]:.9f} V in {len(marks)} runs, spread {spread:.3g} V")
        if spread > 5e-5:
            raise measure.MeasureError(f"{post.MODES[mode]}: runs of one sample disagree on VBGM by {spread:.3g} V, so they drew different mismatch")

    # kept codes at both ends of the temperature range
    runs = trim_stage(folder, {mode: [(f"drift_mode{mode}_{temp}", found[mode]["kept"], temp) for temp in DRIFT_TEMPS] for mode in modes})
    for mode in modes:
        for temp in DRIFT_TEMPS:
            phasor, drift_port, _ = leak(runs[f"drift_mode{mode}_{temp}"])
            isolation = isolation_db(phasor, drift_port)
            found[mode][f"drift_{temp}"] = isolation
            print(f"{post.MODES[mode]}: kept code at {temp} C gives {isolation:.2f} dB")

    # figures, worse mode
    figures = {}
    for mode in modes:
        name = post.MODES[mode]
        figures |= {f"lo_untrimmed_{name}_db": found[mode]["untrimmed"], f"lo_trimmed_{name}_db": found[mode]["trimmed"],
                    f"lo_drift_{name}_db": min(found[mode][f"drift_{temp}"] for temp in DRIFT_TEMPS),
                    f"range_{name}_db": found[mode]["range"],
                    f"code_i_{name}": found[mode]["kept"][0], f"code_q_{name}": found[mode]["kept"][1]}
    for figure in ("lo_untrimmed", "lo_trimmed", "lo_drift"):
        figures[f"{figure}_db"] = min(figures[f"{figure}_{name}_db"] for name in post.MODES.values())
    figures["range_db"] = max(figures[f"range_{name}_db"] for name in post.MODES.values())
    for name, value in figures.items():
        post.report(name, value)


# Quad gain against LO drive

def quad_drive(folder):
    """Gain against the quad's LO drive in the single mixer, and its slope in dB per dB of drive."""
    for number, mode in post.MODES.items():
        points = []
        for path in folder.glob(f"quad_drive_mode{number}_*.txt"):
            columns = post.read_with_ground(path)
            drive = abs(measure.tone(columns["time"], columns["v(xdut.qbp)"] - columns["v(xdut.qbn)"], post.LO_FREQ, *WINDOW))
            points.append((drive, post.gain_db(columns, post.IF_FREQ, WINDOW)))
        if len(points) < 3:
            raise measure.MeasureError(f"{mode}: only {len(points)} LO levels in {folder}")
        points.sort()
        for (drive, gain), (next_drive, next_gain) in zip(points, points[1:]):
            slope = (next_gain - gain) / (20 * np.log10(next_drive / drive))
            print(f"{mode}: drive {drive:.3f} to {next_drive:.3f} V, gain {gain:6.2f} to {next_gain:6.2f} dB, slope {slope:.3f} dB/dB")


BENCHES = {"iq_conversion": conversion, "iq_compression": compression, "trim": trim, "quad_drive": quad_drive}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m upmixer.iq {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[1]](Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    main(sys.argv)

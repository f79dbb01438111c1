"""Bench figures from ngspice waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

IF_FREQ = 1.25e9
LO_FREQ = 90e9
RF_FREQ = LO_FREQ + IF_FREQ
SOURCE_OHMS = 100.0
LOAD_OHMS = 50.0

# settled window, whole periods of every tone
SHORT_WINDOW = (0.8e-9, 2.4e-9)

# Compression steps are read over one IF period: against two periods, the compression points move
# by at most 0.013 dB and the largest V_CE by at most 0.3 mV (design notes, Compression steps read
# over one IF period).
COMPRESSION_WINDOW = (0.8e-9, 1.6e-9)
GRID_WINDOW = (2.4e-9, 22.4e-9)
GRID = 50e6

# LO leak with the IF silent, read over 12 LO periods once it has settled: from 0.8 ns in the
# single mixer, within 0.018 dB of the read from 0.8 to 2.4 ns on every locked sample, and from
# 0.2 ns in the I/Q trim runs (design notes, LO runs read over 12 periods)
ISOLATION_WINDOW = (72 / LO_FREQ, 84 / LO_FREQ)
ISOLATION_STOP = 0.935e-9
LO_WINDOW = (18 / LO_FREQ, 30 / LO_FREQ)
LO_STOP = 0.335e-9

# The transistors' IF band runs on a 100 MHz grid, which the 0.1 GHz band edge needs anyway, so
# its window is half the 50 MHz grid's. The 1.25 GHz edge runs apart, with the 3.75 GHz tone.
BAND_GRID = 100e6
BAND_WINDOW = (2.4e-9, 12.4e-9)

# flat band and rejection points of the IF response
BAND = (0.1e9, 1.25e9)
REJECT = (2.5e9, 3.75e9)

# every npn13G2 as (its current, collector, emitter), named as in the extracted core. The
# current is the sum of the listed devices' collector currents, or a net's voltage where
# it is proportional (only ratios of currents are used). The extraction merges each quad
# switch into one device and renumbers it, so a quad switch takes its gm side as a bound.
# It renumbers the two tail devices too, whose current is read across their emitter
# resistor.
PORTS = {"outp", "outn", "qbp", "qbn", "vbgm"}
GM_LETTERS = "abcdefghijklmnopqrst"
GM_SIDES = {1: "gcp", 2: "gcn"}
DEVICES = {f"gm.q{side}{letter}": ((f"xgm_xq{side}{letter}",), collector, f"xgm_e{side}{letter}")
           for side, collector in GM_SIDES.items() for letter in GM_LETTERS}
DEVICES |= {f"quad.q{switch}": (tuple(f"xgm_xq{side}{letter}" for letter in GM_LETTERS), collector, GM_SIDES[side])
            for switch, collector, side in ((1, "outp", 1), (2, "outn", 1), (3, "outn", 2), (4, "outp", 2))}
DEVICES |= {
    "buffer.q1": (("xbuffer_xq1",), "qbn", "xbuffer_t"),
    "buffer.q2": (("xbuffer_xq2",), "qbp", "xbuffer_t"),
    "buffer.qt": (("v:xbuffer_et",), "xbuffer_t", "xbuffer_et"),
    "bias.qa": (("xbias_xqa",), "xbias_qa", "0"),
    "bias.qb": (("xbias_xqb",), "xbias_cb", "xbias_eb"),
    "bias.qr": (("xbias_xqr",), "tbias", "xbias_er"),
    "bias.qrep": (("xbias_xqrep",), "vbgm", "xbias_erep"),
}


def voltage(net):
    if net == "0":
        return net
    if net in PORTS:
        return f"v(xdut.{net})"
    return f"v(xdut.xcore.{net})"


def collector_current(instance):
    return f"@q.xdut.xcore.{instance}.qnpn13g2[ic]"


def device_current(columns, name):
    return sum(columns[voltage(source[2:])] if source.startswith("v:") else columns[collector_current(source)]
               for source in DEVICES[name][0])


TRANSISTORS = {name: (voltage(collector), voltage(emitter)) for name, (_, collector, emitter) in DEVICES.items()}


def probe_nodes():
    """Every collector and emitter column, once."""
    return sorted({column for pair in TRANSISTORS.values() for column in pair if column != "0"})


def probe_currents():
    return sorted({collector_current(source) for sources, _, _ in DEVICES.values() for source in sources if not source.startswith("v:")})


MODES = {0: "lp", 1: "hl"}

# after the 100 ns supply ramp, before the late reference at 1.1 us
POWERUP_SETTLED = (0.3e-6, 1.0e-6)
POWERUP_FINAL = 0.2e-6
POWERUP_CASES = ("present", "absent", "late")
VCE_LIMIT = 1.6


def report(name, value):
    print(f"{name} = {value:.6g}")


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def source_dbm(columns, positive, negative, freq, window):
    emf = abs(measure.tone(columns["time"], columns[positive] - columns[negative], freq, *window))
    return measure.available_power_dbm(emf, SOURCE_OHMS)


def output_dbm(columns, freq, window):
    return measure.tone_power_dbm(columns["time"], columns["v(rfout)"], freq, *window, LOAD_OHMS)


def compression_step(columns):
    """Available IF drive and 91.25 GHz output of one compression step, in dBm."""
    return (source_dbm(columns, "v(ifa)", "v(ifb)", IF_FREQ, COMPRESSION_WINDOW),
            output_dbm(columns, RF_FREQ, COMPRESSION_WINDOW))


def gain_db(columns, if_freq, window):
    available = source_dbm(columns, "v(ifa)", "v(ifb)", if_freq, window)
    return measure.conversion_gain_db(output_dbm(columns, LO_FREQ + if_freq, window), available)


def mode_files(folder, stem):
    files = {mode: folder / f"{stem}_mode{mode}.txt" for mode in MODES}
    for path in files.values():
        print(f"reading {path.name}")
    return {MODES[mode]: measure.read_waveforms(path) for mode, path in files.items()}


def conversion(folder):
    figures = {}
    for mode, columns in mode_files(folder, "conversion").items():
        time = columns["time"]
        figures[f"cg_{mode}_db"] = gain_db(columns, IF_FREQ, SHORT_WINDOW)

        # quad drive, supply power and LO buffer tail
        drive = columns["v(xdut.qbp)"] - columns["v(xdut.qbn)"]
        figures[f"lo_swing_{mode}_v"] = abs(measure.tone(time, drive, LO_FREQ, *SHORT_WINDOW))
        level = (columns["v(xdut.qbp)"] + columns["v(xdut.qbn)"]) / 2
        figures[f"quad_base_drop_{mode}_v"] = window_mean(time, columns["v(vcc)"] - level, *SHORT_WINDOW)
        figures[f"power_{mode}_mw"] = 1e3 * window_mean(time, -columns["i(vcc)"] * columns["v(vcc)"], *SHORT_WINDOW)
        pair = [collector_current(instance) for device in ("buffer.q1", "buffer.q2") for instance in DEVICES[device][0]]
        figures[f"lo_tail_{mode}_ma"] = 1e3 * sum(window_mean(time, columns[name], *SHORT_WINDOW) for name in pair)
    figures["cg_min_db"] = min(figures["cg_lp_db"], figures["cg_hl_db"])
    for name, value in figures.items():
        report(name, value)


def grid_tones(columns, window, highest, grid=GRID):
    """The bins of the grid that the IF source drives, with their available power."""
    found = {}
    for step in range(1, round(highest / grid) + 1):
        freq = step * grid
        found[freq] = source_dbm(columns, "v(ifa)", "v(ifb)", freq, window)
    loudest = max(found.values())
    return {freq: level for freq, level in found.items() if level > loudest - 30}


def band_gains(folder):
    """Gain at every IF tone of the band runs and the band edge, in each mode."""
    bands = mode_files(folder, "if_band")
    edges = mode_files(folder, "if_1g25")
    curves = {}
    for mode, columns in bands.items():

        # every driven bin of the multitone
        tones = grid_tones(columns, BAND_WINDOW, 4e9, BAND_GRID)
        print(f"{mode}: {len(tones)} IF tones from {min(tones) / 1e9:g} to {max(tones) / 1e9:g} GHz")
        if not {BAND[0], REJECT[0]} <= set(tones) or BAND[1] in tones:
            raise measure.MeasureError(f"the IF multitone lacks {BAND[0]} or {REJECT[0]}, or holds {BAND[1]}")
        gains = {freq: measure.conversion_gain_db(output_dbm(columns, LO_FREQ + freq, BAND_WINDOW), level) for freq, level in tones.items()}

        # the band edge alone
        gains[BAND[1]] = gain_db(edges[mode], BAND[1], SHORT_WINDOW)
        freqs = np.array(sorted(gains))
        curves[mode] = (freqs, np.array([gains[freq] for freq in freqs]))
    return curves


def if_response(folder):
    figures = {}
    thirds = mode_files(folder, "if_3g75")
    for mode, (freqs, gains) in band_gains(folder).items():
        for freq, gain in zip(freqs, gains):
            print(f"{mode}: {freq / 1e9:5.2f} GHz  {gain:7.3f} dB")

        # flat band, rise and rejection
        figures[f"flatness_{mode}_db"] = measure.flatness_db(freqs, gains, *BAND)
        figures[f"rise_{mode}_db"] = measure.largest_rise_db(freqs, gains, *BAND)
        figures[f"reject_2g5_{mode}_db"] = measure.rejection_db(freqs, gains, BAND[1], REJECT[0])
        third = gain_db(thirds[mode], REJECT[1], SHORT_WINDOW)
        figures[f"reject_3g75_{mode}_db"] = measure.rejection_db([BAND[1], REJECT[1]], [gains[freqs == BAND[1]][0], third], BAND[1], REJECT[1])

    # worse mode
    for name in ("flatness", "rise"):
        figures[f"{name}_db"] = max(figures[f"{name}_lp_db"], figures[f"{name}_hl_db"])
    for name in ("reject_2g5", "reject_3g75"):
        figures[f"{name}_db"] = min(figures[f"{name}_lp_db"], figures[f"{name}_hl_db"])
    for name, value in figures.items():
        report(name, value)


def device_vce(columns):
    """The largest V_CE of each npn13G2 over the run."""
    return {name: measure.largest_vce(columns, {name: pair})[0] for name, pair in TRANSISTORS.items()}


def largest(devices):
    """The largest V_CE and its transistor; the first listed wins a tie."""
    name = max(devices, key=devices.get)
    return devices[name], name


def compression(folder):
    figures, worst = {}, {}
    for number, mode in MODES.items():

        # read the drive steps in order
        paths = list(folder.glob(f"*/compression_mode{number}_*.txt"))
        if len(paths) < 3:
            raise measure.MeasureError(f"{mode}: only {len(paths)} drive steps in {folder}")
        steps = []
        for path in paths:
            columns = read_with_ground(path)
            devices = device_vce(columns)
            steps.append((*compression_step(columns), devices, *largest(devices)))
        steps.sort(key=lambda step: step[0])
        drives, outputs = np.array([step[0] for step in steps]), np.array([step[1] for step in steps])
        for drive, output, _, vce, name in steps:
            print(f"{mode}: in {drive:7.2f} dBm  out {output:7.2f} dBm  gain {output - drive:6.2f} dB  V_CE {vce:.3f} V ({name})")

        # compression point against the lowest step alone, since the next ones are already compressed
        ip1db, op1db = measure.compression_point(drives, outputs, small_signal_points=1)
        if drives[-1] < ip1db + 3:
            raise measure.MeasureError(f"{mode}: the sweep stops at {drives[-1]:.2f} dBm, short of iP1dB + 3 dB ({ip1db + 3:.2f} dBm)")
        reach = np.searchsorted(drives, ip1db + 3 - 1e-9) + 1
        vce, name = max((step[3], step[4]) for step in steps[:reach])
        print(f"{mode}: largest V_CE {vce:.3f} V at {name}, drive up to {drives[reach - 1]:.2f} dBm")
        for step in steps[:reach]:
            for device, value in step[2].items():
                worst[device] = max(worst.get(device, -np.inf), value)
        figures |= {f"ip1db_{mode}_dbm": ip1db, f"op1db_{mode}_dbm": op1db, f"vce_max_{mode}_v": vce}

    # both modes
    figures["op1db_step_db"] = figures["op1db_hl_dbm"] - figures["op1db_lp_dbm"]
    figures["vce_max_v"] = max(figures["vce_max_lp_v"], figures["vce_max_hl_v"])
    figures |= {f"vce_{device.replace('.', '_')}_v": value for device, value in worst.items()}
    for name, value in figures.items():
        report(name, value)


def isolation(folder):
    figures = {}
    for mode, columns in mode_files(folder, "isolation").items():
        drive = source_dbm(columns, "v(lopa)", "v(lona)", LO_FREQ, ISOLATION_WINDOW)
        leak = output_dbm(columns, LO_FREQ, ISOLATION_WINDOW)
        print(f"{mode}: LO {drive:.2f} dBm available, {leak:.2f} dBm at RFOUT")
        figures[f"lo_iso_{mode}_db"] = drive - leak
    figures["lo_iso_db"] = min(figures.values())
    for name, value in figures.items():
        report(name, value)


def read_with_ground(path):
    print(f"reading {path.name}")
    columns = measure.read_waveforms(path)
    columns["0"] = np.zeros_like(columns["time"])
    return columns


def powerup(folder):
    figures = {}
    for number, mode in MODES.items():
        runs = {name: read_with_ground(folder / f"mode{number}" / f"powerup_case{case}.txt") for case, name in enumerate(POWERUP_CASES)}

        # operating currents once IREF and the supply have settled
        present = runs["present"]
        final = present["time"] >= present["time"][-1] - POWERUP_FINAL
        operating = {name: device_current(present, name)[final].mean() for name in DEVICES}

        for case, columns in runs.items():
            time = columns["time"]

            # current carried above the V_CE limit, as a share of the operating current
            stress, peaks = {}, {}
            for name, (collector, emitter) in TRANSISTORS.items():
                vce = columns[collector] - columns[emitter]
                current = device_current(columns, name)
                high = vce > VCE_LIMIT
                stress[name] = 100 * max(current[high].max(), 0.0) / operating[name] if high.any() else 0.0
                peak = vce.argmax()
                peaks[name] = vce[peak]
                print(f"{mode} {case}: {name:12s} V_CE max {vce[peak]:.3f} V at {time[peak] * 1e9:5.0f} ns with {current[peak] * 1e6:9.3f} uA, "
                      f"{stress[name]:.3g} % of {operating[name] * 1e3:.3f} mA above {VCE_LIMIT} V")
            worst = max(stress, key=stress.get)
            print(f"{mode} {case}: largest current above {VCE_LIMIT} V is {stress[worst]:.3g} % ({worst})")
            figures[f"stress_{case}_{mode}_pct"] = stress[worst]
            figures[f"vce_powerup_{case}_{mode}_v"] = largest(peaks)[0]

            # supply current once the ramp has settled, before a late IREF arrives
            settled = (time >= POWERUP_SETTLED[0]) & (time <= POWERUP_SETTLED[1])
            figures[f"idd_powerup_{case}_{mode}_ua"] = 1e6 * np.abs(columns["i(vcc)"][settled]).max()

    # worse mode
    for case in POWERUP_CASES:
        for prefix, unit in (("stress", "pct"), ("vce_powerup", "v"), ("idd_powerup", "ua")):
            figures[f"{prefix}_{case}_{unit}"] = max(figures[f"{prefix}_{case}_{mode}_{unit}"] for mode in MODES.values())
    for name, value in figures.items():
        report(name, value)


BENCHES = {"conversion": conversion, "if_response": if_response, "compression": compression, "isolation": isolation, "powerup": powerup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m upmixer.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[1]](Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    main(sys.argv)

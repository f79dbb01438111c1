"""I/Q power-up bench"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .benches import run_all
from .iq import slower_homotopy

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "iq_powerup.sp"
CASE_FILE = "case.spice"
OUTPUT = "powerup.txt"

# lead of the first supply, a late reference, and settling after the last arrival
LEAD = 0.5e-6
LATE = 1.0e-6
SETTLE = 0.6e-6

# A supply or reference that never arrives ramps long after the run ends.
NEVER = 1.0

# power-up orders as deck parameters
CASES = {
    "vcc_first": {"vddd_delay": LEAD, "iref_delay": LEAD, "stop": LEAD + SETTLE},
    "vddd_first": {"vcc_delay": LEAD, "iref_delay": LEAD, "stop": LEAD + SETTLE},
    "iref_first": {"vcc_delay": LEAD, "vddd_delay": LEAD, "stop": LEAD + SETTLE},
    "iref_late": {"iref_delay": LATE, "stop": LATE + SETTLE},
    "iref_absent": {"iref_on": 0, "stop": post.POWERUP_SETTLED[1]},
    "vddd_absent": {"vddd_delay": NEVER, "stop": post.POWERUP_SETTLED[1]},
}

# orders in which IREF comes with or before VCC, so that every base is held as its collector rises
REFERENCE_FIRST = ("vddd_first", "iref_first", "vddd_absent")

# Steady states start from the operating point with every source up, and hold it for a few steps.
STEADY = {"middle": (128, 128), "code_0": (0, 0), "code_255": (255, 255)}
STEADY_STOP = 10e-9
OPERATING = "middle"

LV_RATING = 1.32


def core(net):
    return f"v(xdut.xcore.{net})"


def port(net):
    return f"v(xdut.{net})"


def collector_current(instance):
    return f"@q.xdut.xcore.{instance}.qnpn13g2[ic]"


def cascode_current(instance):
    return f"@n.xdut.xcore.{instance}.nsg13_hv_nmos[ids]"


def bipolar_devices():
    """Every npn13G2 as (current column, its sign, collector column, emitter column).

    The corners draw no mismatch, so the first device of each gm side and each quad switch
    stands for its siblings. The extraction merges the buffer pair's and the tail's parallel
    devices, so the pair's current is the tank half that feeds its collector (a bound, since
    the Q quad's bases take their current through it too) and the tail's is the voltage across
    its emitter resistor (only ratios of currents are used). A quad switch's four devices merge
    into one renamed device as well, so its stand-in must follow the extraction."""
    devices = {}
    for channel in "iq":
        sides = {1: f"g{channel}p", 2: f"g{channel}n"}
        for side, collector in sides.items():
            devices[f"xgm{channel}.xq{side}a"] = (collector_current(f"xgm{channel}.xq{side}a"), 1, core(collector), core(f"xgm{channel}.e{side}a"))
        for switch, output, side in ((1, "outp", 1), (2, "outn", 1), (3, "outn", 2), (4, "outp", 2)):
            devices[f"xquad{channel}.xq{switch}a"] = (collector_current(f"xquad{channel}.xq{switch}a"), 1, port(output), core(sides[side]))
    devices |= {
        "xbuffer.xq1": ("i(l.xdut.xtankb.lb)", 1, port("bon"), core("xbuffer.t")),
        "xbuffer.xq2": ("i(l.xdut.xtankb.la)", -1, port("bop"), core("xbuffer.t")),
        "xbuffer.xqt": (core("xbuffer.et"), 1, core("xbuffer.t"), core("xbuffer.et")),
        "xbias.xqa": (collector_current("xbias.xqa"), 1, core("xbias.qa"), "0"),
        "xbias.xqb": (collector_current("xbias.xqb"), 1, core("xbias.cb"), core("xbias.eb")),
        "xbias.xqr": (collector_current("xbias.xqr"), 1, core("tbias"), core("xbias.er")),
        "xbias.xqrep": (collector_current("xbias.xqrep"), 1, port("vbgm"), core("xbias.erep")),
        "xreplica.xqrep": (collector_current("xreplica.xqrep"), 1, port("vbgm"), core("xreplica.erep")),
    }
    return devices


def lv_devices():
    """Every LV MOS of both trim DACs and the trim bias as (drain, gate, source) columns."""
    vref, vcl = core("vref"), core("vcl")
    devices = {}
    for channel in "iq":
        dac = f"xdac{channel}"

        def net(name):
            return core(f"{dac}.{name}")

        def line(name):
            return f"v(t{channel}{name})"

        devices |= {f"{dac}.xkp": (net("xp"), vref, "0"), f"{dac}.xkn": (net("xn"), vref, "0")}
        for bit in range(6):
            source, unit = net(f"s{bit}"), net(f"u{bit}")
            devices |= {f"{dac}.xu{bit}": (unit, vref, "0"), f"{dac}.xc{bit}": (source, vcl, unit),
                        f"{dac}.xsp{bit}": (net("xp"), line(f"{bit}"), source), f"{dac}.xsn{bit}": (net("xn"), line(f"{bit}n"), source)}
        for segment in (1, 2, 3):
            source, unit = net(f"ss{segment}"), net(f"us{segment}")
            devices |= {f"{dac}.xus{segment}": (unit, vref, "0"), f"{dac}.xcs{segment}": (source, vcl, unit),
                        f"{dac}.xsps{segment}": (net("xp"), line(f"s{segment}"), source),
                        f"{dac}.xsns{segment}": (net("xn"), line(f"s{segment}n"), source)}
    devices |= {
        "xdacbias.xmv2": (core("xdacbias.vm"), core("xdacbias.vm"), "0"),
        "xdacbias.xml1": (vcl, vcl, core("xdacbias.vl")),
        "xdacbias.xmrc": (vref, vcl, core("xdacbias.rd")),
        "xdacbias.xmrd": (core("xdacbias.rd"), vref, "0"),
    }
    return devices


BIPOLAR = bipolar_devices()
LV = lv_devices()

# each DAC's current, through its two output cascodes
DAC_CURRENTS = {channel: (cascode_current(f"xdac{channel}.xcp"), cascode_current(f"xdac{channel}.xcn")) for channel in "iq"}


def columns_read():
    """Every column that the figures read, once."""
    names = {"v(vcc)", "i(vcc)"}
    names |= {column for current, _, collector, emitter in BIPOLAR.values() for column in (current, collector, emitter)}
    names |= {column for terminals in LV.values() for column in terminals}
    names |= {column for pair in DAC_CURRENTS.values() for column in pair}
    return sorted(names - {"0"})


# Runs

def case_text(params):
    """A run's deck parameters as one .param line."""
    if not params:
        raise ValueError("a run needs its parameters")
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()) + "\n"


def run_plan():
    """Every run as (folder name, parameters): each order and each steady state, in both modes."""
    plan = []
    for mode in post.MODES:
        plan += [(f"{case}_mode{mode}", {"mode_high": mode, **params}) for case, params in CASES.items()]
        plan += [(f"{name}_mode{mode}", {"mode_high": mode, "ramp": 0, "ti": codes[0], "tq": codes[1], "stop": STEADY_STOP})
                 for name, codes in STEADY.items()]
    return plan


def runs(folder):
    """Write each run's case file and return the runs for run_all, one deck for all."""
    text = DECK.read_text()
    found = []
    for name, params in run_plan():
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / CASE_FILE).write_text(case_text(params))
        found.append((name, text, [OUTPUT]))
    return found


# Measurements

def stress_pct(vce, current, operating, limit=post.VCE_LIMIT):
    """Largest current while V_CE is above the limit, as a share of the operating current."""
    vce, current = np.asarray(vce, dtype=float), np.asarray(current, dtype=float)
    if vce.ndim != 1 or vce.shape != current.shape or len(vce) == 0:
        raise measure.MeasureError("V_CE and current must be equal-length vectors")
    if not (np.all(np.isfinite(vce)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("V_CE and current must be finite")
    if not (np.isfinite(operating) and operating > 0):
        raise measure.MeasureError(f"operating current {operating} is not positive")
    high = vce > limit
    peaks = list(current[high])

    # Read the current where V_CE crosses the limit between two time points as well, because a
    # device that turns on as its collector falls carries most just there.
    for index in np.flatnonzero(high[:-1] != high[1:]):
        fraction = (limit - vce[index]) / (vce[index + 1] - vce[index])
        peaks.append(current[index] + fraction * (current[index + 1] - current[index]))
    if not peaks:
        return 0.0
    return 100.0 * max(float(max(peaks)), 0.0) / operating


def window_peak(time, values, start, stop):
    """Largest magnitude within the window."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise measure.MeasureError("time and values must be equal-length vectors")
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or not inside.any():
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.abs(values[inside]).max())


def terminal_voltages(columns, devices):
    """Each device's largest |V_GS|, |V_DS| and |V_GD| as {device: {pair: (magnitude, value, index)}}."""
    if not devices:
        raise measure.MeasureError("no devices given")
    found = {}
    for name, terminals in devices.items():
        for column in terminals:
            if column not in columns:
                raise measure.MeasureError(f"{name}: column {column!r} not in the waveforms")
        drain, gate, source = (np.asarray(columns[column], dtype=float) for column in terminals)
        found[name] = {}
        for pair, values in (("gs", gate - source), ("ds", drain - source), ("gd", gate - drain)):
            index = int(np.abs(values).argmax())
            found[name][pair] = (float(abs(values[index])), float(values[index]), index)
    return found


def largest_terminal_voltage(found, pairs=("gs", "ds", "gd")):
    """The largest magnitude over the devices and pairs as (magnitude, value, device, pair, index).
    The first listed wins a tie."""
    best = None
    for name, voltages in found.items():
        for pair in pairs:
            magnitude, value, index = voltages[pair]
            if best is None or magnitude > best[0]:
                best = (magnitude, value, name, pair, index)
    if best is None:
        raise measure.MeasureError("no terminal voltages given")
    return best


def device_current(columns, name):
    current, sign, _, _ = BIPOLAR[name]
    return sign * columns[current]


def device_vce(columns, name):
    _, _, collector, emitter = BIPOLAR[name]
    return columns[collector] - columns[emitter]


# Figures

def read_run(folder, name):
    columns = post.read_with_ground(folder / name / OUTPUT)
    missing = [column for column in columns_read() if column not in columns]
    if missing:
        raise measure.MeasureError(f"{name}: no column {missing[0]} (and {len(missing) - 1} more)")
    return columns


def mode_figures(folder, number, mode):
    figures = {}

    # operating currents from the steady state at the middle code
    steady = {name: read_run(folder, f"{name}_mode{number}") for name in STEADY}
    operating = {name: float(device_current(steady[OPERATING], name)[-1]) for name in BIPOLAR}

    # every order of VCC, VDDD and IREF
    for case in CASES:
        columns = read_run(folder, f"{case}_mode{number}")
        time = columns["time"]
        stress, peaks = {}, {}
        for name in BIPOLAR:
            vce, current = device_vce(columns, name), device_current(columns, name)
            stress[name] = stress_pct(vce, current, operating[name])
            peak = int(vce.argmax())
            peaks[name] = vce[peak]
            if vce[peak] > post.VCE_LIMIT:
                print(f"{mode} {case}: {name:16s} V_CE max {vce[peak]:.3f} V at {time[peak] * 1e9:5.0f} ns, carrying "
                      f"{100 * current[peak] / operating[name]:.3g} % of its operating current there and at most {stress[name]:.3g} % above {post.VCE_LIMIT} V")
        vce, device = post.largest(peaks)
        worst = max(stress, key=stress.get)
        print(f"{mode} {case}: largest V_CE {vce:.3f} V ({device}), largest current above {post.VCE_LIMIT} V {stress[worst]:.3g} % ({worst})")
        figures[f"vce_{case}_{mode}_v"] = vce
        figures[f"stress_{case}_{mode}_pct"] = stress[worst]
        figures |= lv_figures(columns, f"{case}_{mode}", mode, case)

        # supply and DAC currents before any reference arrives
        if case == "iref_absent":
            figures[f"idd_iref_absent_{mode}_ua"] = 1e6 * window_peak(time, columns["i(vcc)"], *post.POWERUP_SETTLED)
            for channel, (plus, minus) in DAC_CURRENTS.items():
                figures[f"dac_{channel}_iref_absent_{mode}_ua"] = 1e6 * window_peak(time, columns[plus] + columns[minus], *post.POWERUP_SETTLED)

    # steady states at the middle code and at full scale of either sign
    for name, columns in steady.items():
        figures |= lv_figures(columns, f"{name}_{mode}", mode, name)
    return figures


def lv_figures(columns, stem, mode, run):
    found = terminal_voltages(columns, LV)
    time = columns["time"]
    figures = {}
    for pair in ("gs", "ds", "gd"):
        magnitude, value, device, _, index = largest_terminal_voltage(found, (pair,))
        print(f"{mode} {run}: largest |V_{pair.upper()}| of an LV MOS {magnitude:.3f} V ({device}, {value:+.3f} V at {time[index] * 1e9:.0f} ns)")
        figures[f"lv_{pair}_{stem}_v"] = magnitude
    figures[f"lv_{stem}_v"] = max(figures[f"lv_{pair}_{stem}_v"] for pair in ("gs", "ds", "gd"))
    return figures


def powerup(folder):
    figures = {}
    for number, mode in post.MODES.items():
        figures |= mode_figures(folder, number, mode)

    # worse mode
    def worse(stem, unit):
        return max(figures[f"{stem}_{mode}_{unit}"] for mode in post.MODES.values())

    summary = {}
    for case in CASES:
        summary[f"vce_{case}_v"] = worse(f"vce_{case}", "v")
        summary[f"stress_{case}_pct"] = worse(f"stress_{case}", "pct")
    summary["vce_reference_first_v"] = max(summary[f"vce_{case}_v"] for case in REFERENCE_FIRST)
    summary["idd_iref_absent_ua"] = worse("idd_iref_absent", "ua")
    for channel in DAC_CURRENTS:
        summary[f"dac_{channel}_iref_absent_ua"] = worse(f"dac_{channel}_iref_absent", "ua")
    summary["dac_iref_absent_ua"] = max(summary[f"dac_{channel}_iref_absent_ua"] for channel in DAC_CURRENTS)

    # LV voltages over every run, both modes
    for run in [*CASES, *STEADY]:
        summary[f"lv_{run}_v"] = worse(f"lv_{run}", "v")
    for pair in ("gs", "ds", "gd"):
        summary[f"lv_{pair}_v"] = max(worse(f"lv_{pair}_{run}", "v") for run in [*CASES, *STEADY])
    summary["lv_max_v"] = max(summary[f"lv_{pair}_v"] for pair in ("gs", "ds", "gd"))
    print(f"largest LV MOS voltage {summary['lv_max_v']:.3f} V against the {LV_RATING} V rating")

    for name, value in (figures | summary).items():
        post.report(name, value)


def bench(folder):
    run_all(folder, runs(folder), fallback=slower_homotopy)
    powerup(folder)


def main(argv):
    if len(argv) != 2 or argv[1] != "iq_powerup":
        sys.exit("usage: python3 -m upmixer.iq_powerup iq_powerup")
    try:
        bench(Path(os.environ["SIGNOFF_DIR"]))
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"iq_powerup: {error}")


if __name__ == "__main__":
    main(sys.argv)

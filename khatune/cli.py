"""khatune-model: the model's figures on one channel at one corner."""

import argparse
import json
import sys
from fractions import Fraction
from importlib import resources

import numpy as np

from khatune import logic

CORNERS = ("tt", "ss", "ff")
RATIO_LOW, RATIO_HIGH = Fraction(9), Fraction(12)
FRACTION_BITS = 16
WORD_LOW, WORD_HIGH = 0x0100, 0xfdff
NOTE = "the RTL is not run: the sequence's cycle counts come from the package's start-up data"


class InputError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"khatune-model: error: {message}", file=sys.stderr)
        sys.exit(2)


def ratio_value(text):
    try:
        ratio = Fraction(text)
    except (ValueError, ZeroDivisionError):
        raise InputError(f"ratio {text!r} is not a number") from None
    if not RATIO_LOW <= ratio <= RATIO_HIGH:
        raise InputError(f"ratio {text} is outside {float(RATIO_LOW):.1f} to {float(RATIO_HIGH):.1f}")
    scaled = ratio * (1 << FRACTION_BITS)
    if scaled.denominator != 1:
        below = Fraction(int(scaled), 1 << FRACTION_BITS)
        above = below + Fraction(1, 1 << FRACTION_BITS)
        raise InputError(f"ratio {text} is not a multiple of 2^-16, which the ratio register needs; the nearest are "
                         f"{float(below):.10g} and {float(above):.10g}")
    return ratio


def word_value(text):
    try:
        word = int(text, 0)
    except ValueError:
        raise InputError(f"fine word {text!r} is not a number (give 0x8000 or 32768)") from None
    if not WORD_LOW <= word <= WORD_HIGH:
        raise InputError(f"fine word {text} is outside {WORD_LOW:#06x} to {WORD_HIGH:#06x}, the tracker's range")
    return word


def load_corner(corner):
    from khatune.model.params import load_params

    if corner not in CORNERS:
        raise InputError(f"unknown corner {corner!r}; the model's corners are {', '.join(CORNERS)}")
    name = f"params_{corner}.json"
    path = resources.files("khatune.model") / name
    if not path.is_file():
        fitted = sorted(entry for entry in CORNERS if (resources.files("khatune.model") / f"params_{entry}.json")
                        .is_file())
        raise InputError(f"no parameter file {name} for corner {corner} in the package (fitted: "
                         f"{', '.join(fitted) or 'none'})")
    return load_params(path), name


def parser():
    found = Parser(
        prog="khatune-model",
        description="Lock time, closed-loop bandwidth and peaking, largest spur and integrated jitter of one channel "
                    "from the edge-by-edge model with a corner's fitted parameters. " + NOTE[0].upper() + NOTE[1:] + ".")
    found.add_argument("--ratio", required=True, help="divider ratio N, 9.0 to 12.0 in steps of 2^-16")
    found.add_argument("--corner", default="tt", help="process corner of the fitted parameters (default tt)")
    found.add_argument("--fine", metavar="WORD", help="fine word parked at the start, 0x0100 to 0xfdff "
                                                        "(default the fine register's reset, 0x8000)")
    found.add_argument("--spur-cycles", type=int, metavar="CYCLES",
                       help="reference cycles of the spur record after 1500 of settling (default 16384, as the model "
                            "bench); fewer run faster and resolve fewer lines near the carrier")
    found.add_argument("--ramp", type=float, metavar="EACH_WAY_S",
                       help="run the temperature ramp (khatune.model.ramp), EACH_WAY_S seconds each way, instead of "
                            "the figures")
    found.add_argument("--hot", action="store_true",
                       help="start the ramp locked at 125 C and cool it to -40 C and back (default: from -40 C)")
    found.add_argument("--json", action="store_true", help="print the figures as JSON")
    return found


def lock_figure(params, ratio, word):
    from khatune.model import startup

    sequence = logic.startup()
    cycles = logic.step(sequence, "settle")["cycles"] + 1 + sequence["acquire_limit"]
    close = startup.close_run(params, ratio, word, cycles)
    found = logic.acquire(sequence, close.wide, close.slow_search)
    wide = np.flatnonzero(close.wide)
    return {
        "lock_time_us": found.cycle / sequence["reference_hz"] * 1e6 if found.outcome == "locked" else None,
        "outcome": found.outcome,
        "close_us": logic.cycles_to_close(sequence, close.slow_search) / sequence["reference_hz"] * 1e6,
        "mim": close.mim, "mid": close.mid, "slow_search": close.slow_search,
        "last_wide_cycle": int(wide[-1]) if len(wide) else None,
    }


def spur_figure(params, ratio, cycles):
    from khatune.model import figures

    found = []
    for sign in (1, -1):
        varied = params.with_pump_mismatch(sign * figures.SPUR_MISMATCH)
        offset, level, line = figures.channel_spur(varied, ratio, cycles=cycles)
        found.append((level, offset, sign * figures.SPUR_MISMATCH, line))
    level, offset, mismatch, line = max(found)
    return {"spur_dbc": float(level), "offset_hz": float(offset), "mismatch": mismatch, "is_line": bool(line)}


def loop_figure(params, ratio):
    from khatune.model import figures, spectrum
    from khatune.model.analog import Analog

    codes = figures.channel_codes(Analog(params), ratio * params.reference_hz)
    bandwidth, peaking = spectrum.response_corners(*figures.closed_loop(params, ratio))
    return {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": float(peaking), "mim": codes.mim, "mid": codes.mid,
            "fine_word": codes.fine_word}


def jitter_figure(params, ratio, corner):
    from khatune.model import noise

    sources = noise.load_sources("tt")
    if sources is None:
        raise InputError("the package holds no noise sources (khatune/model/noise_tt.json)")
    total, found, lock = noise.jitter_at(params, ratio, sources)
    return {"jitter_ps": total * 1e12, "sources_ps": {name: seconds * 1e12 for name, seconds in found.items()},
            "noise_run": sources["run"], "noise_lock": sources["lock"], "noise_ratio": sources["ratio"],
            "typical_devices": corner != "tt"}


def report(figures, header, out):
    lock, loop, spur, jitter = figures["lock"], figures["loop"], figures["spur"], figures["jitter"]
    lines = [f"# {line}" for line in header]
    if lock["lock_time_us"] is None:
        lines.append(f"lock_time_us = none  # the model's loop ended its first acquire with a {lock['outcome']}; "
                     "the RTL would retry on the neighbouring band, which this tool does not run")
    else:
        settled = ("no wide sample after the close" if lock["last_wide_cycle"] is None
                   else f"last wide sample {lock['last_wide_cycle']} cycles after the close")
        lines.append(f"lock_time_us = {lock['lock_time_us']:.2f}  # from the ctrl.enable write to the lock flag: "
                     f"{lock['close_us']:.2f} us of start-up sequence to the loop close (package data, "
                     f"{'every mid trial slow' if lock['slow_search'] else 'no extra count'}), then the model from "
                     f"the close on band {lock['mim']} mid {lock['mid']} until 512 cycles without wide after the "
                     f"settle ({settled}); {NOTE}")
    lines.append(f"bandwidth_mhz = {loop['bandwidth_mhz']:.3f}  # -3 dB of the model's linear closed loop at this "
                 f"channel's codes, band {loop['mim']} mid {loop['mid']} fine word {loop['fine_word']:#06x} "
                 "(figures.closed_loop)")
    lines.append(f"peaking_db = {loop['peaking_db']:.3f}  # peaking of the same closed loop")
    lines.append(f"spur_dbc = {spur['spur_dbc']:.2f}  # largest {'line' if spur['is_line'] else 'bin (no line)'} "
                 f"of the model's phase spectrum at {spur['offset_hz'] / 1e3:.1f} kHz, pump dn moved by "
                 f"{100 * spur['mismatch']:+.0f}% (worse of +2% and -2%), {figures['spur_cycles']} cycles after "
                 "1500 (figures.channel_spur)")
    noise_lock = jitter["noise_lock"]
    lines.append(f"jitter_ps = {jitter['jitter_ps']:.2f}  # integrated 10 kHz to 50 MHz, an estimate: the device "
                 f"noise sources of the model bench's typical jitter estimate ({jitter['noise_run']}; band "
                 f"{noise_lock['mim']} mid {noise_lock['mid']} at N = {jitter['noise_ratio']:.10g}) through the "
                 "model's linear loop at this channel, the modulators from their twins at this channel")
    if jitter["typical_devices"]:
        lines.append("# note: the device noise is the typical corner's, only the loop and modulators are this "
                     "corner's")
    lines.append("jitter_sources_ps = " + ", ".join(f"{name} {value:.2f}" for name, value in
                                                    jitter["sources_ps"].items()))
    print("\n".join(lines), file=out)


def ramp_report(params, name, corner, ratio, each_way_s, out, hot=False):
    from khatune.model import figures, ramp

    try:
        found = ramp.run(params, ratio, each_way_s, hot=hot)
    except figures.OutOfReach as error:
        print(f"khatune-model: error: {error}", file=sys.stderr)
        return 1
    start, far = (ramp.HIGH_C, ramp.LOW_C) if hot else (ramp.LOW_C, ramp.HIGH_C)
    lines = [f"# model: temperature ramp at corner {corner}, parameters {name}, {start:g} to {far:g} C "
             f"and back, {1e3 * each_way_s:g} ms each way, tracking on, from lock at {start:g} C",
             f"# channel: N = {ratio:.10g}, band {found.mim} mid {found.mid}",
             f"ramp_locked_at_start = {int(found.locked_at_start)}",
             f"ramp_slips = {found.slips}",
             f"ramp_lock_losses = {found.lock_losses}",
             f"ramp_word_low = {found.word_low:#06x}",
             f"ramp_word_high = {found.word_high:#06x}",
             f"ramp_word_far = {found.word_far:#06x}  # at {far:g} C",
             f"ramp_word_end = {found.word_end:#06x}  # back at {start:g} C",
             f"ramp_word_at_limit = {int(found.at_limit)}"]
    print("\n".join(lines), file=out)
    held = found.locked_at_start and not found.slips and not found.lock_losses
    return 0 if held else 1


def main(argv=None, out=None):
    out = out or sys.stdout
    arguments = parser().parse_args(argv)
    try:
        ratio = ratio_value(arguments.ratio)
        word = word_value(arguments.fine) if arguments.fine is not None else None
        if arguments.spur_cycles is not None and not arguments.spur_cycles >= 1024:
            raise InputError(f"a spur record of {arguments.spur_cycles} cycles is too short (1024 at least)")
        params, name = load_corner(arguments.corner)
        if arguments.ramp is not None and not 0 < arguments.ramp <= 0.1:
            raise InputError(f"a ramp of {arguments.ramp:g} s each way is outside 0 to 0.1 s")
        if arguments.hot and arguments.ramp is None:
            raise InputError("--hot starts a temperature ramp, so it needs --ramp")
    except InputError as error:
        print(f"khatune-model: error: {error}", file=sys.stderr)
        return 2

    if arguments.ramp is not None:
        return ramp_report(params, name, arguments.corner, float(ratio), arguments.ramp, out, arguments.hot)

    from khatune.model import figures, jitter

    if word is None:
        fine = next(register for register in logic.registers()["register"] if register["name"] == "fine")
        word = next(field for field in fine["field"] if field["name"] == "park")["reset"]
    spur_cycles = arguments.spur_cycles or figures.SPUR_CYCLES
    try:
        found = {"lock": lock_figure(params, float(ratio), word), "loop": loop_figure(params, float(ratio)),
                 "spur": spur_figure(params, float(ratio), spur_cycles),
                 "jitter": jitter_figure(params, float(ratio), arguments.corner), "spur_cycles": spur_cycles}
    except (ValueError, jitter.JitterError) as error:
        print(f"khatune-model: error: {error}", file=sys.stderr)
        return 1

    fit_run = params.get("run", {}).get("folder", "unnamed")
    header = [f"model: khatune's edge-by-edge loop model at corner {arguments.corner}, parameters {name} "
              f"({params['generator'].removesuffix(' (do not edit)')}, run folder {fit_run})",
              f"channel: N = {float(ratio):.10g} (ratio register {int(ratio * (1 << FRACTION_BITS)):#010x}), "
              f"{float(ratio) * params.reference_hz / 1e6:.4f} MHz, fine word {word:#06x}"]
    if arguments.json:
        print(json.dumps({"header": header, "corner": arguments.corner, "ratio": float(ratio), "fine_word": word,
                          **found}, indent=1), file=out)
    else:
        report(found, header, out)
    return 0 if found["lock"]["lock_time_us"] is not None else 1


if __name__ == "__main__":
    sys.exit(main())

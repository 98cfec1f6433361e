"""Plots for the documentation, drawn from a run folder."""

import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from khatune import measure, raw  # noqa: E402


def lock_transient(folder, output, run_name=None):
    """vctrl and the phase error of each reference cycle against time, from a loop bench's settling run."""
    folder = Path(folder)
    run = json.loads((folder / "loop.json").read_text())
    vectors = raw.read(folder / "settling" / "settling.raw")
    time = vectors["time"]
    vdd = run["vdd"]
    reference = measure.rising_edges(time, vectors["v(ref)"], 0.3 * vdd, 0.7 * vdd)
    divider = measure.rising_edges(time, vectors["v(div)"], 0.3 * vdd, 0.7 * vdd)
    pairing = measure.pair(reference, divider, run["reference_period"], run["close"] - run["reference_period"] / 2,
                           time[-1], time[-1])
    close = run["close"]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    shown = time >= close - 20e-9
    top.plot((time[shown] - close) * 1e6, vectors["v(vctrl)"][shown], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot((pairing.reference - close) * 1e6, pairing.errors * 1e12, ".", markersize=2, color="tab:gray",
                label="each reference cycle")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time after loop close (µs)")
    bottom.grid(alpha=0.3)

    # the pattern means sit within tens of ps of zero, so they get a scale of their own
    cycles = run["pattern_cycles"]
    centres, means = measure.pattern_means(pairing.reference, pairing.errors, run["reference_period"], cycles)
    static = run["settling"]["static_phase_error_ps"]
    right = bottom.twinx()
    right.plot((centres - close) * 1e6, means * 1e12, color="tab:blue", linewidth=1.2,
               label=f"mean over one fraction pattern ({cycles} cycles), right scale")
    right.axhline(static, color="tab:red", linewidth=0.8,
                  label=f"mean over the last two fraction patterns: {static:.0f} ps")
    right.set_ylabel("pattern mean (ps)", color="tab:blue")
    right.tick_params(axis="y", colors="tab:blue")
    handles = bottom.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    right.legend(handles=handles, loc="lower right", fontsize=7)
    title = (f"Lock transient, {run['corner']}, N = {run['ratio']:.7f}, settling run\n"
             "detector, pump, filter, comparator and bias on transistors, ring and divider fitted")
    top.set_title(title + (f"\n{run_name}" if run_name else ""), fontsize=9)
    figure.tight_layout()
    return _save_small(figure, output)


def _save_small(figure, output, colours=64, method=None):
    # a palette image keeps the committed plot small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=colours, method=method).save(output, optimize=True)
    return output


SOURCE_NAMES = {"ring": "ring", "pump": "pump", "filter": "filter", "bias": "bias block", "reference": "reference buffer",
                "mash": "divider MASH", "dither": "fine dither"}


def phase_noise(folder, output, run_name=None):
    """Phase noise of each source at the output against offset, from a model bench's jitter estimate."""
    estimate = json.loads((Path(folder) / "jitter.json").read_text())
    frequency = np.asarray(estimate["frequency_hz"])
    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    total = np.zeros_like(frequency)
    colours = plt.get_cmap("tab10").colors
    for index, (source, level) in enumerate(estimate["phase_noise_dbc"].items()):
        total += 10 ** (np.asarray(level) / 10)
        axis.semilogx(frequency, level, linewidth=1.0, color=colours[index % len(colours)],
                      label=f"{SOURCE_NAMES.get(source, source)}: {1e12 * estimate['source_s'][source]:.2f} ps")
    axis.semilogx(frequency, 10 * np.log10(total), color="black", linewidth=1.6,
                  label=f"all sources: {1e12 * estimate['jitter_s']:.2f} ps rms")
    axis.semilogx(frequency, estimate["free_ring_dbc"], color="gray", linestyle="--", linewidth=0.8,
                  label="ring alone, loop open")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-170, -50)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    title = (f"Phase noise at {estimate['carrier_hz'] / 1e9:.4f} GHz (N = 10 + 1/128), tt, model estimate\n"
             "ring from its impulse sensitivity and .noise, jitter integrated 10 kHz to 50 MHz")
    axis.set_title(title + (f"\n{run_name}" if run_name else ""), fontsize=9)
    figure.tight_layout()
    return _save_small(figure, output, 256, Image.Quantize.FASTOCTREE)


def temperature_ramp(folder, output, run_name=None):
    """Temperature, vctrl, fine code and phase error against time over the 5 ms ramps of a model bench's run
    folder, each of the ramp's channels in its own colour."""
    try:
        traces = np.load(Path(folder) / "ramp.npz")
    except OSError as error:
        raise SystemExit(f"error: {error}") from None
    runs = sorted({key.split("__")[0] for key in traces.files if "__" in key and not key.startswith("fast_")})
    if not runs:
        raise SystemExit(f"error: {folder}/ramp.npz holds no 5 ms ramp")
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7), dpi=100)
    for run, colour in zip(runs, ("tab:blue", "tab:orange")):
        time = traces[f"{run}__time_s"] * 1e3
        name = "N = " + run[1:].replace("p", ".")
        axes[0].plot(time, traces[f"{run}__temp_c"], color="black", linewidth=1.0)
        axes[1].plot(time, traces[f"{run}__vctrl_v"], color=colour, linewidth=0.6, label=name)
        axes[2].plot(time, traces[f"{run}__word"] / 256, color=colour, linewidth=0.8, label=name)
        axes[3].fill_between(time, traces[f"{run}__phase_error_low_s"] * 1e12,
                             traces[f"{run}__phase_error_high_s"] * 1e12, color=colour, alpha=0.5, linewidth=0,
                             label=name)
    for axis, unit in zip(axes, ("temperature (°C)", "vctrl (V)", "fine code", "phase error range (ps)")):
        axis.set_ylabel(unit)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, loc="lower right")
    axes[3].set_xlabel("time from the start of the ramp (ms)")
    title = (f"Temperature ramp, {traces['corner']}, -40 to 125 °C and back, 5 ms each way, model\n"
             "drift tracking and lock detector as twins of the RTL, ring fitted to its extraction")
    axes[0].set_title(title + (f"\n{run_name}" if run_name else ""), fontsize=9)
    figure.tight_layout()
    return _save_small(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a documentation plot from a run folder")
    parser.add_argument("kind", choices=["lock", "phase-noise", "ramp"])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--run", help="the name of the run, printed under the title")
    arguments = parser.parse_args(argv)
    draw = {"lock": lock_transient, "phase-noise": phase_noise, "ramp": temperature_ramp}[arguments.kind]
    draw(arguments.folder, arguments.output, arguments.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lapwing import measure, model, post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SIZE = (6.4, 3.6)
DPI = 100


def log(message):
    print(message, file=sys.stderr, flush=True)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no run of {bench} at {corner}")
    return folder


def worst_settling_corner(run):
    """Corner whose transistor step settles last, from each run's post log."""
    times = {}
    for corner in CORNERS:
        log_path = bench_folder(run, "settle", corner) / "post.log"
        times[corner] = post.read_log_figures(log_path, ("settle_ns",))["settle_ns"]
    return max(times, key=times.get), times


# Settling

def settling_plot(run, output):
    corner, times = worst_settling_corner(run)
    log(f"plots: settling at {corner} ({times[corner]:.1f} ns)")
    data = post.with_output_control(measure.read_wrdata(bench_folder(run, "settle", corner) / "settle.dat"))

    # Compare each point with the same ripple phase one period later, as the bench does
    grid, error, final = post.step_error(data)
    start = grid[0]
    shown = grid <= start + 45e-9
    grid, error = grid[shown], error[shown]

    # Overlay the model's step at the same corner
    step_times, step = model.read_step(bench_folder(run, "model", corner) / "model" / "step.dat")
    keep = step_times <= 45e-9

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogy((grid - start) * 1e9, np.abs(error / final) * 100, label="transistors")
    axis.semilogy(step_times[keep] * 1e9, np.abs(step[keep] / step[-1] - 1) * 100 + 1e-9,
                  "--", label="model")
    axis.axhline(100 * post.SETTLE_BAND, color="gray", linewidth=0.8)
    axis.axvline(40, color="red", linewidth=0.8)
    axis.set_ylim(1e-4, 200)
    axis.set_xlabel("time after phi2 rising (ns)")
    axis.set_ylabel("|error| (% of final value)")
    axis.set_title(f"1 V differential step at {corner}")
    axis.legend()
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, output)


# Loop gain

def loop_plot(run, output, corner="tt"):
    data = measure.read_wrdata(bench_folder(run, "loop", corner) / "loop.dat")
    frequency = data["frequency"]
    magnitude = data["dm_mag"]
    phase = data["dm_phase"]
    margin, crossover = post.phase_margin(frequency, magnitude, phase)
    attenuation, _ = post.gain_margin(frequency, magnitude, phase)
    log(f"plots: loop gain at {corner}, phase margin {margin:.1f} deg, gain margin "
        f"{attenuation:.1f} dB")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    upper.semilogx(frequency, 20 * np.log10(magnitude))
    upper.axhline(0, color="gray", linewidth=0.8)
    upper.axhline(-attenuation, color="red", linewidth=0.8, linestyle="--")
    upper.axvline(crossover, color="gray", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(f"hold loop at {corner}: phase margin {margin:.1f} deg, "
                    f"gain margin {attenuation:.1f} dB", fontsize=10)
    lower.semilogx(frequency, phase)
    lower.axhline(-180, color="red", linewidth=0.8, linestyle="--")
    lower.axvline(crossover, color="gray", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, output)


# Noise

def noise_plot(run, output, corner="ss_hot_temp_125"):
    data = measure.read_wrdata(bench_folder(run, "noise", corner) / "noise_spectrum.dat")
    frequency = data["frequency"]
    density = data["onoise_spectrum"]
    log(f"plots: output noise spectrum at {corner}")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, density * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    label = corner.replace("_temp_125", ", 125 C")
    axis.set_title(f"differential output noise in hold at {label} (.noise estimate)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, output)


# Model sine

def model_sine_plot(run, output, corner="tt"):
    samples = model.read_sine(bench_folder(run, "model", corner) / "model" / "sine.dat")
    sndr = model.sndr_db(samples, model.CYCLES)
    log(f"plots: model sine at {corner}, SNDR {sndr:.2f} dB")

    # Scale the spectrum to the signal bin
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    relative = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    bins = np.arange(spectrum.size) / samples.size * 10.0

    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    left.plot(np.arange(128), samples[:128], ".", markersize=3)
    left.set_xlabel("sample")
    left.set_ylabel("held output (V, differential)")
    left.set_title("first 128 held samples")
    right.plot(bins[1:], relative[1:], linewidth=0.6)
    right.set_xlabel("frequency (MHz)")
    right.set_ylabel("power (dBc)")
    right.set_ylim(-160, 5)
    right.set_title(f"4096-sample spectrum, SNDR {sndr:.1f} dB")
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from a whole run.")
    parser.add_argument("--run", default="build/signoff/lapwing", help="signoff run folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # Write each plot
    settling_plot(arguments.run, out / "settling.png")
    loop_plot(arguments.run, out / "loop_gain.png")
    noise_plot(arguments.run, out / "noise_spectrum.png")
    model_sine_plot(arguments.run, out / "model_sine.png")
    log(f"plots: written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

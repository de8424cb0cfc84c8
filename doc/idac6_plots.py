#!/usr/bin/env python3
"""Draws the plots of the IDAC6 datasheet from the run folders of a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santile.idac6.benches import BITS, CARRY, SINE  # noqa: E402
from santile.measure import datasheet, settle, spectrum, static  # noqa: E402

OUT = ROOT / "doc" / "idac6"
SAMPLES = 40
CONFIG = ROOT / "signoff" / "idac6.toml"


def save(figure, name, out):
    out.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out / name, dpi=110)
    plt.close(figure)
    print(f"wrote {out / name}")


# STATIC
def linearity_axis(axis, dnl, inl, title):
    for values, label in ((dnl, "DNL"), (inl, "INL")):
        axis.plot(sorted(values), [values[code] for code in sorted(values)], ".-", label=label)
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.set_title(title)
    axis.legend()
    axis.grid(True, alpha=0.3)


def transfer(folder, out):
    """OUTP and OUTN against code, and the DNL and INL of OUTP, at tt."""
    path = folder / "tt" / "static.txt"
    table = static.read_sweep(path, BITS)
    lsb, dnl, inl = static.linearity(table["ioutp"], path)
    codes = np.arange(2 ** BITS)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    top.plot(codes, table["ioutp"] * 1e6, ".-", label="OUTP")
    top.plot(codes, table["ioutn"] * 1e6, ".-", label="OUTN")
    top.set_ylabel("current (uA)")
    top.set_title("Transfer at tt")
    top.legend()
    top.grid(True, alpha=0.3)
    linearity_axis(bottom, dnl, inl, f"DNL and INL at tt (endpoint LSB {lsb * 1e6:.4f} uA)")
    save(figure, "static_tt.png", out)


def samples(folder, out):
    """Worst DNL and INL of each mismatch sample at tt, and the DNL and INL against code of the
    sample with the worst DNL."""
    worst = {}
    for sample in range(1, SAMPLES + 1):
        path = folder / f"tt_sample_{sample}" / "static.txt"
        worst[sample] = static.figures(path, BITS)
    numbers = sorted(worst)
    dnls = [worst[sample]["dnl_max_lsb"] for sample in numbers]
    inls = [worst[sample]["inl_max_lsb"] for sample in numbers]
    chosen = numbers[int(np.argmax(dnls))]
    path = folder / f"tt_sample_{chosen}" / "static.txt"
    _, dnl, inl = static.linearity(static.read_sweep(path, BITS)["ioutp"], path)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    top.bar(np.array(numbers) - 0.2, dnls, width=0.4, label="abs(DNL), worst code")
    top.bar(np.array(numbers) + 0.2, inls, width=0.4, label="abs(INL), worst code")
    top.axhline(0.5, color="red", linestyle="--", label="limit 0.5 LSB")
    top.set_xlabel("mismatch sample at tt")
    top.set_ylabel("LSB")
    top.set_title(f"{SAMPLES} mismatch samples")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    linearity_axis(bottom, dnl, inl, f"Sample {chosen}, the worst DNL")
    save(figure, "static_samples.png", out)


# SETTLING
def settling(folder, out, corner):
    """OUTP on both edges of the mid-scale carry, with the 0.5 LSB band round its final value."""
    path = folder / corner / "settle.txt"
    found = settle.figures(path, CARRY)
    table = settle.read_table(path, CARRY)
    time, outp = table["time"], table["outp"]
    edges = settle.d_edges(table, CARRY)
    ends = {"up": edges["down"] - settle.GUARD, "down": time[-1]}

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), sharey=True)
    for axis, edge in zip(axes, settle.EDGES):
        at = edges[edge]
        final = np.interp(ends[edge], time, outp)
        inside = (time >= at - 2e-9) & (time <= at + 30e-9)
        axis.plot((time[inside] - at) * 1e9, outp[inside] * 1e3)
        for side in (-1, 1):
            axis.axhline((final + side * CARRY.band) * 1e3, color="red", linestyle="--",
                         linewidth=0.8)
        axis.axvline(found[f"settle_ns_{edge}"], color="gray", linestyle=":")
        code = CARRY.codes[edge]
        axis.set_title(f"{'31 to 32' if edge == 'up' else '32 to 31'}: "
                       f"{found[f'settle_ns_{edge}']:.2f} ns to code {code}")
        axis.set_xlabel("time after the D edge (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("OUTP (mV)")
    figure.suptitle(f"Mid-scale carry at {corner}, band 0.5 LSB")
    save(figure, f"settle_{corner}.png", out)


# SPECTRUM
def sine_spectrum(folder, out):
    """Amplitude of OUTP's bins over 0 to 10 MHz at tt, relative to the fundamental."""
    path = folder / "tt" / "sine.txt"
    record = SINE
    found = spectrum.figures(path, record)
    table = spectrum.read_table(path)
    samples = spectrum.resample(table["time"], table["outp"], record)
    frequency, amplitude = spectrum.spectrum(samples, record)
    relative = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[record.cycles])

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.vlines(frequency[1:] / 1e6, -120, relative[1:], linewidth=1.2)
    axis.axhline(-45, color="red", linestyle="--", linewidth=0.8, label="stretch row 45 dBc")
    axis.set_ylim(-100, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"OUTP spectrum at tt, SFDR {found['sfdr_dbc']:.1f} dBc")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, "spectrum_tt.png", out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", type=Path, default=ROOT / "build/signoff/idac6/spec",
                        help="the spec folder of a sign-off run, holding one folder a bench")
    parser.add_argument("--static", type=Path, help="the static bench's runs, if elsewhere")
    parser.add_argument("--settle", type=Path, help="the settle bench's runs, if elsewhere")
    parser.add_argument("--sine", type=Path, help="the sine bench's runs, if elsewhere")
    parser.add_argument("--corner", default="ss_cold", help="corner of the settle plot")
    parser.add_argument("--values", nargs=2, action="append", metavar=("CSV", "RUN"),
                        help="a values.csv of a sign-off run and words naming the run; the "
                             "first file that holds a row gives it")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(arguments)
    if options.values:
        table = datasheet.rows_table(datasheet.limits(CONFIG),
                                     [(Path(path), run) for path, run in options.values],
                                     datasheet.corners(CONFIG), "doc/idac6_plots.py")
        options.out.mkdir(parents=True, exist_ok=True)
        (options.out / "rows.rst").write_text(table)
        print(f"wrote {options.out / 'rows.rst'}")
    static = options.static or options.spec / "static"
    transfer(static, options.out)
    samples(static, options.out)
    settling(options.settle or options.spec / "settle", options.out, options.corner)
    sine_spectrum(options.sine or options.spec / "sine", options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import figures  # noqa: E402

USAGE = """Draws VOUT, the ramp code and the VIN current above the load of a wake table.

The title gives the corner, VIN, temperature and load. The corner, VIN and temperature are
read from SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP, which default to the typical corner
that `make wake` runs (tt, 1.8 V, 27 C). The load is read from the table's iload column.
--title replaces the whole title. VIN also sets the logic threshold of the sequencer columns."""


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("table", help="wake.dat written by benches/wake.sp")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--title", help="title text in place of the run's conditions")
    return parser.parse_args(argv)


def spans(mask):
    """Start and stop indices of each run of True."""
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1)


def main(argv):
    arguments = parse_arguments(argv)
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        table = figures.read_table(arguments.table, figures.WAKE_COLUMNS)
        time = table["time"]
        vout = table["v(vout)"]
        t_en = figures.first_crossing(time, table["v(en)"], supply / 2)
        t_reg = t_en + figures.regulation_time(time, vout, t_en)
        ss = figures.ramp_active(table, supply) & (time >= t_en)
        ready = figures.logic(table["v(ready)"], supply)
        codes = figures.decode_codes(table["v(seg1)"], table["v(seg0)"], table["v(tap1)"],
                                     table["v(tap0)"], supply)
        last = figures.code_ends(time, codes, ss)[figures.CODES - 1]
        if last is None:
            raise figures.MeasureError("code 15 never appeared")
    except figures.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    t_end = time[min(last + 1, len(time) - 1)]
    shutdown = (time >= t_en) & ~ss & ~ready

    # TITLE
    load_ma = 1e3 * table["iload"][-1] * figures.VOUT_NOMINAL / vout[-1]
    title = arguments.title or (f"eldstep_ldo wake, {os.environ.get('SIGNOFF_CORNER', 'tt')}, "
                                f"VIN {supply:g} V, {os.environ.get('SIGNOFF_TEMP', '27')} C, "
                                f"{load_ma:.3g} mA load")

    time_us = 1e6 * time
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 7.2),
                                gridspec_kw={"height_ratios": [3, 1.4, 1.6]})
    figure.suptitle(title)

    # VOUT AND THE IDEAL STAIRCASE
    ideal = np.where(ss, (codes + 1) * figures.LSB, np.nan)
    ideal[ready] = figures.VOUT_NOMINAL
    band = figures.VOUT_NOMINAL * figures.REGULATION_BAND
    axes[0].axhspan(figures.VOUT_NOMINAL - band, figures.VOUT_NOMINAL + band, color="tab:green",
                    alpha=0.2, label="1.2 V \u00b1 2%")
    axes[0].plot(time_us, ideal, color="0.55", linewidth=2.5, label="ideal (k+1)/16 x 1.2 V")
    axes[0].plot(time_us, vout, color="tab:blue", linewidth=1, label="VOUT")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_ylim(-0.05, 1.35)

    # CODE, WITH SD AS A SHADED SPAN
    axes[1].step(time_us, np.where(ss | ready, codes, np.nan), where="post", color="tab:purple")
    for start, stop in spans(shutdown):
        axes[1].axvspan(time_us[start], time_us[stop], color="0.85")
        axes[1].text((time_us[start] + time_us[stop]) / 2, 7.5, "SD", ha="center", va="center")
    for start, _ in spans(ready):
        axes[1].text(time_us[start] + 0.3, 7.5, "NM", va="center")
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-1, 16)
    axes[1].set_yticks([0, 5, 10, 15])

    # SUPPLY CURRENT ABOVE THE LOAD
    axes[2].plot(time_us, 1e3 * (table["iin"] - table["iload"]), color="tab:red", linewidth=1)
    axes[2].set_ylabel("IIN - ILOAD (mA)")
    axes[2].set_xlabel("time (us)")

    # EVENT MARKERS
    markers = ((t_en, f"EN rises ({1e6 * t_en:.2f} us)", "k", "--"), (t_end, "end of code 15", "tab:purple", ":"),
               (t_reg, f"t_reg {1e6 * (t_reg - t_en):.2f} us after EN", "tab:green", "-."))
    for when, label, colour, style in markers:
        for axis in axes:
            axis.axvline(1e6 * when, color=colour, linestyle=style, linewidth=1,
                         label=label if axis is axes[0] else None)
    axes[0].annotate("EN \u2191", xy=(1e6 * t_en, 0.45), xytext=(1e6 * t_en + 1.2, 0.45), va="center",
                     arrowprops={"arrowstyle": "->", "color": "k", "linewidth": 0.8})
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].legend(loc="upper left", fontsize=8)

    figure.tight_layout()
    figure.savefig(arguments.image, dpi=90)
    print(f"wrote {arguments.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

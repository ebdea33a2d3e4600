#!/usr/bin/env python3
"""Draws VOUT, the ramp code and the VIN current of a wake table."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import figures  # noqa: E402


def main(table_path, image_path, supply=1.8):
    table = figures.read_table(table_path, figures.WAKE_COLUMNS)
    time_us = 1e6 * table["time"]
    codes = figures.decode_codes(table["v(seg1)"], table["v(seg0)"], table["v(tap1)"],
                                 table["v(tap0)"], supply)
    active = figures.ramp_active(table, supply) | figures.logic(table["v(ready)"], supply)

    axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))[1]
    axes[0].plot(time_us, table["v(vout)"])
    axes[0].set_ylabel("VOUT (V)")
    axes[1].step(time_us, codes * active - (~active), where="post")
    axes[1].set_ylabel("code")
    axes[1].set_yticks([-1, 0, 5, 10, 15])
    axes[1].set_yticklabels(["SD", "0", "5", "10", "15"])
    axes[2].plot(time_us, 1e3 * table["iin"])
    axes[2].set_ylabel("VIN current (mA)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    plt.tight_layout()
    plt.savefig(image_path, dpi=90)
    print(f"wrote {image_path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], float(os.environ.get("SIGNOFF_VDD", "1.8")))

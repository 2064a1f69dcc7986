# ----------------------------------------------------------------------------
# channel_read.py    full-scale read waveform plot
# ----------------------------------------------------------------------------
# Writes doc/plots/channel_read.png from the channel bench at typical in
# build/plots/channel (make plot-runs).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots/channel")
PNG = Path("doc/plots/channel_read.png")
RECORD = RUN / "spec" / "channel" / "typical" / "channel.txt"

if not RECORD.is_file():
    sys.exit(f"channel_read.py: no record at {RECORD}")
with RECORD.open() as handle:
    names = handle.readline().split()
table = dict(zip(names, np.loadtxt(RECORD, skiprows=1, unpack=True)))
time_ns = table["time"] * 1e9
shown = (time_ns >= 250) & (time_ns <= 520)

fig, (analog, logic) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                    gridspec_kw={"height_ratios": [3, 2]})

# column and output
analog.plot(time_ns[shown], table["column"][shown], color="tab:blue", label="column")
analog.plot(time_ns[shown], table["out"][shown], color="tab:red", linewidth=1.5, label="OUT")
analog.plot(time_ns[shown], table["vref"][shown], color="grey", linestyle=":", label="VREF_OUT")
analog.set_ylabel("voltage (V)")
analog.set_ylim(0, 1.6)
analog.legend(fontsize=7, loc="upper left", ncol=3)
analog.grid(True, alpha=0.3)

# controls as logic traces, each scaled to its own high level
for row, name, label in [(3, "clk", "CLK"), (2, "az", "S_AZ"), (1, "col", "S_COL"), (0, "hold", "HOLD")]:
    trace = table[name][shown]
    level = max(np.max(trace), 1e-9)
    logic.plot(time_ns[shown], row + 0.8 * trace / level, color="black", linewidth=0.7)
logic.set_yticks([0.4, 1.4, 2.4, 3.4], ["HOLD", "S_COL", "S_AZ", "CLK"], fontsize=7)
logic.set_ylim(-0.2, 4)
logic.set_xlabel("time (ns)")
logic.set_xlim(250, 520)
logic.grid(True, axis="x", alpha=0.3)

fig.suptitle("Full-scale read, channel bench, typical, extracted sampling core", fontsize=9)
fig.tight_layout()
fig.savefig(PNG)
print(f"wrote {PNG}")

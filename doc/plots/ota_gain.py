# ----------------------------------------------------------------------------
# ota_gain.py    OTA DC gain over the output range plot
# ----------------------------------------------------------------------------
# Writes doc/plots/ota_gain.png from the ota_dc bench at the four corners in
# build/plots/ota_dc (make plot-runs).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots/ota_dc")
PNG = Path("doc/plots/ota_gain.png")
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]

fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for corner in CORNERS:
    record = RUN / "spec" / "ota_dc" / corner / "ota_dc.txt"
    if not record.is_file():
        sys.exit(f"ota_gain.py: no record at {record}")
    level, gain_db = np.loadtxt(record, skiprows=1, unpack=True)
    axis.plot(level, gain_db, marker=".", label=corner)

axis.axhline(66, color="black", linestyle="--", linewidth=1, label="limit, 66 dB")
axis.set_xlabel("output level (V)")
axis.set_ylabel("DC gain (dB)")
axis.set_xlim(0.28, 0.82)
axis.legend(fontsize=7, loc="center", bbox_to_anchor=(0.5, 0.32), ncol=5)
axis.grid(True, alpha=0.3)
axis.set_title("OTA DC gain over the output range, ota_dc bench, schematic", fontsize=9)
fig.tight_layout()
fig.savefig(PNG)
print(f"wrote {PNG}")

# ----------------------------------------------------------------------------
# linearity.py    linearity residuals plot
# ----------------------------------------------------------------------------
# Writes doc/plots/linearity.png from the linearity bench at the four corners
# in build/plots/linearity (make plot-runs).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots/linearity")
PNG = Path("doc/plots/linearity.png")
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]

fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for corner in CORNERS:
    record = RUN / "spec" / "linearity" / corner / "linearity_residuals.txt"
    if not record.is_file():
        sys.exit(f"linearity.py: no record at {record}")
    swing, held, residual_mv = np.loadtxt(record, skiprows=1, unpack=True)
    order = np.argsort(swing)
    axis.plot(swing[order], residual_mv[order], marker="o", label=corner)

# the 0.1% limit of 0.5 V
for bound in (-0.5, 0.5):
    axis.axhline(bound, color="black", linestyle="--", linewidth=1)
axis.set_xlabel("column swing (V)")
axis.set_ylabel("residual from the fitted line (mV)")
axis.set_ylim(-0.6, 0.6)
axis.legend(fontsize=7, ncol=4, loc="center", bbox_to_anchor=(0.5, 0.22))
axis.grid(True, alpha=0.3)
axis.set_title("Held output residuals, linearity bench, extracted sampling core (limit dashed)", fontsize=9)
fig.tight_layout()
fig.savefig(PNG)
print(f"wrote {PNG}")

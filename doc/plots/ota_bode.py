# ----------------------------------------------------------------------------
# ota_bode.py    transfer loop gain Bode plot
# ----------------------------------------------------------------------------
# Writes doc/plots/ota_bode.png from the ota_loop bench at the four corners in
# build/plots/ota_loop (make plot-runs), at the 0.55 V output level.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots/ota_loop")
PNG = Path("doc/plots/ota_bode.png")
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
LEVEL = "0.55"

fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
for corner in CORNERS:
    record = RUN / "spec" / "ota_loop" / corner / f"ota_loop_{LEVEL}.txt"
    if not record.is_file():
        sys.exit(f"ota_bode.py: no record at {record}")
    frequency, loop_db, loop_phase = np.loadtxt(record, skiprows=1, unpack=True)
    magnitude.semilogx(frequency, loop_db, label=corner)
    phase.semilogx(frequency, loop_phase, label=corner)

magnitude.axhline(0, color="black", linewidth=0.8)
magnitude.set_ylabel("loop gain (dB)")
magnitude.set_ylim(-60, 50)
magnitude.legend(fontsize=7, ncol=4, loc="lower left")
magnitude.grid(True, which="both", alpha=0.3)

phase.axhline(-180, color="black", linewidth=0.8)
phase.axhline(-120, color="black", linestyle="--", linewidth=0.8)
phase.set_ylabel("phase (deg)")
phase.set_yticks([-270, -180, -120, -60, 0])
phase.set_ylim(-300, 15)
phase.text(1.3e4, -115, "60 deg margin", fontsize=7)
phase.set_xlabel("frequency (Hz)")
phase.set_xlim(1e4, 3e9)
phase.grid(True, which="both", alpha=0.3)

fig.suptitle(f"Transfer loop gain at {LEVEL} V output, ota_loop bench, extracted sampling core", fontsize=9)
fig.tight_layout()
fig.savefig(PNG)
print(f"wrote {PNG}")

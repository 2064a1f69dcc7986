# ----------------------------------------------------------------------------
# splitlength.py    split-length study plot
# ----------------------------------------------------------------------------
# Writes doc/plots/splitlength.png from the four-corner run in
# build/splitlength (make splitlength).

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter, ScalarFormatter

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/splitlength")
PNG = Path("doc/plots/splitlength.png")
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
PLACES = [("sink", "column sink, hv"), ("load", "first-stage load"), ("source", "second-stage source")]
COLOURS = {"sink": "tab:blue", "load": "tab:orange", "source": "tab:green"}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def figures(corner):
    log = RUN / "spec" / "splitlength" / corner / "run.log"
    if not log.is_file():
        sys.exit(f"splitlength.py: no run log at {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


runs = {corner: figures(corner) for corner in CORNERS}

fig, axes = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100)
panels = [(axes[0], "gm_rout", "gm·rout", [20, 30, 50, 100, 150]),
          (axes[1], "rout_kohm", "rout (kOhm)", [10, 20, 50, 100, 200])]
for axis, quantity, label, ticks in panels:
    for place, name in PLACES:
        colour = COLOURS[place]
        composite = [f"{place}_n{count}_{quantity}" for count in (1, 2, 3)]
        single = [f"{place}_n1_{quantity}", f"{place}_single2_{quantity}", f"{place}_single3_{quantity}"]
        for keys, style, marker, title in [(composite, "-", "o", f"{name}, N in series" if axis is axes[0] else None),
                                            (single, "--", "s", None)]:
            typical = [runs["typical"][key] for key in keys]
            low = [min(runs[corner][key] for corner in CORNERS) for key in keys]
            high = [max(runs[corner][key] for corner in CORNERS) for key in keys]
            axis.plot([1, 2, 3], typical, style, marker=marker, color=colour, label=title,
                      markerfacecolor=colour if style == "-" else "white", markersize=5)
            axis.vlines([1, 2, 3], low, high, color=colour, alpha=0.35, linewidth=4)
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_yticks(ticks)
    axis.set_xticks([1, 2, 3])
    axis.set_xlabel("N (Leq = N·La)")
    axis.set_ylabel(label)
    axis.grid(True, which="both", alpha=0.3)

axes[0].plot([], [], "--", marker="s", color="grey", markerfacecolor="white", label="single device, L = Leq")
fig.legend(fontsize=7, loc="lower center", ncol=2, frameon=False)
fig.suptitle("Split-length composites against single devices (typical, bars: four corners)", fontsize=9)
fig.tight_layout(rect=(0, 0.1, 1, 1))
fig.savefig(PNG)
print(f"wrote {PNG}")

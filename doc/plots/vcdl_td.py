# ============================================================================
# vcdl_td.py: VCDL stage delay against VCTRL, writes vcdl_td.png
# ============================================================================
# Figures typed in from vcdl_block at each corner (signoff sim signoff/deskew.toml
# vcdl_block --corner C), schematic netlist, mean of rising and falling edges.

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = {
    "typical":   [(0.8, 595.7), (0.9, 333.9), (1.0, 257.4), (1.1, 233.0), (1.3, 220.9)],
    "slow_cold": [(0.8, 1114.1), (0.9, 477.9), (1.0, 361.7), (1.1, 335.9), (1.12, 333.1), (1.3, 319.5)],
    "fast_hot":  [(0.7, 1204.4), (0.8, 449.5), (0.9, 272.1), (1.0, 213.0), (1.1, 190.0), (1.3, 176.9),
                  (1.48, 173.5)],
}

figure, axes = plt.subplots(figsize=(6, 4), dpi=110)
for corner, points in RUNS.items():
    axes.plot(*zip(*points), "o-", markersize=3, label=corner)
axes.axhline(5000 / 9.5, color="grey", linestyle="--", linewidth=0.8)
axes.text(1.32, 5000 / 9.5 + 15, "5 ns / 9.5", color="grey", fontsize=8)
axes.set_ylim(0, 1200)
axes.set_xlabel("VCTRL (V)")
axes.set_ylabel("stage delay t_D (ps)")
axes.set_title("Loaded VCDL stage delay, schematic")
axes.grid(alpha=0.3)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig("vcdl_td.png")

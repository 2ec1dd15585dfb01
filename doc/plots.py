# ------------------------------------------------------------------------------
# plots.py   the datasheet's curves from the records
# ------------------------------------------------------------------------------
# make plots: reads doc/records/model_sweeps.csv and doc/records/bleed_sweep.csv
# (written by make model-sweeps and make bleed-sweep) and draws
# doc/plot_compression.png, doc/plot_lo_amplitude.png and doc/plot_bleed.png,
# small PNGs for doc/datasheet.md. A missing or empty record fails.
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE, DPI = (5.0, 3.4), 110


def rows(path):
    try:
        with open(path) as f:
            found = list(csv.DictReader(f))
    except OSError as error:
        sys.exit(f"plots: no record {path}: {error}")
    if not found:
        sys.exit(f"plots: {path} holds no rows")
    return found


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


# ---- the model's curves, every corner ---------------------------------------
sweeps = rows("doc/records/model_sweeps.csv")
corners = list(dict.fromkeys(r["corner"] for r in sweeps))
for kind, xlabel, path in (("compression", "RF input, available power (dBm)", "doc/plot_compression.png"),
                           ("lo_amplitude", "LO amplitude at the pins (V peak a side)", "doc/plot_lo_amplitude.png")):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in corners:
        pts = [(float(r["x"]), float(r["cg_db"])) for r in sweeps if r["corner"] == corner and r["curve"] == kind]
        if not pts:
            sys.exit(f"plots: no {kind} curve for {corner}")
        ax.plot(*zip(*pts), marker="." if kind == "lo_amplitude" else None, label=corner)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("conversion gain (dB)")
    ax.set_title(f"Model, {kind.replace('_', ' ')}: make model-sweeps", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, path)

# ---- the bleed sweep --------------------------------------------------------
bleed = rows("doc/records/bleed_sweep.csv")
b = [100 * float(r["bleed"]) for r in bleed]
fig, ax = plt.subplots(figsize=SIZE)
ax.plot(b, [float(r["cg_model_db"]) for r in bleed], marker="o", label="gain, model (dB)")
ax.plot(b, [float(r["cg_tr_db"]) for r in bleed], marker="x", ls="--", label="gain, transistors (dB)")
ax.plot(b, [float(r["iip3_model_dbm"]) for r in bleed], marker="o", label="IIP3, model (dBm)")
ax.plot(b, [float(r["iip3_tr_dbm"]) for r in bleed], marker="x", ls="--", label="IIP3, transistors (dBm)")
ax2 = ax.twinx()
ax2.plot(b, [1e3 * float(r["switch_margin_v"]) for r in bleed], color="grey", marker="s", label="switch margin (mV)")
ax2.set_ylabel("on switch over Vdsat at the LO peak (mV)")
ax.set_xlabel("bleed (% of the tail current)")
ax.set_ylabel("dB, dBm")
ax.set_title("Bleed sweep at ss_hot, 1.08 V: make bleed-sweep", fontsize=9)
ax.grid(alpha=0.3)
lines = ax.get_legend_handles_labels()
lines2 = ax2.get_legend_handles_labels()
ax.legend(lines[0] + lines2[0], lines[1] + lines2[1], fontsize=7)
save(fig, "doc/plot_bleed.png")

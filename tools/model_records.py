import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold")
STYLE = {"figsize": (6, 3.4), "dpi": 90}
COMMAND = "make records"


def read(run, corner, name):
    return codes.read_table(os.path.join(run, corner, name))


def write_page(run, output):
    sndr = {corner: read(run, corner, "sndr.txt") for corner in CORNERS}
    linearity = {corner: read(run, corner, "linearity.txt") for corner in CORNERS}
    lines = [
        "# Model records",
        "",
        f"Written by tools/model_records.py from `{COMMAND}`, which runs benches/model.py records",
        "through `signoff sim benches/records/fold_adc.toml` at each corner. The model takes its",
        "parameters from block simulations at the corner (schematic, folder bank extracted) and",
        "the fixed mismatch draw of the model bench; its noise is an estimate from .noise and kT/C.",
        "",
        "## SNDR against input frequency",
        "",
        "4096 samples at 100 MS/s, -0.5 dBFS, coherent cycle counts.",
        "",
        "| Input (MHz) | " + " | ".join(f"SNDR {c} (dB)" for c in CORNERS) + " | " +
        " | ".join(f"ENOB {c}" for c in CORNERS) + " |",
        "|---" * (1 + 2 * len(CORNERS)) + "|",
    ]
    frequencies = codes.column(sndr["tt"], "frequency_mhz")
    for row, frequency in enumerate(frequencies):
        values = [f"{codes.column(sndr[c], 'sndr_db')[row]:.2f}" for c in CORNERS]
        values += [f"{codes.column(sndr[c], 'enob')[row]:.2f}" for c in CORNERS]
        lines.append(f"| {frequency:.2f} | " + " | ".join(values) + " |")
    lines += ["", "## Linearity", "",
              "Transitions of a ramp in steps of 1/64 LSB, against the ideal ones at x = 1 to 63, mid trim.", "",
              "| Corner | Largest DNL (LSB) | Largest INL (LSB) |", "|---|---|---|"]
    for corner in CORNERS:
        dnl = codes.column(linearity[corner], "dnl_lsb")[:-1]
        inl = codes.column(linearity[corner], "inl_lsb")
        lines.append(f"| {corner} | {max(dnl, key=abs):+.3f} | {max(inl, key=abs):+.3f} |")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return sndr, linearity


def plot(sndr, linearity, folder):
    plt.figure(**STYLE)
    for corner in CORNERS:
        plt.plot(codes.column(sndr[corner], "frequency_mhz"), codes.column(sndr[corner], "sndr_db"),
                 "o-", ms=3, label=corner)
    plt.axhline(34, color="grey", lw=0.8, ls="--")
    plt.xlabel("input frequency (MHz)")
    plt.ylabel("SNDR (dB)")
    plt.title("Model, fixed mismatch draw, -0.5 dBFS", fontsize=9)
    plt.legend(fontsize=8)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(os.path.join(folder, "model_sndr.png"))
    plt.close()

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    table = linearity["tt"]
    code = codes.column(table, "code")
    axes[0].bar(code[:-1], codes.column(table, "dnl_lsb")[:-1], width=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(code, codes.column(table, "inl_lsb"), "o-", ms=2.5)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title("Model at tt, fixed mismatch draw", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_linearity.png"))
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: model_records.py RUN_FOLDER PAGE PLOT_FOLDER")
    try:
        sndr, linearity = write_page(argv[0], argv[1])
    except codes.MeasurementError as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1
    plot(sndr, linearity, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

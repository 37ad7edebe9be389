import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402

STYLE = {"figsize": (6, 3.4), "dpi": 90}


def transfer(table_path, title, output):
    pairs = codes.samples(codes.read_table(table_path), 12e-9)
    plt.figure(**STYLE)
    plt.step(range(len(pairs)), [ideal for ideal, _ in pairs], where="mid", label="ideal", lw=1)
    plt.plot(range(len(pairs)), [code for _, code in pairs], "o", ms=2.5, label="transistors")
    plt.xlabel("sample")
    plt.ylabel("code")
    plt.title(title, fontsize=9)
    plt.legend(fontsize=8)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(output)
    plt.close()


def fine_signals(table_path, output):
    table = codes.read_table(table_path)
    step = 8                              # every 8th point of the ramp keeps the file small
    xs = [(vd - codes.FULL_SCALE_LOW) / codes.LSB for vd in codes.column(table, "v(d)")][::step]
    plt.figure(**STYLE)
    for signal in range(16):
        values = codes.column(table, f"s{signal}")[::step]
        plt.plot(xs, values, lw=0.8, color="C0" if signal % 4 == 0 else "C1")
    plt.xlim(-2, 66)
    plt.xlabel("input x (LSB)")
    plt.ylabel("s_i (V differential)")
    plt.title("Fine signals s0 to s15, tt, mismatch sample 1, folder bank extracted", fontsize=9)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(output)
    plt.close()


def bandwidth(tables, output):
    """-3 dB frequency at each transition, from the bandwidth bench's transitions.txt of
    each slow corner."""
    plt.figure(**STYLE)
    for (corner, path), colour in zip(tables, ("C3", "C0")):
        table = codes.read_table(path)
        xs = codes.column(table, "x")
        plt.plot(xs, codes.column(table, "f3db_mhz"), "-", color=colour, lw=1,
                 label=f"{corner}, to the comparator input")
        plt.plot(xs, codes.column(table, "latch_f3db_mhz"), "--", color=colour, lw=1,
                 label=f"{corner}, to the latch input")
    plt.axhline(100, color="k", lw=0.8)
    plt.xlim(0, 64)
    plt.ylim(bottom=85)
    plt.xlabel("transition x (LSB)")
    plt.ylabel("-3 dB (MHz)")
    plt.title("Chain bandwidth at each transition, schematic, folder bank extracted", fontsize=9)
    plt.legend(fontsize=7, ncol=2, loc="lower center")
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(output)
    plt.close()


def main(argv):
    if len(argv) != 6:
        raise SystemExit("usage: plots.py RAMP_TABLE SINE_TABLE FINE_SIGNAL_TABLE "
                         "BANDWIDTH_SS_HOT BANDWIDTH_SS_COLD OUTPUT_FOLDER")
    ramp, sine, signals, hot, cold, folder = argv
    os.makedirs(folder, exist_ok=True)
    try:
        transfer(ramp, "64-step ramp at code centres, 100 MS/s, tt (folder bank extracted)",
                 os.path.join(folder, "ramp_tt.png"))
        transfer(sine, "4.81 MHz sine at -0.5 dBFS, 100 MS/s, tt (folder bank extracted)",
                 os.path.join(folder, "sine_tt.png"))
        fine_signals(signals, os.path.join(folder, "fine_signals_tt.png"))
        bandwidth([("ss_hot", hot), ("ss_cold", cold)], os.path.join(folder, "bandwidth.png"))
    except codes.MeasurementError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

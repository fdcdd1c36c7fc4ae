"""Plot of a packet run: Q2's lag behind DIN per edge, and WAKE, for the datasheet.

    python3 tools/plot_lock.py RUN_FOLDER doc/lock_tt.png

RUN_FOLDER is a packet bench's folder (it holds packet/data.txt).
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CHIP = 1e-6


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    return columns


def edges(times, values, level):
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1], values[k]
        if (a < level) != (b < level):
            t = times[k - 1] + (level - a) * (times[k] - times[k - 1]) / (b - a)
            found.append((t, 1 if b > a else -1))
    return found


def main():
    folder, output = sys.argv[1], sys.argv[2]
    data = read(f"{folder}/packet/data.txt")
    time = data["time"]
    level = max(data["v(en)"]) / 2
    din = edges(time, data["v(din)"], level)
    q2 = edges(time, data["v(xdut.q2)"], level)
    release = next(t for t, d in edges(time, data["v(xdut.preset)"], level) if d < 0)

    # each Q2 edge against the DIN edge of its direction one chip earlier
    lags = []
    for t, d in q2:
        if t < release:
            continue
        sources = [s for s, e in din if e == d and abs(t - CHIP - s) < CHIP / 2]
        if sources:
            lags.append((t * 1e6, (t - sources[0] - CHIP) / CHIP * 100))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot([x for x, _ in lags], [y for _, y in lags], ".", markersize=3)
    top.axhline(5, color="grey", linewidth=0.8)
    top.axhline(-5, color="grey", linewidth=0.8)
    top.axvline(release * 1e6, color="tab:red", linewidth=0.8)
    top.set_ylabel("Q2 lag error (% of chip)")
    top.set_ylim(-30, 30)
    bottom.plot([t * 1e6 for t in time], data["v(wake)"], label="WAKE")
    bottom.plot([t * 1e6 for t in time], data["v(din)"], linewidth=0.3, label="DIN")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()

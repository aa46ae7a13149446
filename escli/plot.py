"""Plot of one episode: reservoir, buffer and inductor current.

python3 -m escli.plot EPISODE.dat OUTPUT.png, with the file the episode bench writes.
"""

import sys

from .spicedata import DataError, read_wrdata


def plot_episode(data_path, image_path, title="Escli episode, typical corner, drawn core extracted"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = read_wrdata(data_path)
    for name in ("time", "vres", "vbuf", "il"):
        if name not in columns:
            raise DataError(f"{data_path}: no column {name}")
    time_ms = [t * 1e3 for t in columns["time"]]

    figure, (voltages, current) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    voltages.plot(time_ms, columns["vres"], label="reservoir")
    voltages.plot(time_ms, columns["vbuf"], label="buffer")
    voltages.set_ylabel("V")
    voltages.legend(loc="center left")
    voltages.grid(alpha=0.3)
    current.plot(time_ms, [i * 1e3 for i in columns["il"]], color="tab:red")
    current.set_ylabel("inductor mA")
    current.set_xlabel("time (ms)")
    current.grid(alpha=0.3)
    voltages.set_title(title)
    figure.tight_layout()
    figure.savefig(image_path)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m escli.plot EPISODE.dat OUTPUT.png", file=sys.stderr)
        return 2
    try:
        plot_episode(*argv)
    except DataError as error:
        print(f"escli.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

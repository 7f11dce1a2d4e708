import argparse
import sys
from pathlib import Path

from jesper import MeasurementError
from jesper.waves import read_wrdata


def _find(folder):
    folder = Path(folder)
    if folder.is_file():
        return folder
    found = sorted(folder.glob("**/fire.txt"))
    if not found:
        raise MeasurementError(f"no fire.txt under {folder}")
    return found[0]


def plot(source, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = read_wrdata(_find(source))
    time = record.time * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=90)
    top.plot(time, record.get("tx"), lw=0.8, label="tx")
    top.plot(time, record.get("lin"), lw=0.6, label="lin")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, record.get("il") * 1e3, lw=0.8, color="C2")
    bottom.set_ylabel("inductor current (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jesper.plot",
                                     description="Plot tx and the inductor current of a fire run.")
    parser.add_argument("source", help="fire.txt, or a folder that holds one")
    parser.add_argument("target", help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.source, arguments.target)
    except MeasurementError as error:
        print(f"jesper.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# post_sparam.py  S-parameter figures of both gain modes
# ---------------------------------------------------------------------------
import sys

from beilna_meas.command import Parser, run, run_folder
from beilna_meas.sparam import figures
from beilna_meas.touchstone import read_touchstone

MODES = ("hg", "lg")


def parse(argv):
    parser = Parser(prog="python3 -m beilna_meas.post_sparam",
                    description="Print S21, worst S11 and S22, and least K of hg.s2p and lg.s2p.")
    parser.add_argument("--start", type=float, required=True, help="first frequency of the sweep (Hz)")
    parser.add_argument("--stop", type=float, required=True, help="last frequency of the sweep (Hz)")
    parser.add_argument("--points", type=int, required=True, help="points of the linear sweep")
    parser.add_argument("--dir", help="directory with hg.s2p and lg.s2p (default: $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def measure(arguments):
    """Return every (name, value) row, or raise before any is printed."""
    directory = run_folder(arguments)

    results = {}
    for mode in MODES:
        path = directory / f"{mode}.s2p"
        network = read_touchstone(path, arguments.start, arguments.stop, arguments.points)
        try:
            results[mode] = figures(network.f, network.s)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from error

    rows = []
    for field, name in (("s21_db", "s21_{}_db"), ("s11_db", "s11_{}_db"),
                        ("s22_db", "s22_{}_db"), ("k_min", "k_{}_min")):
        for mode in MODES:
            rows.append((name.format(mode), getattr(results[mode], field)))
    return rows


def main(argv=None):
    return run("post_sparam", parse, measure, argv)


if __name__ == "__main__":
    sys.exit(main())

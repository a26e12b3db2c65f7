# ---------------------------------------------------------------------------
# post_diff.py  Mixed-mode figures of beilna_diff in both gain modes
# ---------------------------------------------------------------------------
import sys

from beilna_meas.command import Parser, run, run_folder
from beilna_meas.fourport import figures, read_fourport
from beilna_meas.sparam import STABILITY_HIGH, STABILITY_LOW
from beilna_meas.touchstone import RELATIVE_TOLERANCE

MODES = ("hg", "lg")

# Printed after sdd21 and step_db, in order, with the field of fourport.Figures
ROWS = (
    ("sdd11_{}_db",        "sdd11_db"),
    ("sdd22_{}_db",        "sdd22_db"),
    ("scd21_below_{}_db",  "scd21_below_db"),
    ("imbalance_{}_db",    "imbalance_db"),
    ("imbalance_{}_deg",   "imbalance_deg"),
)
STABILITY_ROWS = (
    ("kdd_{}_min",         "kdd_min"),
    ("kcc_{}_min",         "kcc_min"),
)


def parse(argv):
    parser = Parser(prog="python3 -m beilna_meas.post_diff",
                    description="Print the mixed-mode gain, match, balance and least K of hg.dat and lg.dat.")
    parser.add_argument("--start", type=float, required=True, help="first frequency of the sweep (Hz)")
    parser.add_argument("--stop", type=float, required=True, help="last frequency of the sweep (Hz)")
    parser.add_argument("--points", type=int, required=True, help="points of the linear sweep")
    parser.add_argument("--dir", help="directory with hg.dat and lg.dat (default: $SIGNOFF_DIR)")
    parser.add_argument("--no-stability", action="store_true",
                        help="leave out the K figures, for a sweep of the band alone")
    return parser.parse_args(argv)


def check_stability_sweep(arguments):
    low = arguments.start > STABILITY_LOW * (1 + RELATIVE_TOLERANCE)
    high = arguments.stop < STABILITY_HIGH * (1 - RELATIVE_TOLERANCE)
    if low or high:
        raise ValueError(
            f"the K figures need a sweep over 0.1-10 GHz, the deck asked for "
            f"{arguments.start:.7g} to {arguments.stop:.7g} Hz (--no-stability leaves them out)")


def measure(arguments):
    """Return every (name, value) row, or raise before any is printed."""
    directory = run_folder(arguments)
    stability = not arguments.no_stability
    if stability:
        check_stability_sweep(arguments)

    results = {}
    for mode in MODES:
        path = directory / f"{mode}.dat"
        network = read_fourport(path, arguments.start, arguments.stop, arguments.points)
        try:
            results[mode] = figures(network.f, network.s, stability)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from error

    rows = [(f"sdd21_{mode}_db", results[mode].sdd21_db) for mode in MODES]
    rows.append(("step_db", results["hg"].sdd21_db - results["lg"].sdd21_db))
    for name, field in ROWS + (STABILITY_ROWS if stability else ()):
        rows += [(name.format(mode), getattr(results[mode], field)) for mode in MODES]
    return rows


def main(argv=None):
    return run("post_diff", parse, measure, argv)


if __name__ == "__main__":
    sys.exit(main())

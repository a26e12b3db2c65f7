# ---------------------------------------------------------------------------
# post_iip3.py  Two-tone IIP3 from the output waveform
# ---------------------------------------------------------------------------
import sys

from beilna_meas.command import Parser, run, run_folder
from beilna_meas.spectrum import read_waveform, two_tone


def parse(argv):
    parser = Parser(prog="python3 -m beilna_meas.post_iip3",
                    description="Print the worst-side IIP3 of a two-tone RFOUT waveform.")
    parser.add_argument("--file", required=True, help="wrdata file of time and v(RFOUT)")
    parser.add_argument("--tone1", type=float, required=True, help="first tone (Hz)")
    parser.add_argument("--tone2", type=float, required=True, help="second tone (Hz)")
    parser.add_argument("--pin-dbm", type=float, required=True, help="available power of each tone (dBm)")
    parser.add_argument("--start", type=float, required=True, help="first time of the window (s)")
    parser.add_argument("--stop", type=float, required=True, help="last time of the window (s)")
    parser.add_argument("--dir", help="directory with the file (default: $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def measure(arguments):
    """Return every (name, value) row, or raise before any is printed."""
    path = run_folder(arguments) / arguments.file
    waveform = read_waveform(path, arguments.start, arguments.stop)
    try:
        result = two_tone(waveform, arguments.tone1, arguments.tone2, arguments.pin_dbm)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    return list(result._asdict().items())


def main(argv=None):
    return run("post_iip3", parse, measure, argv)


if __name__ == "__main__":
    sys.exit(main())

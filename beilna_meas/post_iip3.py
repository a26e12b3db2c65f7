# ---------------------------------------------------------------------------
# post_iip3.py  Two-tone IIP3 and IM3 slope from the output waveforms
# ---------------------------------------------------------------------------
import sys

from beilna_meas.command import Parser, run, run_folder
from beilna_meas.spectrum import im3_slope, read_waveform, two_tone


def parse(argv):
    parser = Parser(prog="python3 -m beilna_meas.post_iip3",
                    description="Print the worst-side IIP3 of two-tone RFOUT waveforms at three levels.")
    parser.add_argument("--file", required=True, help="wrdata file of time and v(RFOUT) for the IIP3 figure")
    parser.add_argument("--pin-dbm", type=float, required=True, help="available power of each tone in --file (dBm)")
    parser.add_argument("--slope-file", required=True, help="wrdata file at the higher level of the IM3 slope")
    parser.add_argument("--slope-pin-dbm", type=float, required=True,
                        help="available power of each tone in --slope-file (dBm), above --pin-dbm")
    parser.add_argument("--large-file", required=True, help="wrdata file at the large-signal level")
    parser.add_argument("--large-pin-dbm", type=float, required=True,
                        help="available power of each tone in --large-file (dBm)")
    parser.add_argument("--tone1", type=float, required=True, help="first tone (Hz)")
    parser.add_argument("--tone2", type=float, required=True, help="second tone (Hz)")
    parser.add_argument("--start", type=float, required=True, help="first time of the window (s)")
    parser.add_argument("--stop", type=float, required=True, help="last time of the window (s)")
    parser.add_argument("--dir", help="directory with the files (default: $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def level(arguments, name, pin_dbm):
    path = run_folder(arguments) / name
    waveform = read_waveform(path, arguments.start, arguments.stop)
    try:
        return two_tone(waveform, arguments.tone1, arguments.tone2, pin_dbm)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def measure(arguments):
    """Return every (name, value) row, or raise before any is printed."""
    small = level(arguments, arguments.file, arguments.pin_dbm)
    slope = level(arguments, arguments.slope_file, arguments.slope_pin_dbm)
    large = level(arguments, arguments.large_file, arguments.large_pin_dbm)
    rows = list(small._asdict().items())
    rows.append(("im3_slope", im3_slope(small, slope, arguments.pin_dbm, arguments.slope_pin_dbm)))
    rows.append(("iip3_large_dbm", large.iip3_dbm))
    return rows


def main(argv=None):
    return run("post_iip3", parse, measure, argv)


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# post_iip3.py  Two-tone IIP3 and IM3 slope from the output waveforms
# ---------------------------------------------------------------------------
import sys

from beilna_meas.command import Parser, run, run_folder
from beilna_meas.spectrum import im3_slope, read_waveform, two_tone


def parse(argv):
    parser = Parser(prog="python3 -m beilna_meas.post_iip3",
                    description="Print the worst-side IIP3 of a two-tone RFOUT waveform, with the IM3 "
                                "slope to a second level and the IIP3 at a large-signal level if given.")
    parser.add_argument("--file", required=True, help="wrdata file of time and v(RFOUT) for the IIP3 figure")
    parser.add_argument("--pin-dbm", type=float, required=True, help="available power of each tone in --file (dBm)")
    parser.add_argument("--slope-file", help="wrdata file at the higher level of the IM3 slope")
    parser.add_argument("--slope-pin-dbm", type=float,
                        help="available power of each tone in --slope-file (dBm), above --pin-dbm")
    parser.add_argument("--large-file", help="wrdata file at the large-signal level")
    parser.add_argument("--large-pin-dbm", type=float,
                        help="available power of each tone in --large-file (dBm)")
    parser.add_argument("--tone1", type=float, required=True, help="first tone (Hz)")
    parser.add_argument("--tone2", type=float, required=True, help="second tone (Hz)")
    parser.add_argument("--start", type=float, required=True, help="first time of the window (s)")
    parser.add_argument("--stop", type=float, required=True, help="last time of the window (s)")
    parser.add_argument("--dir", help="directory with the files (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # each extra level needs its file and its power together
    for file_option, level_option in (("--slope-file", "--slope-pin-dbm"), ("--large-file", "--large-pin-dbm")):
        given = [getattr(arguments, option[2:].replace("-", "_")) is not None
                 for option in (file_option, level_option)]
        if any(given) and not all(given):
            missing = file_option if not given[0] else level_option
            parser.error(f"{missing} is required with {level_option if not given[0] else file_option}")
    return arguments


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
    rows = list(small._asdict().items())
    if arguments.slope_file is not None:
        slope = level(arguments, arguments.slope_file, arguments.slope_pin_dbm)
        rows.append(("im3_slope", im3_slope(small, slope, arguments.pin_dbm, arguments.slope_pin_dbm)))
    if arguments.large_file is not None:
        large = level(arguments, arguments.large_file, arguments.large_pin_dbm)
        rows.append(("iip3_large_dbm", large.iip3_dbm))
    return rows


def main(argv=None):
    return run("post_iip3", parse, measure, argv)


if __name__ == "__main__":
    sys.exit(main())

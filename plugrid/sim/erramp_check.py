"""Hand checks of the error amp's DC gain, GBW and offset spread against its bench runs at tt."""
import statistics
import sys
from dataclasses import replace
from pathlib import Path

from plugrid.sim import report
from plugrid.sizing import devices, erramp

PROG = "python -m plugrid.sim.erramp_check"
CORNER = "tt"

# DRAWN ERROR AMP
LOAD_UNITS = 4
SECOND_UNITS = 40
SECOND_LENGTH = 0.5
SECOND_CURRENT = 180e-6
MILLER = 0.80e-12
COMPNET_C2 = 0.997e-12

# LIMITS
GAIN_TOLERANCE_DB = 3.0
GBW_TOLERANCE = 0.20
SIGMA_TOLERANCE = 0.30
# The plan's probe of the pair alone, eight Nx 1 units a side over 40 seeds at tt.
PAIR_SIGMA_MV = 1.3
SAMPLES = 40


CheckError = report.CheckError


# HAND FIGURES
def hand_figures(table):
    """DC gain in dB and GBW in MHz of the drawn amplifier at tt, from the sizing's node table."""
    design = replace(erramp.Design(), second_length=SECOND_LENGTH)
    try:
        node, = erramp.node_table(table, [CORNER], design, COMPNET_C2, LOAD_UNITS, SECOND_UNITS,
                                  SECOND_CURRENT, MILLER)
    except devices.DeviceTableError as error:
        raise CheckError(str(error)) from None
    return node.gain_db, 1e-6 * node.gbw


# COMPARISONS
run_figure = report.run_figure
relative_difference = report.relative_difference


def compare_gain(run_text, hand_db, tolerance_db=GAIN_TOLERANCE_DB):
    """Measured and hand DC gain in dB and their difference, refused past the tolerance."""
    measured = run_figure(run_text, "gain_db", "the erramp_ac run")
    difference = measured - hand_db
    if abs(difference) > tolerance_db:
        raise CheckError("gain %.2f dB against %.2f dB by hand, %+.2f dB, past %.2f dB"
                         % (measured, hand_db, difference, tolerance_db))
    return measured, hand_db, difference


def compare_gbw(run_text, hand_mhz, tolerance=GBW_TOLERANCE):
    """Measured and hand GBW in MHz and their relative difference, refused past the tolerance."""
    measured = run_figure(run_text, "gbw_mhz", "the erramp_ac run")
    difference = relative_difference(measured, hand_mhz)
    if difference > tolerance:
        raise CheckError("GBW %.1f MHz against %.1f MHz by hand, %.1f %% apart, past %.1f %%"
                         % (measured, hand_mhz, 100 * difference, 100 * tolerance))
    return measured, hand_mhz, difference


def offset_spread(sample_texts, samples=SAMPLES):
    """Sample sigma and largest magnitude in mV of the offsets, one from each run."""
    if len(sample_texts) != samples:
        raise CheckError("%d offset runs where %d samples were expected" % (len(sample_texts), samples))
    values = [run_figure(text, "offset_mv", "offset run %d" % number)
              for number, text in enumerate(sample_texts, 1)]
    return statistics.stdev(values), max(abs(value) for value in values)


def compare_sigma(sample_texts, pair_mv=PAIR_SIGMA_MV, tolerance=SIGMA_TOLERANCE):
    """Sigma of the offsets, the pair's sigma and their relative difference, refused past the tolerance."""
    sigma, largest = offset_spread(sample_texts)
    difference = relative_difference(sigma, pair_mv)
    if difference > tolerance:
        raise CheckError("offset sigma %.3f mV (largest magnitude %.3f mV) against %.3f mV for the pair alone, "
                         "%.1f %% apart, past %.1f %%" % (sigma, largest, pair_mv, 100 * difference, 100 * tolerance))
    return sigma, largest, difference


# COMMAND
def comparison_lines(ac_text, sample_texts, table):
    """One line per comparison, and whether all passed."""
    try:
        hand_db, hand_mhz = hand_figures(table)
    except CheckError as failure:
        return ["hand   FAIL  %s" % failure], False
    checks = [("gain", lambda: compare_gain(ac_text, hand_db),
               lambda measured, hand, difference: "gain %.2f dB, by hand %.2f dB, difference %+.2f dB"
               % (measured, hand, difference)),
              ("gbw", lambda: compare_gbw(ac_text, hand_mhz),
               lambda measured, hand, difference: "GBW %.1f MHz, by hand %.1f MHz, %.1f %% apart"
               % (measured, hand, 100 * difference)),
              ("sigma", lambda: compare_sigma(sample_texts),
               lambda sigma, largest, difference: "offset sigma %.3f mV over %d samples (largest magnitude %.3f mV), "
               "pair alone %.3f mV, %.1f %% apart" % (sigma, SAMPLES, largest, PAIR_SIGMA_MV, 100 * difference))]
    return report.comparisons(checks)


def main(argv=None):
    parser = report.Parser(prog=PROG, description=__doc__.splitlines()[0], allow_abbrev=False)
    parser.add_argument("--ac", required=True, help="output of the erramp_ac run at tt")
    parser.add_argument("--offset", required=True, nargs="+", help="outputs of the erramp_dc mismatch runs at tt")
    parser.add_argument("--report", required=True, help="report file to write")
    args = parser.parse_args(argv)
    paths = [args.ac] + args.offset
    if len({Path(path).resolve() for path in args.offset}) != len(args.offset):
        sys.stderr.write("%s: an offset run is given twice\n" % PROG)
        return 2
    texts = report.read_inputs(PROG, [(number, path) for number, path in enumerate(paths)])
    if texts is None:
        return 2
    texts = [texts[number] for number in range(len(paths))]
    try:
        table = devices.load()
    except devices.DeviceTableError as error:
        sys.stderr.write("%s: %s\n" % (PROG, error))
        return 2
    lines, passed = comparison_lines(texts[0], texts[1:], table)
    return report.conclude(PROG, lines, passed, args.report)

if __name__ == "__main__":
    sys.exit(main())

"""A long settled run of the steady deck's circuit, and the start table's entries, to hold the one to the other."""
import re
import sys
from pathlib import Path

from plugrid.sim import converter, ngspice, report
from plugrid.sizing import devices

PROG = "python -m plugrid.sim.converter_settled"
COMMAND = "make converter_settled"
# 3 us of the closed loop, whose slowest pole near 1 MHz has a time constant of 150 to 195 ns.
PERIODS = 300


class StartError(ValueError):
    """A start table or a settled run that cannot be read."""


# SETTLED RUN
def settle(corner_name, load, folder, paths=converter.Paths(), periods=PERIODS):
    """The state at the last clock edge of a long run, refused unless the last two recorded edges agree."""
    try:
        state = converter.settle(corner_name, load, paths, folder, periods)
    except converter.ConverterError as error:
        raise StartError(str(error)) from None
    return state, state.pop("seconds")


def settled_text(state, corner_name, load, periods=PERIODS):
    head = ("* `%s`: the steady deck's circuit at %s and %g mA for %d periods (%g us) from a rough start, "
            "its state at the last clock edge, t = %g s" % (COMMAND, corner_name, 1e3 * load, periods,
                                                          1e6 * periods * converter.PERIOD, converter.edge(periods)))
    names = [name for name, _ in converter.NODES] + ["lx"]
    return "\n".join([head] + ["%s = %.9g" % (name, state[name]) for name in names]) + "\n"


# START TABLE
# A number, a name or a symbol of the table's .func expressions.
TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)|([A-Za-z_]\w*)"
                   r"|(==|<=|>=|<|>|\?|:|\(|\)|-))")


def tokens(text, where):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise StartError("%s: cannot read %r" % (where, text[position:position + 20]))
        number, name, symbol = match.groups()
        found.append(("number", float(number)) if number is not None else ("name", name) if name else
                     ("symbol", symbol))
        position = match.end()
    return found


def function_body(table_text, name):
    """The expression of the one '.func start_NAME(corner, load) {...}' line of the table."""
    pattern = re.compile(r"^\.func\s+start_%s\s*\(\s*corner\s*,\s*load\s*\)\s*\{(.*)\}\s*$" % re.escape(name),
                         re.IGNORECASE)
    bodies = [m.group(1) for m in map(pattern.match, table_text.splitlines()) if m]
    if len(bodies) != 1:
        raise StartError("the start table holds %d functions start_%s(corner, load) where one was expected"
                         % (len(bodies), name))
    return bodies[0]


def start_value(table_text, name, corner, load):
    """start_NAME(corner, load) of the table, refused unless a true 'corner == N' branch leads to it."""
    where = "start_%s" % name
    found = tokens(function_body(table_text, name), where)

    def peek():
        return found[0] if found else ("end", None)

    def take(kind, value=None):
        token = peek()
        if token[0] != kind or (value is not None and token[1] != value):
            raise StartError("%s: %s where %s was expected" % (where, "the end" if token[1] is None else token[1],
                                                                value or kind))
        return found.pop(0)[1]

    # Each part gives (value, picked): picked tells whether a true 'corner == N' test chose the value.
    def atom():
        kind, value = peek()
        if (kind, value) == ("symbol", "("):
            take("symbol", "(")
            result = ternary()
            take("symbol", ")")
            return result
        if (kind, value) == ("symbol", "-"):
            take("symbol", "-")
            number, picked = atom()
            return -number, picked
        if kind == "number":
            return take("number"), False
        if kind == "name":
            variable = take("name")
            if variable not in ("corner", "load"):
                raise StartError("%s: unknown name %r" % (where, variable))
            return {"corner": corner, "load": load}[variable], False
        raise StartError("%s: %s where a value was expected" % (where, "the end" if value is None else value))

    def ternary():
        left_token = peek()
        left, picked = atom()
        kind, symbol = peek()
        if not (kind == "symbol" and symbol in ("==", "<", ">", "<=", ">=")):
            if peek() == ("symbol", "?"):
                raise StartError("%s: a value stands where a condition was expected" % where)
            return left, picked
        take("symbol")
        right, _ = atom()
        result = {"==": left == right, "<": left < right, ">": left > right, "<=": left <= right,
                  ">=": left >= right}[symbol]
        take("symbol", "?")
        when_true = ternary()
        take("symbol", ":")
        when_false = ternary()
        if not result:
            return when_false
        corner_test = left_token == ("name", "corner") and symbol == "=="
        return when_true[0], when_true[1] or corner_test

    value, picked = ternary()
    if found:
        raise StartError("%s: %r after the expression" % (where, found[0][1]))
    if not picked:
        raise StartError("%s holds no entry of corner %g" % (where, corner))
    return value


def table_state(table_text, corner_index, load, resistance):
    """Output and inductor current of the table's entry: out, and (lx - out) over the ladder's Rdc."""
    out = start_value(table_text, "out", corner_index, load)
    lx = start_value(table_text, "lx", corner_index, load)
    return out, (lx - out) / resistance


# The start table's entry against the settled run: the output in V and the inductor current in A.
OUT_LIMIT = 1e-3
IL_LIMIT = 2e-3


def compare(table_text, settled_text, corner_index, load, resistance):
    """Output and inductor current of the table's entry and of the settled run, refused past their limits."""
    table_out, table_il = table_state(table_text, corner_index, load, resistance)
    try:
        settled_out = ngspice.figure(settled_text, "out", "the settled run")
        settled_il = ngspice.figure(settled_text, "il", "the settled run")
    except ngspice.SimulationError as error:
        raise StartError(str(error)) from None
    misses = []
    if abs(table_out - settled_out) > OUT_LIMIT:
        misses.append("output %.6f V in the table against %.6f V settled, %+.3f mV past %.1f mV"
                      % (table_out, settled_out, 1e3 * (table_out - settled_out), 1e3 * OUT_LIMIT))
    if abs(table_il - settled_il) > IL_LIMIT:
        misses.append("inductor current %.3f mA in the table against %.3f mA settled, %+.3f mA past %.1f mA"
                      % (1e3 * table_il, 1e3 * settled_il, 1e3 * (table_il - settled_il), 1e3 * IL_LIMIT))
    if misses:
        raise StartError("; ".join(misses))
    return (table_out, settled_out), (table_il, settled_il)


# COMMAND
def main(argv=None):
    parser = report.Parser(prog=PROG, description=__doc__.splitlines()[0], allow_abbrev=False)
    parser.add_argument("--corner", default="tt", choices=converter.CORNERS)
    parser.add_argument("--load", type=float, default=0.06, help="load current in A")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--folder", default="build/converter_settled")
    parser.add_argument("--out", required=True, help="file for the state, 'name = value' lines")
    args = parser.parse_args(argv)
    if args.periods <= converter.CHECK_PERIODS:
        sys.stderr.write("%s: --periods must exceed %d\n" % (PROG, converter.CHECK_PERIODS))
        return 2
    try:
        state, seconds = settle(args.corner, args.load, args.folder, periods=args.periods)
        Path(args.out).write_text(settled_text(state, args.corner, args.load, args.periods))
    except (StartError, ngspice.SimulationError, OSError, devices.DeviceTableError) as error:
        sys.stderr.write("%s: %s\n" % (PROG, error))
        return 1
    print("%s %g mA: out %.6f V, il %.3f mA, vc %.4f V, %.0f s" % (args.corner, 1e3 * args.load, state["out"],
                                                                   1e3 * state["il"], state["vc"], seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main())

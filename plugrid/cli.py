"""The plugrid command."""
import argparse
import sys
from pathlib import Path

from plugrid.prims.base import PrimitiveError
from plugrid.tech import kit


def prim_switch(args):
    from plugrid.prims.switch import Switch

    switch = Switch(args.dev, args.wtotal, args.fingers, args.straps, name=args.name, rows=args.rows,
                    paired=args.paired)
    output = Path(args.output)
    spice = Path(args.spice) if args.spice else output.with_suffix(".spice")
    try:
        switch.write(output, spice)
    except BaseException:
        for path in (output, spice):
            path.unlink(missing_ok=True)
        raise
    print("%s: %d fingers in %d rows, wrote %s and %s" % (switch.name, switch.fingers, switch.rows, output, spice))


def prim_driver(args):
    from plugrid.prims.driver import Driver

    output = Path(args.output)
    spice = Path(args.spice) if args.spice else output.with_suffix(".spice")
    try:
        driver = Driver(args.stages, args.taper, args.first, name=args.name)
        driver.write(output, spice)
    except BaseException:
        for path in (output, spice):
            path.unlink(missing_ok=True)
        raise
    fingers = ", ".join("%d x %g" % (s.fingers, s.nmos_finger) for s in driver.drawn)
    print("%s: %d stages of %s um NMOS fingers, wrote %s and %s" % (driver.name, driver.stages, fingers, output, spice))


def size(args):
    from plugrid.sizing import buck_phase

    argv = ["--table", args.table] if args.table else []
    if args.report:
        argv += ["--report", args.report]
    return buck_phase.main(argv)


def templates(args):
    from plugrid.tech import templates as generator

    return generator.main([])


def parser():
    top = argparse.ArgumentParser(prog="plugrid", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    prim = commands.add_parser("prim", help="one primitive to GDS and SPICE")
    kinds = prim.add_subparsers(dest="kind", required=True)
    switch = kinds.add_parser("switch", help="a power switch in rows of fingers with straps")
    switch.add_argument("--dev", required=True, help="kit device, sg13_lv_nmos or sg13_lv_pmos")
    switch.add_argument("--wtotal", required=True, help="total width in um")
    switch.add_argument("--fingers", required=True, help="finger count, even")
    switch.add_argument("--straps", default="M3,M4", help="strap layers from M3 up, such as M3,M4")
    switch.add_argument("--rows", type=int, default=None, help="row count (default: squarest)")
    switch.add_argument("--paired", action="store_true", help="bands in pairs, S D D S, for wide upper metals")
    switch.add_argument("--name", default=None, help="cell name")
    switch.add_argument("--spice", default=None, help="netlist path (default: the GDS path with .spice)")
    switch.add_argument("-o", "--output", required=True, help="GDS path")
    switch.set_defaults(run=prim_switch)
    driver = kinds.add_parser("driver", help="a tapered chain of inverters with rails, taps and an output strap")
    driver.add_argument("--stages", required=True, help="stage count, whole")
    driver.add_argument("--taper", required=True, help="width ratio of one stage to the one before, above 1")
    driver.add_argument("--first", default="2", help="NMOS width of the first stage in um (default 2)")
    driver.add_argument("--name", default=None, help="cell name")
    driver.add_argument("--spice", default=None, help="netlist path (default: the GDS path with .spice)")
    driver.add_argument("-o", "--output", required=True, help="GDS path")
    driver.set_defaults(run=prim_driver)
    sizing = commands.add_parser("size", help="the sizing tables of a block")
    sizing.add_argument("block", choices=["buck_phase"])
    sizing.add_argument("--table", default=None, help="cached device table (default: the committed one)")
    sizing.add_argument("--report", default=None, help="also write the tables to this reStructuredText file")
    sizing.set_defaults(run=size)
    generate = commands.add_parser("templates", help="freeze the PCells into the template and grid files")
    generate.set_defaults(run=templates)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        status = args.run(args)
    except (PrimitiveError, kit.KitError) as error:
        sys.stderr.write("plugrid: %s\n" % error)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())

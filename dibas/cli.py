"""dibas command line.

    dibas apply SIZING [--schematic SCH] [--out FILE]   sizes into the xschem schematic
    dibas tcl SIZING                                    sizes as a Tcl dict, for Magic
"""

import argparse
import sys

from dibas.sizing import load_sizes, tcl_dict


def main(argv=None):
    p = argparse.ArgumentParser(prog="dibas", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("apply", help="write a sizing file's sizes into its xschem schematic")
    a.add_argument("sizing")
    a.add_argument("--schematic", help="the schematic to read (default xschem/CELL.sch)")
    a.add_argument("--out", help="write here instead of rewriting the schematic in place")
    t = sub.add_parser("tcl", help="print the sizes as a Tcl dict for the Magic device script")
    t.add_argument("sizing")
    args = p.parse_args(sys.argv[1:] if argv is None else argv)
    if args.cmd == "apply":
        from dibas.apply import apply
        print(f"dibas apply: {apply(args.sizing, args.schematic, args.out)}")
    elif args.cmd == "tcl":
        print(f"set sizes [{tcl_dict(load_sizes(args.sizing))}]")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""dibas command line: no subcommands yet; characterisation and sizing come in later steps."""

import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    print("dibas: no subcommands yet (characterise, size, predict come in later steps)",
          file=sys.stderr)
    return 2 if argv else 0


if __name__ == "__main__":
    sys.exit(main())

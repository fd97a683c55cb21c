"""`make sizing`: run the current cell's sizing (its hook sizing.main(argv), cells/<name>/sizing.py),
which writes the cell's sizing.yaml (and, with --report, its sizing report). The sizing is the
cell's design code; the flow only finds it. Exit 2 with one line when the cell has none."""
import sys

from . import cells


def main(argv=None):
    return cells.run_hook("sizing", "sizing", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

from tiaro import build


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tiaro")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("build", help="write SPICE, GDS and LEF from a sizing file")
    views.add_argument("design")
    views.add_argument("output")
    views.add_argument("--kit")
    arguments = parser.parse_args(argv)
    try:
        written = build.build(arguments.design, arguments.output, arguments.kit)
    except (ValueError, FileNotFoundError) as error:
        print(f"tiaro: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

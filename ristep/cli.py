"""Command line: ristep COMMAND [options]."""

import sys

COMMANDS = {
    "characterise": ("ristep.characterise", "main"),
    "size": ("ristep.sizing.cli", "main"),
    "params": ("ristep.sizing.cli", "params_main"),
    "netlist": ("ristep.netlist", "main"),
    "tile": ("ristep.tiler.cli", "main"),
}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: ristep {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    name, function = COMMANDS[argv[0]]
    module = __import__(name, fromlist=[function])
    return getattr(module, function)(argv[1:])


if __name__ == "__main__":
    sys.exit(main())

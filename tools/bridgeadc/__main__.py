# ============================================================================
# __main__.py    Post-script commands and their measurement modules
# ============================================================================

import importlib
import sys
from pathlib import Path

# Run as "python3 tools/bridgeadc" without tools/ on the path
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# Each module has main(argv) with its own arguments
COMMANDS = {
    "transfer":    "bridgeadc.transfer",
    "calibration": "bridgeadc.calibration",
    "startup":     "bridgeadc.startup",
    "levels":      "bridgeadc.levels",
    "settling":    "bridgeadc.int1_step",
    "offset":      "bridgeadc.ofs_sweep",
    "stress":      "bridgeadc.overstress",
    "sndr":        "bridgeadc.sndr",
}

USAGE = f"usage: bridgeadc {{{','.join(COMMANDS)}}} [options]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in ("-h", "--help"):
        print(USAGE)
        for name, module in COMMANDS.items():
            print(f"  {name:<12} {module}")
        return 0
    if not argv or argv[0] not in COMMANDS:
        given = f"unknown command {argv[0]!r}" if argv else "no command given"
        print(f"{USAGE}\nbridgeadc: error: {given}", file=sys.stderr)
        return 2
    return importlib.import_module(COMMANDS[argv[0]]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())

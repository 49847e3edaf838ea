"""KHN filter package."""

import sys

__version__ = "0.1.0"

COMMANDS = {"characterise": "khn.characterise", "predict": "khn.predict", "size": "khn.size", "wiring": "khn.wiring"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"khn {__version__}\nusage: khn {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[argv[0]], fromlist=["main"])
    return module.main(argv[1:])

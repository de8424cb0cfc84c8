#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

try:
    from santile import static_dac
except ImportError:
    # Drop an installed santile that predates this module: it would hide the repository's.
    for name in [name for name in sys.modules if name.split(".")[0] == "santile"]:
        del sys.modules[name]
    sys.path.insert(0, str(ROOT))
    from santile import static_dac
from santile.errors import SantileError


def main(arguments):
    if len(arguments) > 1:
        print("usage: static_post.py [static.txt]", file=sys.stderr)
        return 1
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "static.txt"
    else:
        print("static_post: SIGNOFF_DIR is not set and no file is given", file=sys.stderr)
        return 1
    try:
        values = static_dac.figures(path)
    except SantileError as error:
        print(f"static_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

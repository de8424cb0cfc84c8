import importlib
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    """The module santile.name of this repository, ahead of any installed santile, since the
    post belongs to the checkout whose bench it reads."""
    sys.path.insert(0, str(ROOT))
    return importlib.import_module(f"santile.{name}")


def main(arguments, command, table, figures, digits):
    """Prints figures(path) as name = value lines, path being the one argument or table in
    SIGNOFF_DIR; 1 with the message on stderr on any error."""
    from santile.errors import SantileError

    if len(arguments) > 1:
        print(f"usage: {command}.py [{table}]", file=sys.stderr)
        return 1
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / table
    else:
        print(f"{command}: SIGNOFF_DIR is not set and no file is given", file=sys.stderr)
        return 1
    try:
        values = figures(path)
    except SantileError as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.{digits}f}")
    return 0

"""Entry point shared by the bench scripts: a ValueError ends the run with exit 1."""

import sys


def run(function, *args):
    try:
        return function(*args) or 0
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

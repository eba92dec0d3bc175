"""Failure handling shared by the command benches."""

import sys


class BenchError(Exception):
    pass


def run_main(main, name):
    """Call main; any failure ends the process with status 1 and one line on stderr."""
    try:
        main()
    except Exception as error:
        # Any text with an equals sign would be read as a figure.
        message = f"{name} failed: {type(error).__name__}: {error}".replace("=", " is ")
        print(message, file=sys.stderr)
        sys.exit(1)

"""Exit codes of the measurement scripts"""

import sys

from .waveform import CircuitError, MeasureError


def run(action, figures=()):
    """Run a measurement. A MeasureError becomes a message on stderr and exit code 1.

    A CircuitError, with figures given, prints each of them without a value, so the row that
    reads it fails rather than errs: the bench ran, and the circuit did not do its job.
    """
    try:
        action()
    except CircuitError as error:
        return circuit_failed(error, figures)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def circuit_failed(error, figures):
    """Print each figure without a value, or fail when there are none to print."""
    if not figures:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: the circuit failed: {error}")
    for name in figures:
        print(f"{name} = nan")
    return 0

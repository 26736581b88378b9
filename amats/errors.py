# ------------------------------------------------------------------------------
# errors.py              base class of the project's errors
# ------------------------------------------------------------------------------


class AmatsError(Exception):
    """An error that the command line prints in one line, without a traceback."""

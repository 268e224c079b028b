# ----------------------------------------------------------------------------
# errors.py  the error that gonlay reports to its user
# ----------------------------------------------------------------------------


class GonlayError(Exception):
    """A problem with the input or the environment, reported without a traceback."""

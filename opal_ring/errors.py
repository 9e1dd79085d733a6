# ----------------------------------------------------------------------
# errors.py    Errors that stop a command with a message
# ----------------------------------------------------------------------


class OpalError(Exception):
    """A fault in the input or in a run, reported to the user as it stands."""

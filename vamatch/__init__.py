"""vamatch: sizing, benches and sign-off of an IR line-array readout channel."""
__version__ = "0.0.1"


class VamatchError(Exception):
    """A user-facing error: the CLI prints it as one line and exits non-zero."""

# ------------------------------------------------------------------------------
# arclad   sizing, drawing and sign-off of baseband filters
# ------------------------------------------------------------------------------
"""arclad sizes, draws and characterises baseband filters on IHP SG13G2."""

__version__ = "0.1.0"


class InputError(Exception):
    """A command's input that the generators refuse, with a one-line reason."""

# ---------------------------------------------------------------------------
# __init__.py: measurements taken from simulation output
# ---------------------------------------------------------------------------


class MeasureError(ValueError):
    """Input that a measurement cannot use."""

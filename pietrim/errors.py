class DataError(ValueError):
    """Input that can't be measured: missing, garbled or physically impossible."""

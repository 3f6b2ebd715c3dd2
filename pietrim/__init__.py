"""Product code of the Pietrim bias-current macro: loop sweep analysis, production trim, headroom and the PTAT sensor's calibration."""

from .errors import DataError

__all__ = ["DataError"]

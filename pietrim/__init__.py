"""Product code of the Pietrim bias-current macro: loop sweep analysis, production trim and headroom."""

from .errors import DataError

__all__ = ["DataError"]

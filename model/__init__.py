"""Behavioural model of the trimmed Gm-C filter."""

from .design import Design, Trim, build, load
from .network import ModelError
from .parameters import ParameterError

__all__ = ["Design", "Trim", "build", "load", "ModelError", "ParameterError"]

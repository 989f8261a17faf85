"""Measurement code for the easel-front benches."""

from rf.errors import MeasurementError

__all__ = ["MeasurementError"]

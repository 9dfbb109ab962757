"""Step and linearity extraction from the delay lines' edge records."""

from .extract import (ExtractionError, read_edges, endpoint_step, linearity, supply_shift)

__all__ = ["ExtractionError", "read_edges", "endpoint_step", "linearity", "supply_shift"]

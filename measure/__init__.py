# CISNA measurements

from measure.common import MeasureError

__all__ = ["MeasureError"]

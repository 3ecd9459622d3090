from simulate.corners import Corner, CornerError, corner
from simulate.runner import RunError, run

__all__ = ["Corner", "CornerError", "RunError", "corner", "run"]

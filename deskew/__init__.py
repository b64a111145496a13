# ============================================================================
# __init__.py: measurements of the deskew delay benches
# ============================================================================

from .raw import RawError, read_raw

__all__ = ["RawError", "read_raw"]

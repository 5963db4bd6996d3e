# ----------------------------------------------------------------------------
# vulpine  crosstalk models for sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------
__version__ = "0.1.0"


class VulpineError(Exception):
    """An input, tool run or measurement that the flow cannot use."""

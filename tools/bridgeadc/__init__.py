# ============================================================================
# __init__.py    Bitstream measurements of the modulator benches
# ============================================================================

from .bitstream import (
    MeasurementError,
    falling_edges,
    op_fell_back,
    read_columns,
    sample_bits,
    sinc2_mean,
    sinc2_weights,
    transfer_error,
)

__all__ = [
    "MeasurementError",
    "falling_edges",
    "op_fell_back",
    "read_columns",
    "sample_bits",
    "sinc2_mean",
    "sinc2_weights",
    "transfer_error",
]

# ============================================================================
# windows.py    Cycle windows of the transfer and calibration benches
# ============================================================================

# Counts are falling edges of CLK after the modulator leaves reset. The
# decks' cycle counts and the logic's reset release follow these numbers,
# and tests/test_windows.py holds the decks to them. Both decks start from
# an operating point with the supplies up, and the lead-in record
# (doc/lead_in.rst) finds no window from the first cycle on that moves by
# more than the settled windows do, so 8 cycles are a margin.

# Transfer bench
TRANSFER_LEAD_IN = 8
TRANSFER_COUNT   = 128
TRANSFER_CYCLES  = TRANSFER_LEAD_IN + TRANSFER_COUNT

# Calibration bench: the logic leaves reset after the lead-in, measures the
# untrimmed offset, searches and holds its code for the read-out
CALIBRATION_LEAD_IN = 8
UNTRIMMED           = 32
SEARCH              = 144
READOUT             = 64
READOUT_START       = CALIBRATION_LEAD_IN + UNTRIMMED + SEARCH
CALIBRATION_CYCLES  = READOUT_START + READOUT

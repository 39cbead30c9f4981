# ============================================================================
# sndr.py    Peak SNDR of the model at the run's corner
# ============================================================================

import argparse

from bridgeadc.model import sndr_command


def main(argv=None):
    # Everything comes from the command bench's environment
    argparse.ArgumentParser(prog="bridgeadc sndr",
                            description="peak SNDR and SFDR of the model").parse_args(argv)
    return sndr_command()

* ======================================================================
* clockgen.spice        Non-overlapping two-phase clock with strobe
* ======================================================================
* Each branch starts from a NOR that waits for the other branch's delayed
* phase line itself, so the gap includes the slow edge of its 1 pF load.
* Every device sees the whole supply and has a longer than minimum length
* (nmos and pmos at 0.5u or more). The 20 um line-driver pmos are split
* into four 5 um fingers, because the hv model is valid up to 10 um a
* finger (header of the kit's cornerMOShv.lib).

.subckt clockgen VDD VSS CLK PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB STRB STRBB

* ----------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------

XMPC   CLKB  CLK   VDD   VDD   sg13_hv_pmos w=2u   l=0.5u        $ light load, two gates
XMNC   CLKB  CLK   VSS   VSS   sg13_hv_nmos w=1u   l=0.5u

* ----------------------------------------------------------------------
* Phase 1 branch
* ----------------------------------------------------------------------

* start gate: phase 1 waits for CLK high and PHI2D low
* XMP1A and XMN1M drive N1M to the level of CLK, so it never floats. A
* floating node between two series pmos is pushed past both rails by
* their channel charge at ff_cold.
XMP1A  N1M   CLKB  VDD   VDD   sg13_hv_pmos w=0.3u l=0.6u        $ small gate, little charge kicked into N1M
XMN1M  N1M   CLKB  VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u        $ holds N1M low while CLK is low
XCN1M  N1M   VSS   cap_cmim w=4u l=4u                            $ 25 fF takes the gate kick of the 64 ps CLKB edge
XMP1B  N1    PHI2D N1M   VDD   sg13_hv_pmos w=0.7u l=2u          $ weak on purpose, slow opening edge sets the gap
XMN1A  N1    CLKB  VSS   VSS   sg13_hv_nmos w=1u   l=0.5u
XMN1B  N1    PHI2D VSS   VSS   sg13_hv_nmos w=1u   l=0.5u
XCN1   N1    VSS   cap_cmim w=5.75u l=5.75u                      $ 50 fF, widens the gap

* early taps
XMP1C  A1    N1    VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ drives two output drivers
XMN1C  A1    N1    VSS   VSS   sg13_hv_nmos w=2u   l=0.5u
XMP1T  T1    A1    VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ same
XMN1T  T1    A1    VSS   VSS   sg13_hv_nmos w=2u   l=0.5u

* delay to the delayed taps
XMP1D  D1A   T1    VDD   VDD   sg13_hv_pmos w=1u   l=2u          $ long and narrow, sets the delayed-phase delay
XMN1D  D1A   T1    VSS   VSS   sg13_hv_nmos w=0.5u l=2u          $ same
XCD1   D1A   VSS   cap_cmim w=7.25u l=7.25u                      $ 80 fF, delayed-phase delay at fast corners
XMP1E  D1B   D1A   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ drives the PHI1DB driver
XMN1E  D1B   D1A   VSS   VSS   sg13_hv_nmos w=2u   l=0.5u
XMP1F  D1C   D1B   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ drives the PHI1D driver
XMN1F  D1C   D1B   VSS   VSS   sg13_hv_nmos w=2u   l=0.5u

* line drivers, 1 pF each
XMP1O  PHI1   A1   VDD   VDD   sg13_hv_pmos w=20u  l=0.5u ng=4   $ 1 pF in a few ns
XMN1O  PHI1   A1   VSS   VSS   sg13_hv_nmos w=8u   l=0.5u        $ same
XMP1OB PHI1B  T1   VDD   VDD   sg13_hv_pmos w=20u  l=0.5u ng=4   $ same
XMN1OB PHI1B  T1   VSS   VSS   sg13_hv_nmos w=8u   l=0.5u        $ same
XMP1OD PHI1D  D1C  VDD   VDD   sg13_hv_pmos w=20u  l=0.5u ng=4   $ same
XMN1OD PHI1D  D1C  VSS   VSS   sg13_hv_nmos w=8u   l=0.5u        $ same
XMP1ODB PHI1DB D1B VDD   VDD   sg13_hv_pmos w=20u  l=0.5u ng=4   $ same
XMN1ODB PHI1DB D1B VSS   VSS   sg13_hv_nmos w=8u   l=0.5u        $ same

* strobe
XMPS   STRB   A1   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ comparator clock gates only
XMNS   STRB   A1   VSS   VSS   sg13_hv_nmos w=2u   l=0.5u
XMPSB  STRBB  T1   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ same
XMNSB  STRBB  T1   VSS   VSS   sg13_hv_nmos w=2u   l=0.5u

* ----------------------------------------------------------------------
* Phase 2 branch
* ----------------------------------------------------------------------

* start gate: phase 2 waits for CLK low and PHI1D low
* XMP2A and XMN2M drive N2M to the level of CLKB, as in phase 1. XMN2A
* is weak through a narrow gate of small area, so that its channel charge
* moves N2 by little when CLK falls.
XMP2A  N2M   CLK   VDD   VDD   sg13_hv_pmos w=0.3u l=0.6u        $ small gate, little charge kicked into N2M
XMN2M  N2M   CLK   VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u        $ holds N2M low while CLK is high
XCN2M  N2M   VSS   cap_cmim w=4u l=4u                            $ as XCN1M, so both gates open alike
XMP2B  N2    PHI1D N2M   VDD   sg13_hv_pmos w=0.7u l=2u          $ weak on purpose, slow opening edge sets the gap
XMN2A  N2    CLK   VSS   VSS   sg13_hv_nmos w=0.3u l=3u          $ weak on purpose, holds phase 2 open a little after CLK rises
XMN2B  N2    PHI1D VSS   VSS   sg13_hv_nmos w=1u   l=0.5u
XCN2   N2    VSS   cap_cmim w=5.75u l=5.75u                      $ 50 fF, widens the gap

* early taps
XMP2C  A2    N2    VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ drives two output drivers
XMN2C  A2    N2    VSS   VSS   sg13_hv_nmos w=2u   l=0.5u
XMP2T  T2    A2    VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ same
XMN2T  T2    A2    VSS   VSS   sg13_hv_nmos w=2u   l=0.5u

* delay to the delayed taps
XMP2D  D2A   T2    VDD   VDD   sg13_hv_pmos w=1u   l=2u          $ long and narrow, sets the delayed-phase delay
XMN2D  D2A   T2    VSS   VSS   sg13_hv_nmos w=0.5u l=2u          $ same
XCD2   D2A   VSS   cap_cmim w=7.25u l=7.25u                      $ 80 fF, delayed-phase delay at fast corners
XMP2E  D2B   D2A   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ drives the PHI2DB driver
XMN2E  D2B   D2A   VSS   VSS   sg13_hv_nmos w=2u   l=0.5u
XMP2F  D2C   D2B   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ drives the PHI2D driver
XMN2F  D2C   D2B   VSS   VSS   sg13_hv_nmos w=2u   l=0.5u

* line drivers, 1 pF each
XMP2O  PHI2   A2   VDD   VDD   sg13_hv_pmos w=20u  l=0.5u ng=4   $ 1 pF in a few ns
XMN2O  PHI2   A2   VSS   VSS   sg13_hv_nmos w=8u   l=0.5u        $ same
XMP2OB PHI2B  T2   VDD   VDD   sg13_hv_pmos w=20u  l=0.5u ng=4   $ same
XMN2OB PHI2B  T2   VSS   VSS   sg13_hv_nmos w=8u   l=0.5u        $ same
XMP2OD PHI2D  D2C  VDD   VDD   sg13_hv_pmos w=20u  l=0.5u ng=4   $ same
XMN2OD PHI2D  D2C  VSS   VSS   sg13_hv_nmos w=8u   l=0.5u        $ same
XMP2ODB PHI2DB D2B VDD   VDD   sg13_hv_pmos w=20u  l=0.5u ng=4   $ same
XMN2ODB PHI2DB D2B VSS   VSS   sg13_hv_nmos w=8u   l=0.5u        $ same

* ----------------------------------------------------------------------
* Local wire
* ----------------------------------------------------------------------

XCW1   PHI1   VSS  cparasitic c=20f
XCW2   PHI1B  VSS  cparasitic c=20f
XCW3   PHI1D  VSS  cparasitic c=20f
XCW4   PHI1DB VSS  cparasitic c=20f
XCW5   PHI2   VSS  cparasitic c=20f
XCW6   PHI2B  VSS  cparasitic c=20f
XCW7   PHI2D  VSS  cparasitic c=20f
XCW8   PHI2DB VSS  cparasitic c=20f
XCW9   STRB   VSS  cparasitic c=20f
XCW10  STRBB  VSS  cparasitic c=20f

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------

* The two start gates close a loop through both branches, and the operating
* point fails without a starting guess. Phase 2 is guessed open; the solver
* still finds phase 1 when CLK starts high.
.nodeset v(N1)=0 v(N2)=3

.ends clockgen

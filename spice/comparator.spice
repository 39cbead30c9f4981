* ======================================================================
* comparator.spice        Preamplifier, regenerative latch, SR latch
* ======================================================================
* The preamplifier isolates OTA B from the latch kickback. The latch
* evaluates while STRB is high and resets its nodes to VDD while it is
* low, so the SR latch holds D through phase 2. STRBB is not used inside;
* the port stays for the block contract.

.subckt comparator VDD VSS INP INN STRB STRBB RSTB VBN D DB

* ----------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------

XMT    TAIL  VBN   VSS   VSS   sg13_hv_nmos w=10u  l=2u     $ twice the VBN reference, 20 uA
XMIP   ON    INP   TAIL  VSS   sg13_hv_nmos w=4u   l=1u     $ modest pair, 4 um^2 of gate at each input
XMIN   OP    INN   TAIL  VSS   sg13_hv_nmos w=4u   l=1u     $ same
XMLP   ON    ON    VDD   VDD   sg13_hv_pmos w=1u   l=1u     $ diode loads, low gain and no memory
XMLN   OP    OP    VDD   VDD   sg13_hv_pmos w=1u   l=1u     $ same

* ----------------------------------------------------------------------
* Regenerative latch
* ----------------------------------------------------------------------

XMS    LS    STRB  VSS   VSS   sg13_hv_nmos w=2u   l=0.5u   $ clocked tail; whole supply, longer than minimum
XMAP   LA    OP    LS    VSS   sg13_hv_nmos w=2u   l=0.5u   $ same
XMAN   LB    ON    LS    VSS   sg13_hv_nmos w=2u   l=0.5u   $ same
XMNA   XA    XB    LA    VSS   sg13_hv_nmos w=1u   l=0.5u   $ same
XMNB   XB    XA    LB    VSS   sg13_hv_nmos w=1u   l=0.5u   $ same
XMPA   XA    XB    VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ same
XMPB   XB    XA    VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ same

* reset to VDD while STRB is low
XMRA   XA    STRB  VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ whole supply, longer than minimum
XMRB   XB    STRB  VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ same
XMRC   LA    STRB  VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ same, clears the memory of the last decision
XMRD   LB    STRB  VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ same

* ----------------------------------------------------------------------
* SR latch, set by reset
* ----------------------------------------------------------------------

* equal inverters on both latch nodes, so the SR gates add no offset
XMSP   SET   XA    VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ same load on XA and XB; whole supply
XMSN   SET   XA    VSS   VSS   sg13_hv_nmos w=1u   l=0.5u   $ same
XMCP   CLR   XB    VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ same
XMCN   CLR   XB    VSS   VSS   sg13_hv_nmos w=1u   l=0.5u   $ same

* D = not((CLR or DB) and RSTB)
XMDP1  D     RSTB  VDD   VDD   sg13_hv_pmos w=2u   l=0.5u   $ drives dac_ctrl and ls_down; whole supply
XMDP2  DP    CLR   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u   $ series pair, doubled
XMDP3  D     DB    DP    VDD   sg13_hv_pmos w=4u   l=0.5u   $ same
XMDN1  D     CLR   DN    VSS   sg13_hv_nmos w=2u   l=0.5u   $ series with RSTB, doubled
XMDN2  D     DB    DN    VSS   sg13_hv_nmos w=2u   l=0.5u   $ same
XMDN3  DN    RSTB  VSS   VSS   sg13_hv_nmos w=2u   l=0.5u   $ same

* DB = nor(SET, D)
XMBP1  BP    SET   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u   $ series pair, doubled
XMBP2  DB    D     BP    VDD   sg13_hv_pmos w=4u   l=0.5u   $ same
XMBN1  DB    SET   VSS   VSS   sg13_hv_nmos w=1u   l=0.5u   $ drives dac_ctrl; whole supply
XMBN2  DB    D     VSS   VSS   sg13_hv_nmos w=1u   l=0.5u   $ same

* ----------------------------------------------------------------------
* Kick loads
* ----------------------------------------------------------------------
* The latch resets its input pair's drains by the whole supply, and the
* strobe and the DAC gates kick the latch and SR nodes through their
* gate-drain charge. Without these loads OP rose to 0.5 V above VDD and the
* SR stack nodes BP and DP left the rails by a junction drop at ff_cold.
XKOP   OP    VSS   cap_cmim w=5.77u l=5.77u   $ 50 fF a side, preamp pole 60 to 80 MHz
XKON   ON    VSS   cap_cmim w=5.77u l=5.77u   $ same
XKXA   XA    VSS   cap_cmim w=4u    l=4u      $ 25 fF a side, equal so they add no offset
XKXB   XB    VSS   cap_cmim w=4u    l=4u      $ same
XKBP   BP    VSS   cap_cmim w=10u   l=10u     $ 150 fF on each floating stack node
XKDP   DP    VSS   cap_cmim w=10u   l=10u     $ same
XKD    D     VSS   cap_cmim w=8.1u  l=8.1u    $ 100 fF holds D and DB against the DAC gates
XKDB   DB    VSS   cap_cmim w=8.1u  l=8.1u    $ same

* ----------------------------------------------------------------------
* Local wire
* ----------------------------------------------------------------------

XCW1   ON    VSS   cparasitic c=5f
XCW2   OP    VSS   cparasitic c=5f
XCW3   XA    VSS   cparasitic c=5f
XCW4   XB    VSS   cparasitic c=5f
XCW5   D     VSS   cparasitic c=10f
XCW6   DB    VSS   cparasitic c=10f

.ends comparator

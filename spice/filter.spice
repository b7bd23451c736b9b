* ------------------------------------------------------------------------------
* filter.spice : quiet gate lines for the CSA tail, sinks and cascodes
* ------------------------------------------------------------------------------

* The CSA's tail and sink current noise reaches the floating input through the
* input device's gate capacitance, so their gates are set by low-density
* references of their own and low-passed well below the shaper's band. One
* filter serves a whole array.
.subckt filter vbp vbpf vcnf vsnf vdd vss

* ==============================================================================
* References, 5 uA each
* ==============================================================================
* ---- sink gate ----------------------------------------------------------------
XMbl   nb    vbp   vdd   vdd   sg13_hv_pmos w=6u    l=2u             $ one bias unit, 5 uA
XMnb   nb    nb    vss   vss   sg13_hv_nmos w=4u    l=12u            $ sink unit, low gm/Id

* ---- tail gate ------------------------------------------------------------------
XMnt   pb    nb    vss   vss   sg13_hv_nmos w=4u    l=12u
XMpb   pb    pb    vdd   vdd   sg13_hv_pmos w=4u    l=3u             $ tail unit, low gm/Id

* ---- NMOS cascode gate ------------------------------------------------------------
* Rcs carries the unit current, so the sinks see its drop as drain-source voltage.
XMpc   vcn   vbp   vdd   vdd   sg13_hv_pmos w=6u    l=2u
XMcr   vcn   vcn   cs    vss   sg13_hv_nmos w=32u   l=2u   ng=4          $ matches the CSA cascode's density
XRcs   cs    vss   vss   rppd  w=0.5u l=212u                           $ 110 kohm, 0.55 V

* ==============================================================================
* Filters
* ==============================================================================
* ---- tail gate, 4 Mohm and 160 pF -------------------------------------------------
* The CSA output moves about 9 V/V with the tail's gate-source voltage, so vbpf
* must follow vdd closely. The resistors sit over an n-well tied to vdd, so their
* body capacitance follows the supply too. Each pixel hangs about 70 fF of tail
* overlap and core wiring from vbpf to ground, which divides against XCbp.
XRbp1  pb    bp1   vdd  rppd w=0.5u l=960u
XRbp2  bp1   bp2   vdd  rppd w=0.5u l=960u
XRbp3  bp2   bp3   vdd  rppd w=0.5u l=960u
XRbp4  bp3   bp4   vdd  rppd w=0.5u l=960u
XRbp5  bp4   bp5   vdd  rppd w=0.5u l=960u
XRbp6  bp5   bp6   vdd  rppd w=0.5u l=960u
XRbp7  bp6   bp7   vdd  rppd w=0.5u l=960u
XRbp8  bp7   vbpf  vdd  rppd w=0.5u l=960u
XCbp   vdd   vbpf  vdd   vdd   sg13_hv_pmos w=12800u l=4u ng=1280  $ short fingers, no channel resistance in band

* ---- tail-gate bypass at power-up ---------------------------------------------------
* The supply ramp leaves vbpf at vdd, which would hold every CSA tail off for
* several filter time constants. The bypass ties vbpf to pb until the bias cell
* runs, and opens once its current has charged pon. pb pulls vbpf down with no
* more than its 5 uA sink, so pon charges 4 pF to give it time.
XSb    vbpf  pon   pb    vdd   sg13_hv_pmos w=1u    l=0.5u
XSu    pon   vbp   vdd   vdd   sg13_hv_pmos w=0.5u  l=33u
XCo    pon   vss   cap_cmim w=52u l=52u                                     $ 4 pF

* ---- bypass held while the supply rises ----------------------------------------------
* On a slow ramp the bias cell runs early, and a bypass that let go before the
* ramp ended would leave the rest of the ramp on vbpf through XCbp. The
* displacement current of XCr, sixteen times over, holds pon low while vdd rises.
XCr    vdd   rampf cap_cmim w=36u l=36u                                     $ 1.9 pF
XRdf   rampf rampf vss   vss   sg13_hv_nmos w=1u    l=2u
XRmf   pon   rampf vss   vss   sg13_hv_nmos w=16u   l=2u   ng=4

* ---- sink and cascode bypass at power-up --------------------------------------------
* Sixteen pixels' sink gates add about 80 pF (by gate area) to vsnf, far too much
* to charge through its filter in time. NMOS switches, on while pon is low, tie
* both lines to their references.
XSip   ponb  pon   vdd   vdd   sg13_hv_pmos w=0.5u  l=2u
XSin   ponb  pon   vss   vss   sg13_hv_nmos w=0.5u  l=2u
XSs    vsnf  ponb  nb    vss   sg13_hv_nmos w=2u    l=0.5u
XSc    vcnf  ponb  vcn   vss   sg13_hv_nmos w=2u    l=0.5u

* ---- NMOS cascode gate, 4 Mohm and 80 pF -----------------------------------------
* In each pixel vcnf sees the mirror node d2 and vcp, which both follow vdd,
* through the cascodes' overlap and the core's wiring, so the line is sized for
* 0.9 mV/V of ripple at 10 kHz.
XRcn1  vcn   cn1   vss  rppd w=0.5u l=960u
XRcn2  cn1   cn2   vss  rppd w=0.5u l=960u
XRcn3  cn2   cn3   vss  rppd w=0.5u l=960u
XRcn4  cn3   cn4   vss  rppd w=0.5u l=960u
XRcn5  cn4   cn5   vss  rppd w=0.5u l=960u
XRcn6  cn5   cn6   vss  rppd w=0.5u l=960u
XRcn7  cn6   cn7   vss  rppd w=0.5u l=960u
XRcn8  cn7   vcnf  vss  rppd w=0.5u l=960u
XCcn   vss   vcnf  vss   vss   sg13_hv_nmos w=6400u l=4u ng=640

* ---- sink gate, 4 Mohm and 20 pF ----------------------------------------------------
XRnb1  nb    nr1   vss  rppd w=0.5u l=960u
XRnb2  nr1   nr2   vss  rppd w=0.5u l=960u
XRnb3  nr2   nr3   vss  rppd w=0.5u l=960u
XRnb4  nr3   nr4   vss  rppd w=0.5u l=960u
XRnb5  nr4   nr5   vss  rppd w=0.5u l=960u
XRnb6  nr5   nr6   vss  rppd w=0.5u l=960u
XRnb7  nr6   nr7   vss  rppd w=0.5u l=960u
XRnb8  nr7   vsnf  vss  rppd w=0.5u l=960u
XCnb   vss   vsnf  vss   vss   sg13_hv_nmos w=1600u l=4u ng=160
.ends filter

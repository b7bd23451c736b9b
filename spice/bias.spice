* ------------------------------------------------------------------------------
* bias.spice : constant-gm bias, cascode gates, vref and vgf
* ------------------------------------------------------------------------------

* vgffb is the vgf buffer's feedback side, joined to vgf here and opened by
* the stability bench.
.subckt bias vbp vcp vcn vbn vref vrefpz vgf vdd vss
Xloops vbp      vcp      vcn      vbn      vref     vrefpz   vgf      vgf      vdd      vss      bias_loops
.ends bias

.subckt bias_loops vbp vcp vcn vbn vref vrefpz vgf vgffb vdd vss

* ------------------------------------------------------------------------------
* constant-gm core
* ------------------------------------------------------------------------------
* Each bias branch carries 2.5 uA through two unit devices in series. The
* series pair needs the same gate voltage as one unit device at 5 uA, so the
* diodes set the unit current at half the supply current.

* pmos mirror
XP1a   mid1     vbp      vdd      vdd      sg13_hv_pmos w=6u   l=2u   ng=1
XP1b   core     vbp      mid1     vdd      sg13_hv_pmos w=6u   l=2u   ng=1
XP2a   mid2     vbp      vdd      vdd      sg13_hv_pmos w=6u   l=2u   ng=1
XP2b   vbp      vbp      mid2     vdd      sg13_hv_pmos w=6u   l=2u   ng=1

* weak-inversion pair, ratio 8
XN1    core     core     vss      vss      sg13_hv_nmos w=20u  l=1u   ng=10
XN2    n2d      core     degen    vss      sg13_hv_nmos w=160u l=1u   ng=80
XN2c   vbp      vcn      n2d      vss      sg13_hv_nmos w=10u  l=1u   ng=2   $ holds XN2's drain, so the current does not follow vdd
XCn    vcn      vss      cap_cmim w=26u l=26u                 $ 1 pF slows the cascode's own loop, which stalled ngspice
XRbm   degen    vss      vss      rppd     w=0.5u l=48u  b=0     $ about 24 kohm, 5.05 uA unit current at tt

* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------
XSpu   dead     vss      vdd      vdd      sg13_hv_pmos w=0.5u l=20u  ng=1  $ short, so the injection lasts until the units run
XSpd   dead     vbn      vss      vss      sg13_hv_nmos w=2u   l=2u   ng=1
XSinj  vdd      dead     core     vss      sg13_hv_nmos w=1u   l=1u   ng=1
XSinc  vdd      dead     vcn      vss      sg13_hv_nmos w=1u   l=1u   ng=1  $ the cascode's gate comes from the core it cascodes

* ------------------------------------------------------------------------------
* vbn
* ------------------------------------------------------------------------------
XP3a   mid3     vbp      vdd      vdd      sg13_hv_pmos w=6u   l=2u   ng=1
XP3b   vbn      vbp      mid3     vdd      sg13_hv_pmos w=6u   l=2u   ng=1
XN3a   vbn      vbn      mid4     vss      sg13_hv_nmos w=2u   l=2u   ng=1
XN3b   mid4     vbn      vss      vss      sg13_hv_nmos w=2u   l=2u   ng=1

* ------------------------------------------------------------------------------
* cascode gates
* ------------------------------------------------------------------------------
* A replica cascode pair stands on a resistor that carries the branch
* current, so the resistor sets the sink or source headroom.

* vcn
XP4a   mid5     vbp      vdd      vdd      sg13_hv_pmos w=6u   l=2u   ng=1
XP4b   vcn      vbp      mid5     vdd      sg13_hv_pmos w=6u   l=2u   ng=1
XC1a   vcn      vcn      mid6     vss      sg13_hv_nmos w=2u   l=1u   ng=1
XC1b   mid6     vcn      nfoot    vss      sg13_hv_nmos w=2u   l=1u   ng=1
XRcn   nfoot    vss      vss      rppd     w=0.5u l=230u b=0     $ 0.3 V sink Vds at tt

* vcp
XRcp   vdd      pfoot    vss      rppd     w=0.5u l=230u b=0     $ 0.3 V source Vsd at tt
XC2a   mid7     vcp      pfoot    vdd      sg13_hv_pmos w=6u   l=1u   ng=1
XC2b   vcp      vcp      mid7     vdd      sg13_hv_pmos w=6u   l=1u   ng=1
XN5a   vcp      vbn      mid8     vss      sg13_hv_nmos w=2u   l=2u   ng=1
XN5b   mid8     vbn      vss      vss      sg13_hv_nmos w=2u   l=2u   ng=1

* ------------------------------------------------------------------------------
* vref source
* ------------------------------------------------------------------------------
* Eight unit currents through a VGS multiplier and matched rppd. The ratio
* I R is PTAT and the multiplied VGS falls with temperature, so vraw sits near
* 1.5 V from 0 to 70 C, whatever the supply. mfsrc stays I Ra above it.
* The units and the rppd are four abreast, because at power-up the source
* charges vref and sixteen pixels' vrefpz filters through the bypasses, and
* through 80 kohm it held vref and vgf back by about 80 us (failure note 55).
* Its levels are those of one unit abreast.
XVa1   mid14    vbp      vdd      vdd      sg13_hv_pmos w=24u  l=2u   ng=4
XVb1   mfsrc    vbp      mid14    vdd      sg13_hv_pmos w=24u  l=2u   ng=4
XVa2   mid15    vbp      vdd      vdd      sg13_hv_pmos w=24u  l=2u   ng=4
XVb2   mfsrc    vbp      mid15    vdd      sg13_hv_pmos w=24u  l=2u   ng=4
XRa    mfsrc    vraw     vss      rppd     w=2u   l=80u  b=0     $ 0.2 V, the Mf replica's lift above vref
XRp    vraw     foot     vss      rppd     w=2u   l=145u b=0     $ PTAT part
XRm1   foot     mgate    vss      rppd     w=2u   l=380u b=0     $ VGS x 1.8
XRm2   mgate    vss      vss      rppd     w=2u   l=470u b=0
XMv    foot     mgate    vss      vss      sg13_hv_nmos w=80u  l=1u   ng=4  $ weak inversion, -0.9 mV/K

* ------------------------------------------------------------------------------
* vref filter
* ------------------------------------------------------------------------------
* The pseudo-resistor is a pmos and an nmos in parallel, each gated from a
* diode replica, for about 0.9 GOhm near zero bias at tt. Either one alone
* leaves vref with a current that saturates on one side of vraw, and ngspice
* then often fails the operating point.

* pmos half, n-well at vraw
XPd    pgate    pgate    vraw     vraw     sg13_hv_pmos w=80u  l=0.5u ng=16
XPs    pgate    core     vss      vss      sg13_hv_nmos w=0.5u l=50u  ng=1  $ about 2 nA
XPR    vref     pgate    vraw     vraw     sg13_hv_pmos w=3u   l=2u   ng=1

* nmos half
XNs    ngate    vbp      vdd      vdd      sg13_hv_pmos w=0.5u l=100u ng=1  $ about 9 nA
XNd    ngate    ngate    vraw     vss      sg13_hv_nmos w=80u  l=0.5u ng=16
XNR    vref     ngate    vraw     vss      sg13_hv_nmos w=3u   l=4u   ng=1

* bypass, same n-well as XPR
* The bypass reaches vref through 170 kohm, so vref settles with a 10 us time
* constant. A stiff vref let the pole-zero loop and the bias lines ring
* at 200 kHz after power-up. The switch sits on the vraw side, where its
* source is high enough to turn it fully on.
XSW    vbyp     open     vraw     vraw     sg13_hv_pmos w=10u  l=0.5u ng=2  $ wide, vraw is low early in the hold
XRb1   vbyp     byp1     vss      rppd     w=0.5u l=40.8u  b=0
XRb2   byp1     byp2     vss      rppd     w=0.5u l=40.8u  b=0
XRb3   byp2     byp3     vss      rppd     w=0.5u l=40.8u  b=0
XRb4   byp3     byp4     vss      rppd     w=0.5u l=40.8u  b=0
XRb5   byp4     byp5     vss      rppd     w=0.5u l=40.8u  b=0
XRb6   byp5     byp6     vss      rppd     w=0.5u l=40.8u  b=0
XRb7   byp6     byp7     vss      rppd     w=0.5u l=40.8u  b=0
XRb8   byp7     vref     vss      rppd     w=0.5u l=40.8u  b=0

* 62 pF, because every pixel's input edge reaches vref through its input
* pair's gate capacitance and moves every other pixel by Ctot/Cf times it
XCf1   vref     vss      cap_cmim w=48u l=48u
XCf2   vref     vss      cap_cmim w=48u l=48u
XCf3   vref     vss      cap_cmim w=48u l=48u
XCf4   vref     vss      cap_cmim w=48u l=48u
XCf5   vref     vss      cap_cmim w=48u l=48u
XCf6   vref     vss      cap_cmim w=48u l=48u
XCf7   vref     vss      cap_cmim w=48u l=48u
XCf8   vref     vss      cap_cmim w=48u l=48u
XCf9   vref     vss      cap_cmim w=48u l=48u
XCf10  vref     vss      cap_cmim w=48u l=48u
XCf11  vref     vss      cap_cmim w=48u l=48u
XCf12  vref     vss      cap_cmim w=48u l=48u
XCf13  vref     vss      cap_cmim w=48u l=48u
XCf14  vref     vss      cap_cmim w=48u l=48u
XCf15  vref     vss      cap_cmim w=48u l=48u
XCf16  vref     vss      cap_cmim w=48u l=48u
XCf17  vref     vss      cap_cmim w=48u l=48u
XCf18  vref     vss      cap_cmim w=48u l=48u

* ------------------------------------------------------------------------------
* vrefpz filter
* ------------------------------------------------------------------------------
* The pole-zero amplifiers take their reference from a line of their own,
* because their tails and first stages kick their reference on every edge.
* On vref that kick reached every CSA with a gain of Ctot/Cf; on vrefpz it
* reaches only the other pole-zero amplifiers, after the CSA's gain.
XZP    vrefpz   pgate    vraw     vraw     sg13_hv_pmos w=0.5u l=2u   ng=1
XZN    vrefpz   ngate    vraw     vss      sg13_hv_nmos w=0.5u l=4u   ng=1
XSWz   vbypz    open     vraw     vraw     sg13_hv_pmos w=10u  l=0.5u ng=2
XRz1   vbypz    bpz1     vss      rppd     w=0.5u l=122.5u b=0
XRz2   bpz1     bpz2     vss      rppd     w=0.5u l=122.5u b=0
XRz3   bpz2     bpz3     vss      rppd     w=0.5u l=122.5u b=0
XRz4   bpz3     vrefpz   vss      rppd     w=0.5u l=122.5u b=0
XCz1   vrefpz   vss      cap_cmim w=48u l=48u
XCz2   vrefpz   vss      cap_cmim w=48u l=48u

* ------------------------------------------------------------------------------
* bias line decoupling
* ------------------------------------------------------------------------------
* Each pixel's buffer sink and op-amp tails kick vbn through their gate-drain
* capacitance, and the pole-zero amplifier's sources kick vbp. 20 pF on each
* holds the kick that reaches the other pixels. Each line is decoupled to the
* rail its devices' sources sit on, so supply ripple leaves their gate-source
* voltage alone. All three capacitors are gates in strong inversion.
XCvbn  vss      vbn      vss      vss      sg13_hv_nmos w=1200u l=4u ng=120
XCvbp  vdd      vbp      vdd      vdd      sg13_hv_pmos w=1200u l=4u ng=120
XCvcp  vdd      vcp      vdd      vdd      sg13_hv_pmos w=1200u l=4u ng=120

* ------------------------------------------------------------------------------
* power-on hold
* ------------------------------------------------------------------------------
* release stays low while the core is dead, while vdd rises faster than
* about 2 V/ms, and while the vref source lacks headroom, and rises 25 to
* 60 us after the last of these ends. It frees the vgf replica. open then
* climbs at about 0.6 V/ms, so the vref bypass lets go 1 to 2 ms later,
* because the filtered bias lines of the channel take about 0.4 ms to settle
* and vraw follows them.
* A slow supply ramp is held by the headroom detector, which waits until the
* vref source's mirror is out of triode.

* ramp detector
XCd    vdd      ramp     cap_cmim w=36u l=36u                 $ 1.9 pF
XRd    ramp     ramp     vss      vss      sg13_hv_nmos w=1u   l=2u   ng=1
XRya   ramp     core     mid9     vss      sg13_hv_nmos w=0.5u l=50u  ng=1  $ 0.5 nA keeps ramp defined at dc
XRyb   mid9     core     mid12    vss      sg13_hv_nmos w=0.5u l=50u  ng=1
XRyc   mid12    core     mid13    vss      sg13_hv_nmos w=0.5u l=50u  ng=1
XRyd   mid13    core     vss      vss      sg13_hv_nmos w=0.5u l=50u  ng=1
XRm    sense    ramp     vss      vss      sg13_hv_nmos w=4u   l=2u   ng=4  $ 4 x the displacement current
XRref  sense    vbp      vdd      vdd      sg13_hv_pmos w=0.5u l=100u ng=1  $ about 9 nA
XRip   rising   sense    vdd      vdd      sg13_hv_pmos w=1u   l=1u   ng=1
XRin   rising   sense    vss      vss      sg13_hv_nmos w=1u   l=1u   ng=1

* headroom detector
XQp    ready    mfsrc    vdd      vdd      sg13_hv_pmos w=1u   l=4u   ng=1  $ on once vdd clears mfsrc by about 0.8 V
XQn    ready    core     vss      vss      sg13_hv_nmos w=0.5u l=50u  ng=1  $ about 2 nA
XQip   short    ready    vdd      vdd      sg13_hv_pmos w=1u   l=1u   ng=1
XQin   short    ready    vss      vss      sg13_hv_nmos w=1u   l=1u   ng=1

* release gate
XHh    release  short    vss      vss      sg13_hv_nmos w=2u   l=1u   ng=1
XHr    release  rising   vss      vss      sg13_hv_nmos w=2u   l=1u   ng=1
XHs    release  dead     vss      vss      sg13_hv_nmos w=2u   l=1u   ng=1
XHpu   release  vbp      vdd      vdd      sg13_hv_pmos w=0.5u l=100u ng=1  $ slow edge, no kick on vbp and vbn
XHip   hold     release  vdd      vdd      sg13_hv_pmos w=1u   l=1u   ng=1
XHin   hold     release  vss      vss      sg13_hv_nmos w=1u   l=1u   ng=1

* bypass timer, about 2 nA into 2.8 pF
XTd    open     hold     vss      vss      sg13_hv_nmos w=2u   l=1u   ng=1
XTu    open     vbp      vdd      vdd      sg13_hv_pmos w=0.5u l=400u ng=1  $ one long device, a stack of four stalled ngspice
XCt    open     vss      cap_cmim w=43u l=43u

* ------------------------------------------------------------------------------
* vgf
* ------------------------------------------------------------------------------
* ten Mf replicas at 200 pA each, source and n-well at mfsrc
XF1    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF2    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF3    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF4    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF5    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF6    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF7    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF8    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF9    mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XF10   mfgate   mfgate   mfsrc    mfsrc    sg13_hv_pmos w=2u   l=10u  ng=1
XFs    mfgate   core     vss      vss      sg13_hv_nmos w=0.5u l=50u  ng=1  $ about 2 nA

* The replica gate only discharges at 2 nA, so hold pulls it below its final
* level. The switch sits under the current source, because with the switch on
* top ngspice stopped on a too small time step as hold fell.
XFhi   mfgate   core     mid10    vss      sg13_hv_nmos w=0.5u l=10u  ng=1  $ about 10 nA
XFhs   mid10    hold     vss      vss      sg13_hv_nmos w=1u   l=1u   ng=1

* buffer, 20 uA
* The tail has eight times the branch current, so that the larger line still
* follows the replica at start-up (failure note 53).
XBt1   mid11    vbp      vdd      vdd      sg13_hv_pmos w=48u  l=2u   ng=8
XBt2   tail     vbp      mid11    vdd      sg13_hv_pmos w=48u  l=2u   ng=8
XBi1   mirror   mfgate   tail     tail     sg13_hv_pmos w=40u  l=2u   ng=8
XBi2   vgf      vgffb    tail     tail     sg13_hv_pmos w=40u  l=2u   ng=8
XBm1   mirror   mirror   vss      vss      sg13_hv_nmos w=16u  l=2u   ng=8
XBm2   vgf      mirror   vss      vss      sg13_hv_nmos w=16u  l=2u   ng=8

* ------------------------------------------------------------------------------
* vgf line capacitance, about 140 pF to vss
* ------------------------------------------------------------------------------
* A hit pixel's reset and pole-zero gates push their charge onto vgf faster
* than the buffer can take it back, and every idle pixel follows the line. At
* 1 nA each idle pixel's Mf has about twenty times the transconductance that
* it has at 50 pA, so the line itself must hold the kick small.
* The nmos gates sit in strong inversion at vgf's 1.18 V (4.1 to 4.4 fF/um2
* over the corners). Their 28,800 um2 of gate, about 68,000 um2 with the block
* estimate's wiring factor, cost each of sixteen pixels about 4,300 um2. The
* 21 pF of MIM go over them.
XCgf1  vgf      vss      cap_cmim w=48u l=48u
XCgf2  vgf      vss      cap_cmim w=48u l=48u
XCgf3  vgf      vss      cap_cmim w=48u l=48u
XCgf4  vgf      vss      cap_cmim w=48u l=48u
XCgf5  vgf      vss      cap_cmim w=48u l=48u
XCgf6  vgf      vss      cap_cmim w=48u l=48u
XCgm1  vss      vgf      vss      vss      sg13_hv_nmos w=1200u l=4u ng=120
XCgm2  vss      vgf      vss      vss      sg13_hv_nmos w=1200u l=4u ng=120
XCgm3  vss      vgf      vss      vss      sg13_hv_nmos w=1200u l=4u ng=120
XCgm4  vss      vgf      vss      vss      sg13_hv_nmos w=1200u l=4u ng=120
XCgm5  vss      vgf      vss      vss      sg13_hv_nmos w=1200u l=4u ng=120
XCgm6  vss      vgf      vss      vss      sg13_hv_nmos w=1200u l=4u ng=120

.ends bias_loops

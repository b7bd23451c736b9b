* ------------------------------------------------------------------------------
* sk.spice : unity-gain Sallen-Key low-pass, switched peaking time
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* passive network, switches and decode
* ------------------------------------------------------------------------------
.subckt sk_net in out opin tp1 tp0 vdd vss c1w=40.55u c1l=40.55u c2w=40.75u c2l=40.75u

* decode
XI0N   tp0_bar  tp0      vss  vss  sg13_hv_nmos  w=1u  l=0.5u  ng=1
XI0P   tp0_bar  tp0      vdd  vdd  sg13_hv_pmos  w=2u  l=0.5u  ng=1
XB0N   tp0_buf  tp0_bar  vss  vss  sg13_hv_nmos  w=1u  l=0.5u  ng=1
XB0P   tp0_buf  tp0_bar  vdd  vdd  sg13_hv_pmos  w=2u  l=0.5u  ng=1
XI1N   tp1_bar  tp1      vss  vss  sg13_hv_nmos  w=1u  l=0.5u  ng=1
XI1P   tp1_bar  tp1      vdd  vdd  sg13_hv_pmos  w=2u  l=0.5u  ng=1
XB1N   tp1_buf  tp1_bar  vss  vss  sg13_hv_nmos  w=1u  l=0.5u  ng=1
XB1P   tp1_buf  tp1_bar  vdd  vdd  sg13_hv_pmos  w=2u  l=0.5u  ng=1

* Ra 61 kohm, Rb 78 kohm and Rc 8 x 48.7 kohm in each chain, 7 % under the
* ideal values to make up for the CSA rise and the op-amp delay. The switched
* segments sit next to in (R1) and next to mid (R2), so the switch and
* shorted-segment capacitance lands on in or mid and never on opin, where
* it would add to the small C2 of the high-Q section.

* Rd (3 x 61 kohm) lengthens the 6 us code alone and sits in R1 only, because
* its shorted segments and switch on mid moved every other code by up to 2 %.
* R1 is then 1.35 times R2 in that code, which lowers Q by about 1 %. Rd lies
* inside the span of the Rc short, so it needs only its own short on tp0 = 1.

* R1 chain, in to mid
XR1D1  in    r1d1  vss  rppd  w=0.5u  l=120u   b=0
XR1D2  r1d1  r1d2  vss  rppd  w=0.5u  l=120u   b=0
XR1D3  r1d2  r1d   vss  rppd  w=0.5u  l=120u   b=0
XR1C1  r1d   r1c1  vss  rppd  w=0.5u  l=95.6u  b=0
XR1C2  r1c1  r1c2  vss  rppd  w=0.5u  l=95.6u  b=0
XR1C3  r1c2  r1c3  vss  rppd  w=0.5u  l=95.6u  b=0
XR1C4  r1c3  r1c4  vss  rppd  w=0.5u  l=95.6u  b=0
XR1C5  r1c4  r1c5  vss  rppd  w=0.5u  l=95.6u  b=0
XR1C6  r1c5  r1c6  vss  rppd  w=0.5u  l=95.6u  b=0
XR1C7  r1c6  r1c7  vss  rppd  w=0.5u  l=95.6u  b=0
XR1C8  r1c7  r1c   vss  rppd  w=0.5u  l=95.6u  b=0
XR1B   r1c   r1b   vss  rppd  w=0.5u  l=153.1u  b=0
XR1A   r1b   mid   vss  rppd  w=0.5u  l=120.2u  b=0

* R2 chain, mid to opin
XR2C1  mid   r2c1  vss  rppd  w=0.5u  l=95.6u  b=0
XR2C2  r2c1  r2c2  vss  rppd  w=0.5u  l=95.6u  b=0
XR2C3  r2c2  r2c3  vss  rppd  w=0.5u  l=95.6u  b=0
XR2C4  r2c3  r2c4  vss  rppd  w=0.5u  l=95.6u  b=0
XR2C5  r2c4  r2c5  vss  rppd  w=0.5u  l=95.6u  b=0
XR2C6  r2c5  r2c6  vss  rppd  w=0.5u  l=95.6u  b=0
XR2C7  r2c6  r2c7  vss  rppd  w=0.5u  l=95.6u  b=0
XR2C8  r2c7  r2c   vss  rppd  w=0.5u  l=95.6u  b=0
XR2B   r2c   r2b   vss  rppd  w=0.5u  l=153.1u  b=0
XR2A   r2b   opin  vss  rppd  w=0.5u  l=120.2u  b=0

* Rc and Rd shorts, on for tp1 = 0 (Ron below 1% of Ra at every corner)
XS1CN  in    tp1_bar  r1c   vss  sg13_hv_nmos  w=10u  l=0.5u  ng=2
XS1CP  in    tp1_buf  r1c   vdd  sg13_hv_pmos  w=30u  l=0.5u  ng=6
XS2CN  mid   tp1_bar  r2c   vss  sg13_hv_nmos  w=10u  l=0.5u  ng=2
XS2CP  mid   tp1_buf  r2c   vdd  sg13_hv_pmos  w=30u  l=0.5u  ng=6

* Rb shorts, on for tp0 = 1
XS1BN  r1c   tp0_buf  r1b   vss  sg13_hv_nmos  w=10u  l=0.5u  ng=2
XS1BP  r1c   tp0_bar  r1b   vdd  sg13_hv_pmos  w=30u  l=0.5u  ng=6
XS2BN  r2c   tp0_buf  r2b   vss  sg13_hv_nmos  w=10u  l=0.5u  ng=2
XS2BP  r2c   tp0_bar  r2b   vdd  sg13_hv_pmos  w=30u  l=0.5u  ng=6

* Rd short, on for tp0 = 1
XS1DN  in    tp0_buf  r1d   vss  sg13_hv_nmos  w=10u  l=0.5u  ng=2
XS1DP  in    tp0_bar  r1d   vdd  sg13_hv_pmos  w=30u  l=0.5u  ng=6

* capacitors, bottom plate on the driven node
XC1    mid   out   cap_cmim  w={c1w}  l={c1l}
XC2    opin  vss   cap_cmim  w={c2w}  l={c2l}

.ends sk_net

* ------------------------------------------------------------------------------
* section
* ------------------------------------------------------------------------------
* drive is the op-amp output and out its feedback node; the level above joins
* them, and the stability bench opens the loop there.
.subckt sk in out drive tp1 tp0 vbn vdd vss c1w=40.55u c1l=40.55u c2w=40.75u c2l=40.75u
xnet in out opin tp1 tp0 vdd vss sk_net c1w={c1w} c1l={c1l} c2w={c2w} c2l={c2l}
xop opin out drive vbn vdd vss opamp
.ends sk

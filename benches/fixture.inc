* ------------------------------------------------------------------------------
* fixture.inc : channel with detector, injection and ADC load
* ------------------------------------------------------------------------------
.include ../spice/channel.spice

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- device under test ----------------------------------------------------
Xchan  in   inj  out  tp1  tp0  vdd  0    channel

* ---- detector: 3 pF with its dark current and shot noise -------------------
Cdet   in   0    3p
Nleak  in   0    darkcurrent
.model darkcurrent leakage il={il}

* ---- ADC input --------------------------------------------------------------
Cadc   out  0    5p

* ---- injection: 50 ohm source with 20 ns edges -----------------------------
Rinj   src  inj  50

* ---- lone copy of Cinj, for its value at this corner -------------------------
Vcref  crefs 0   pwl(0 0 100n 0 120n 1)
Rcref  crefs cref 50
XCref  cref 0    cap_cmim w={cinj_side} l={cinj_side}

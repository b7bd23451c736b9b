* ------------------------------------------------------------------------------
* shaper.spice : the drawn shaper, both Sallen-Key sections with their op-amps
* ------------------------------------------------------------------------------
.include sk.spice
.include opamp.spice

* sk1 and sk2 are the sections' feedback nodes, sk1d and sk2d their op-amp
* outputs. The channel joins each pair; the stability bench opens them.
.subckt shaper in sk1 sk1d sk2 sk2d tp1 tp0 vbn vdd vss
Xsk1   in   sk1  sk1d tp1  tp0  vbn  vdd  vss  sk c1w=40.55u c1l=40.55u c2w=40.75u c2l=40.75u
Xsk2   sk1  sk2  sk2d tp1  tp0  vbn  vdd  vss  sk c1w=49.40u c1l=49.40u c2w=29.90u c2l=29.90u
.ends shaper

* ------------------------------------------------------------------------------
* opamp.spice : two-stage op-amp, NMOS split-length input, indirect compensation
* ------------------------------------------------------------------------------

.subckt opamp inp inn out vbn vdd vss

* ------------------------------------------------------------------------------
* first stage
* ------------------------------------------------------------------------------
* Each input device is split in two along its length. Cc returns to c1, the
* joint of the x-side halves, so the output device's gate stays free to follow
* vdd.
XMT  tail  vbn  vss   vss  sg13_hv_nmos  w=4u   l=2u    ng=2  $ 2 units, 10 uA
XM1A c1    inp  tail  vss  sg13_hv_nmos  w=10u  l=1u    ng=2  $ 8x weaker than the upper half, sends Cc's current up
XM1B x     inp  c1    vss  sg13_hv_nmos  w=40u  l=0.5u  ng=8  $ weak inversion, low impedance at c1
XM2A c2    inn  tail  vss  sg13_hv_nmos  w=10u  l=1u    ng=2
XM2B dia   inn  c2    vss  sg13_hv_nmos  w=40u  l=0.5u  ng=8
XM3  dia   dia  vdd   vdd  sg13_hv_pmos  w=24u  l=2u    ng=4  $ low Vsg, input range up to vdd - 0.2 V
XM4  x     dia  vdd   vdd  sg13_hv_pmos  w=24u  l=2u    ng=4

* The upper halves carry 10 uA more than the lower ones, which lowers the
* impedance at c1 and keeps the loop gain falling above the crossover.
XMC1 c1    vbn  vss   vss  sg13_hv_nmos  w=4u   l=2u    ng=2  $ 2 units, 10 uA
XMC2 c2    vbn  vss   vss  sg13_hv_nmos  w=4u   l=2u    ng=2  $ balances XMC1

* ------------------------------------------------------------------------------
* second stage
* ------------------------------------------------------------------------------
XM5  out   x    vdd   vdd  sg13_hv_pmos  w=40u  l=1u    ng=4  $ large Cgs to vdd, offset about 1 mV
XM6  out   vbn  vss   vss  sg13_hv_nmos  w=6u   l=2u    ng=3  $ 3 units, 15 uA

* ------------------------------------------------------------------------------
* compensation
* ------------------------------------------------------------------------------
XCC  c1    out  cap_cmim                 w=30.5u  l=30.5u     $ 1.4 pF, crossover in place 8.9 MHz at tt

.ends opamp

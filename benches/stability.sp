stability bench: each loop broken in place with the others closed
.param il=50p tp1v=0 tp0v=0 cdet=3p
.include ../spice/core.spice
.include ../spice/filter.spice
.include ../spice/channel.spice
.include $ROOT/build/nodeset_open.inc
* Sparse, not KLU: KLU finds no operating point for the unbonded pixel at
* ss_cold, where Sparse falls back to gmin stepping and succeeds

* ---- supply, pins, detector, injection source, ADC input ---------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k
Xchan  in   inj  out  tp1  tp0  vdd  0  csa  csafb  pz  pzfb  sk1d  sk1  sk2d  sk2  channel_loops
Cdet   in   0    {cdet}
Nleak  in   0    darkcurrent
.model darkcurrent leakage il={il}
Cadc   out  0    5p
Rinj   inj  0    50

* ---- Tian probes, x on the amplifier side --------------------------------------
.param vac_csa=0 iac_csa=0 vac_pzc=0 iac_pzc=0 vac_sk1=0 iac_sk1=0 vac_sk2=0 iac_sk2=0
Vpcsa  csa  csafb dc 0 ac {vac_csa}
Ipcsa  0    csa   dc 0 ac {iac_csa}
Vppzc  pz   pzfb  dc 0 ac {vac_pzc}
Ippzc  0    pz    dc 0 ac {iac_pzc}
Vpsk1  sk1d sk1   dc 0 ac {vac_sk1}
Ipsk1  0    sk1d  dc 0 ac {iac_sk1}
Vpsk2  sk2d sk2   dc 0 ac {vac_sk2}
Ipsk2  0    sk2d  dc 0 ac {iac_sk2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- csa loop
alterparam vac_csa=1
reset
ac dec 20 10 1g
set voltage_run = $curplot
alterparam vac_csa=0
alterparam iac_csa=1
reset
ac dec 20 10 1g
let vx = {$voltage_run}.v(csa)
let ip = i(vpcsa)
wrdata loop_csa.txt vx ip
alterparam iac_csa=0

* ---- pzc loop
alterparam vac_pzc=1
reset
ac dec 20 10 1g
set voltage_run = $curplot
alterparam vac_pzc=0
alterparam iac_pzc=1
reset
ac dec 20 10 1g
let vx = {$voltage_run}.v(pz)
let ip = i(vppzc)
wrdata loop_pzc.txt vx ip
alterparam iac_pzc=0

* ---- sk1 loop
alterparam vac_sk1=1
reset
ac dec 20 10 1g
set voltage_run = $curplot
alterparam vac_sk1=0
alterparam iac_sk1=1
reset
ac dec 20 10 1g
let vx = {$voltage_run}.v(sk1d)
let ip = i(vpsk1)
wrdata loop_sk1.txt vx ip
alterparam iac_sk1=0

* ---- sk2 loop
alterparam vac_sk2=1
reset
ac dec 20 10 1g
set voltage_run = $curplot
alterparam vac_sk2=0
alterparam iac_sk2=1
reset
ac dec 20 10 1g
let vx = {$voltage_run}.v(sk2d)
let ip = i(vpsk2)
wrdata loop_sk2.txt vx ip
alterparam iac_sk2=0
.endc
.end

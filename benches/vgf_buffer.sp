vgf buffer bench: the bias cell's vgf buffer loop broken in place, sixteen pixels on vgf
.param il=50p tp1v=0 tp0v=0

* Sixteen identical pixels in step: one pixel whose current into every shared
* line is counted sixteen times, as in the powerup16 bench. In the small
* signal this is the sixteen pixels' load exactly. The bench with sixteen
* drawn-out pixels needed 0.1 pS from every node to ground under KLU and took
* more than 20 minutes at ss_cold in gmin stepping (failure note 49).
.include ../spice/bias.spice
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array1.inc

* the bias cell under its channel name, with the vgf buffer's feedback side out
.subckt bias_opened vbp vcp vcn vbn vref vrefpz vgf vgffb vdd vss
Xloops vbp  vcp  vcn  vbn  vref vrefpz vgf  vgffb vdd  vss  bias_loops
.ends bias_opened

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- shared blocks ----------------------------------------------------------------
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vgffb vdd 0 bias_opened
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter

* ---- Tian probe, x on the buffer's output ------------------------------------------
Vpvgf  vgf  vgffb dc 0 ac 1
Ipvgf  0    vgf   dc 0 ac 0

* ---- one pixel, and fifteen more in step --------------------------------------------
Xp0    in0  inj0 out0 tp1p tp0p vbpp vcpp vcnp vbnp vrefp vrefpzp vgfp vbpfp vcnfp vsnfp vdd 0 pixel
.include instep16.inc

* ---- detector, injection source and ADC input ---------------------------------------
Cdet0  in0  0    3p
Nleak0 in0  0    darkcurrent
Cadc0  out0 0    5p
Rinj0  inj0 0    50
.model darkcurrent leakage il={il}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 1g
set voltage_run = $curplot
alter @vpvgf[acmag] = 0
alter @ipvgf[acmag] = 1
ac dec 20 10 1g
let vx = {$voltage_run}.v(vgf)
let ip = i(vpvgf)
wrdata loop_vgf.txt vx ip
.endc
.end

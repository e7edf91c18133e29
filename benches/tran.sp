elbamp transient gain at 100 kHz
* ---------------------------------------------------------------------------
* tran.sp  transient gain, 1 Vpp output on 50 pF
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include ../build/elbamp_bias.spice
.include ../build/elbamp_buffer.spice
.include ../build/elbamp_network.spice
.include mixer.inc

.param voff     = 66.8m
.param vpeak    = 33.4m
.param fsig     = 100k
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* mixer, 50 mV at the pins and 0.1 Vpp differential
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   srcp  vcm   sin({voff/2}  {vpeak}  {fsig})
Vsn   srcn  vcm   sin({-voff/2} {-vpeak} {fsig})
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* 200 samples a period of the tone. A 10 ns step reads the same gain within
* 0.0001 dB at tt and slow_hot.
.options method=gear reltol=1e-4
.control
tran 50n 70u 20u 50n
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
linearize vout vin
write tran.raw vout vin
.endc
.end

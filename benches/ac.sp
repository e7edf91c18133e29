elbamp differential gain and bandwidth
* ---------------------------------------------------------------------------
* ac.sp  gain at 100 kHz and -3 dB frequency, 50 pF
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* mixer, 50 mV at the pins
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   srcp  vcm   dc {voff/2}  ac 0.5
Vsn   srcn  vcm   dc {-voff/2} ac 0.5 180
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

.control
op
let vin = v(inp) - v(inn)
write ac_op.raw vin
ac dec 40 1k 200Meg
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
write ac.raw vout vin
.endc
.end

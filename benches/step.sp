elbamp large-signal step response
* ---------------------------------------------------------------------------
* step.sp  full-scale step, 2 V differential output on 50 pF
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param vstep    = 266.7m
.param edge     = 5n
.param delay    = 2u
.param width    = 5u
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* The pins carry 0.75 of the source, so a source step of 266.7 mV gives
* 0.2 V at the pins and 2 V at the output, from -0.5 V to 1.5 V about the
* 0.5 V left by the 50 mV offset.
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   srcp  vcm   pulse({voff/2-vstep/4}  {voff/2+vstep/4}  {delay} {edge} {edge} {width} {4*width})
Vsn   srcn  vcm   pulse({-voff/2+vstep/4} {-voff/2-vstep/4} {delay} {edge} {edge} {width} {4*width})
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* rising edge at 2 us, falling edge at 7 us, both settled by 12 us
.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(inp) v(inn)
tran 5n 12u 1u 5n
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
linearize vout vin
write step.raw vout vin
.endc
.end

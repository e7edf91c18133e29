elbamp two-tone intermodulation
* ---------------------------------------------------------------------------
* imd.sp  third-order intermodulation, 950 kHz and 1.05 MHz
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param vtone    = 33.4m
.param flow     = 950k
.param fhigh    = 1.05Meg
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* mixer, 50 mV at the pins and two tones of 1 Vpp each at the output
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp1  srcp1 vcm   sin({voff/2}  {vtone}  {flow})
Vsp   srcp  srcp1 sin(0         {vtone}  {fhigh})
Vsn1  srcn1 vcm   sin({-voff/2} {-vtone} {flow})
Vsn   srcn  srcn1 sin(0         {-vtone} {fhigh})
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* The record holds 20 us after 4 us of settling at 1 ns a sample, one period
* of the tones' 50 kHz spacing. Both tones together peak at 2 Vpp.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
.control
save v(outp) v(outn) v(inp) v(inn)
tran 1n 24u 4u 1n
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
linearize vout vin
write imd.raw vout vin
.endc
.end

elbamp third harmonic at 200 kHz
* ---------------------------------------------------------------------------
* hd3.sp  HD3, 2 Vpp differential output on 50 pF, 50 mV offset
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param vpeak    = 68.5m
.param fsig     = 200k
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* mixer, 50 mV at the pins and 2.05 Vpp at the output
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   srcp  vcm   sin({voff/2}  {vpeak}  {fsig})
Vsn   srcn  vcm   sin({-voff/2} {-vpeak} {fsig})
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* Tight tolerances and a step of 1/500 of the period keep the numerical
* floor well under the third harmonic. At tt it reads -107.86 dBc, and a
* step of 1/1000 reads -108.02 dBc. Ten periods after four of settling.
* At these tolerances the operating point at fast_cold needs the 1 TOhm
* shunt, because the buffer's idle switch mirrors leave nodes nearly open.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
.control
save v(outp) v(outn) v(inp) v(inn)
tran 10n 70u 20u 10n
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
linearize vout vin
write hd3.raw vout vin
.endc
.end

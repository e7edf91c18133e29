elbamp input-referred noise
* ---------------------------------------------------------------------------
* noise.sp  input-referred noise, 10 kHz to 2 MHz
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice

.param vpin     = 50m
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* The pins are driven from zero impedance, which gives the OTA its highest
* noise gain, and referred to Vsp alone, which carries the whole difference.
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   inp   vcm   dc {vpin/2} ac 1
Vsn   inn   vcm   dc {-vpin/2}

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

.control
noise v(outp,outn) vsp dec 40 10k 2Meg
write noise.raw noise1.inoise_spectrum
setplot noise2
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
.endc
.end

elbamp third harmonic at the OTA outputs
* ---------------------------------------------------------------------------
* hd3_ota.sp  HD3 at the OTA outputs, the hd3 stimulus unchanged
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

* mixer, as in the hd3 bench
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   srcp  vcm   sin({voff/2}  {vpeak}  {fsig})
Vsn   srcn  vcm   sin({-voff/2} {-vpeak} {fsig})
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* The loop makes the OTA outputs carry whatever the buffers need to keep
* the channel outputs clean, so their third harmonic is the buffers' own
* error. It is written as vout for the hd3 post.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
.control
save v(xdut.oap) v(xdut.oan) v(inp) v(inn)
tran 5n 70u 20u 5n
let vout = v(xdut.oap) - v(xdut.oan)
let vin  = v(inp) - v(inn)
linearize vout vin
write hd3.raw vout vin
.endc
.end

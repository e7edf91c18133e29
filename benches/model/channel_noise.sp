elbamp model block run, channel noise with the mixer source
* ---------------------------------------------------------------------------
* channel_noise.sp  output noise with the hd3 bench's source and offset
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include channel.spice
.include mixer.inc
.include noise_point.inc

.param ibias = 10u

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* The mixer sources of the hd3 bench at their DC offset, tone off. The
* rppd of each source makes its own noise, as in the model.
Vcm   vcm   0     {vdd/2}
Vsp   srcp  vcm   dc {voff/2} ac 1
Vsn   srcn  vcm   dc {-voff/2}
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* The bench integrates the output density over the model's own bins, so
* the run's input referral is not used.
.options rshunt=1e12
.control
noise v(outp,outn) vsp dec 40 1k 10meg
setplot previous
write channel_noise.raw onoise_spectrum
.endc
.end

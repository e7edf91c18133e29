elbamp third harmonic at the band edge
* ---------------------------------------------------------------------------
* hd3_band.sp  HD3 at 1 MHz and 2 MHz, 2 Vpp output on 50 pF
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param vpeak    = 68.5m
.param fsig     = 1Meg
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* mixer, 50 mV at the pins
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   srcp  vcm   sin({voff/2}  {vpeak}  {fsig})
Vsn   srcn  vcm   sin({-voff/2} {-vpeak} {fsig})
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* The closed-loop gain falls towards the band edge, so a first run reads
* the output swing over one period after 2 us and the source is scaled to
* 2.05 Vpp before the record is made. The record holds 10 us after 4 us of
* settling, a whole number of periods of every multiple of 100 kHz, at 500
* samples a period of the tone (1 ns at 2 MHz). Each buffer's error, its
* input minus its output, is written beside it.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
.control
save v(outp) v(outn) v(inp) v(inn) v(xdut.oap) v(xdut.oan)
let step = 1 / (500 * @vsp[sin][2])
let level_stop = 2u + 1 / @vsp[sin][2]
tran $&step $&level_stop 2u $&step
let vout = v(outp) - v(outn)
meas tran level_high max vout
meas tran level_low  min vout
let level_peak = @vsp[sin][1] * 2.05 / (level_high - level_low)
alterparam vpeak = $&level_peak
reset

tran $&step 14u 4u $&step
let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
let errp = v(xdut.oap) - v(outp)
let errn = v(xdut.oan) - v(outn)
linearize vout vin errp errn outp outn
write hd3.raw vout vin
write buffer.raw errp errn outp outn
.endc
.end

elbamp output common-mode error
* ---------------------------------------------------------------------------
* cm_error.sp  output common mode against vdd/2 with the input offset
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
Vsp   srcp  vcm   dc {voff/2}
Vsn   srcn  vcm   dc {-voff/2}
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* The final value of a transient is read, not an operating point, because an
* operating point that falls back to a transient one can leave a loop
* unsettled. The common mode is averaged over the last 2 us of 20 us.
.options rshunt=1e12
.control
save v(outp) v(outn) v(vdd)
tran 10n 20u
let cm_offset = (v(outp) + v(outn)) / 2 - v(vdd) / 2
meas tran cm_final avg cm_offset from=18u to=20u
meas tran cm_early avg cm_offset from=14u to=16u
let cm_offset_mv = 1e3 * cm_final
let cm_error_mv  = abs(cm_offset_mv)
let cm_drift_mv  = 1e3 * abs(cm_final - cm_early)
print cm_offset_mv cm_error_mv cm_drift_mv
.endc
.end

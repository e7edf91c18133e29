elbamp supply power
* ---------------------------------------------------------------------------
* power.sp  supply power from an idle transient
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

* The current is read from a transient because an operating point that
* falls back to a transient one can leave a loop unsettled.
.control
tran 10n 20u
meas tran supply_current avg i(vdd) from=10u to=20u
meas tran supply_voltage avg v(vdd) from=10u to=20u
let power_mw = -1e3 * supply_current * supply_voltage
print power_mw
.endc
.end

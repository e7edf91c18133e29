elbamp power-down current
* ---------------------------------------------------------------------------
* power_down.sp  supply current with en low, and its fall
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param ibias    = 10u
.param cm_shift = 0
.param sleep    = 2u
.param edge     = 10n
.param stop     = 30u

* The reference has its own source, so i(vdd) is the channel's alone.
Vdd   vdd   0     {vdd}
Vref  vref  0     {vdd}
Ibias vref  ibias {ibias}
Cbias ibias 0     1p

* en from a CMOS gate on vdd, 10 ns edge and 1 kOhm
Ven   en_drive 0  pwl(0 {vdd} {sleep} {vdd} {sleep+edge} 0)
Ren   en_drive en 1k

* mixer, 50 mV at the pins
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   srcp  vcm   dc {voff/2}
Vsn   srcn  vcm   dc {-voff/2}
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias en elbamp
Cp    outp  0     50p
Cn    outn  0     50p

.csparam sleep_at = {sleep}
.csparam stop  = {stop}

* The currents are read from a transient, since an operating point that
* falls back to a transient one can leave a node unsettled.
.save v(vdd) v(en_drive) i(vdd) i(vref)
.control
tran 10n $&stop 0 10n
let isupply    = -i(vdd)
let ireference = -i(vref)
let vdd        = v(vdd)
let en         = v(en_drive)
linearize isupply ireference vdd en
let sleep = 0 * en + sleep_at
settype notype isupply ireference
write power_down.raw isupply ireference vdd en sleep
.endc
.end

elbamp model block run, OTA second stage output current
* ---------------------------------------------------------------------------
* core_output.sp  output current against the OTA outputs, gates held
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include core_op.inc

.param ibias = 10u

* supply, and the bias block as in the channel
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}
Xbias vdd 0 ibias icore vdd vdd vdd enb elbamp_bias

* inputs at their operating point
Vsp   sump  0     {vcm_in}
Vsn   sumn  0     {vcm_in}

* The first-stage outputs hold the second stages' gates at their operating
* point, or 1 mV either side of it in the differential half, so the OTA
* outputs carry only the second stages' own current. The CMFB sense inputs
* follow the outputs from sources of their own, which keeps the sense
* resistors' current out of the figure.
Vgp   gatep 0     {drvp_op}
Vgn   gaten 0     {drvn_op}
Vstep step  0     0
Ehp   xcore.xota.drvp gatep step 0 1
Ehn   xcore.xota.drvn gaten step 0 -1
Vcm   cm    0     {vcm_out}
Vhalf half  0     0
Eop   oap   cm    half 0 1
Eon   oan   cm    half 0 -1
Esp   outp  cm    half 0 1
Esn   outn  cm    half 0 -1
Xcore vdd 0 sump sumn oap oan outp outn icore vdd enb elbamp_core

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
dc vhalf -1.1 1.1 5m vstep -1m 1m 1m
* differential half of the current the second stages draw from the outputs
let drawn = (i(eon) - i(eop)) / 2
wrdata core_output.txt drawn v(step)
.endc
.end

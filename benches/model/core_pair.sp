elbamp model block run, OTA input pair with its outputs held
* ---------------------------------------------------------------------------
* core_pair.sp  first-stage current over plus and minus 40 mV
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include core_op.inc

.param ibias = 10u

* supply, and the bias block as in the channel
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}
Xbias vdd 0 ibias icore vdd vdd vdd enb elbamp_bias

* inputs about their operating point
Vcm   cm    0     {vcm_in}
Vdiff diff  0     0
Esp   sump  cm    diff 0 0.5
Esn   sumn  cm    diff 0 -0.5

* The first-stage outputs are held at their operating point, so each source
* takes the whole change of its side's pair current and the second stages
* and the CMFB stay where they were. The OTA outputs are held as well.
Vhp   xcore.xota.drvp 0 {drvp_op}
Vhn   xcore.xota.drvn 0 {drvn_op}
Vop   oap   0     {vcm_out}
Von   oan   0     {vcm_out}
Xcore vdd 0 sump sumn oap oan oap oan icore vdd enb elbamp_core

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
dc vdiff -40m 40m 0.25m
let half_current = (i(vhp) - i(vhn)) / 2
wrdata core_pair.txt half_current
.endc
.end

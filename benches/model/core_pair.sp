elbamp model block run, OTA input pair with its outputs held
* ---------------------------------------------------------------------------
* core_pair.sp  first-stage current over plus and minus 20 mV
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include core_op.inc

.param ibias = 10u

* supply and bias
Vdd   vdd   0     {vdd}
Iref  iref  0     {ibias}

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
Xcore vdd 0 sump sumn oap oan oap oan iref elbamp_core

.control
dc vdiff -20m 20m 0.25m
let half_current = (i(vhp) - i(vhn)) / 2
wrdata core_pair.txt half_current
.endc
.end

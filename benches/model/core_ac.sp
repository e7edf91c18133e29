elbamp model block run, core small-signal response and noise
* ---------------------------------------------------------------------------
* core_ac.sp  OTA gain, output impedance and input noise
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param ibias = 10u

* supply, and the bias block as in the channel
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}
Xbias vdd 0 ibias icore vdd vdd vdd enb elbamp_bias

* The loop is closed for DC through resistors of the channel's ratio,
* crossed so that the feedback is negative, which also keeps the inputs at
* mid-supply. The sense inputs of the CMFB take the OTA outputs, where the
* buffers would put the channel outputs. Each of these paths has a 1 MH
* inductor in series, so above 10 Hz the OTA outputs carry only their own
* load, and the capacitors carry the AC drive to the inputs.
Vcm   cm    0     {vdd/2}
Rfp   oan   fbp   30k
Lfp   fbp   sump  1meg
Rfn   oap   fbn   30k
Lfn   fbn   sumn  1meg
Rgp   cm    sump  3k
Rgn   cm    sumn  3k
Lsp   oap   outp  1meg
Lsn   oan   outn  1meg
Cdp   sump  drvp  1
Cdn   sumn  drvn  1
Vdp   drvp  0     dc 0 ac 0.5
Vdn   drvn  0     dc 0 ac -0.5
Ixp   0     oap   dc 0 ac 0
Ixn   0     oan   dc 0 ac 0
Xcore vdd 0 sump sumn oap oan outp outn icore vdd enb elbamp_core

* route estimates to the buffers
XCWoap oap  0     cparasitic C=50f
XCWoan oan  0     cparasitic C=50f

* At slow_hot (ss, 3.0 V, 85 C) gmin and source stepping and the transient
* operating point all fail from the zero start (failure note 37), so the
* loop's nodes start at mid-supply. The point found is the same: at tt the
* runs agree within 2e-9 with and without this line.
.nodeset v(oap)={vdd/2} v(oan)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}
+ v(outp)={vdd/2} v(outn)={vdd/2}

.control
op
let vcm_out = (v(oap) + v(oan)) / 2
let vcm_in  = (v(sump) + v(sumn)) / 2
let vd_op   = v(sump) - v(sumn)
let drvp_op = v(xcore.xota.drvp)
let drvn_op = v(xcore.xota.drvn)
print vcm_out vcm_in vd_op drvp_op drvn_op

* gain from the input difference
ac dec 10 100 1g
let gain = v(oap, oan) / v(sump, sumn)
write core_gain.raw gain

* output impedance, one half-circuit ampere into each output
alter vdp acmag = 0
alter vdn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter @ixn[acphase] = 180
ac dec 10 100 1g
let impedance = v(oap, oan)
write core_impedance.raw impedance

* Input-referred density of the OTA alone. The drive returns to Vdp only,
* so the gain to the output is taken again for the division.
alter vdp acmag = 1
alter ixp acmag = 0
alter ixn acmag = 0
noise v(oap, oan) vdp dec 10 100 100meg
setplot previous
write core_noise.raw onoise_spectrum
.endc
.end

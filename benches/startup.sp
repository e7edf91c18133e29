elbamp start-up
* ---------------------------------------------------------------------------
* startup.sp  three starts of the channel, 50 mV offset
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param ramp     = 10u
.param cm_shift = 0
.param ibias    = 10u

* Three channels start side by side in one run, each with its own supply.
* ramp: the supply rises in 10 us. preset: the outputs start at vdd with the
* supply already up. late: ibias is applied 20 us after the supply starts.
* The runs made outside CI change ramp and cm_shift (mixer common mode).
* Each ibias line carries 1 pF of pin and route, without which the cold
* corners stop with a time step too small while the bias diode turns on.

* ramp
Vdd_ramp      vdd_ramp      0             pwl(0 0 {ramp} {vdd})
Ibias_ramp    vdd_ramp      ibias_ramp    pwl(0 0 {ramp} {ibias})
Cbias_ramp    ibias_ramp    0             1p
Vcm_ramp      vcm_ramp      0             pwl(0 0 {ramp} {vdd/2+cm_shift})
Vsp_ramp      srcp_ramp     vcm_ramp      dc {voff/2}
Vsn_ramp      srcn_ramp     vcm_ramp      dc {-voff/2}
Xmp_ramp      srcp_ramp     inp_ramp      0 mixer
Xmn_ramp      srcn_ramp     inn_ramp      0 mixer
Xramp         vdd_ramp 0 inp_ramp inn_ramp outp_ramp outn_ramp ibias_ramp elbamp
Cp_ramp       outp_ramp     0             50p
Cn_ramp       outn_ramp     0             50p

* preset
Vdd_preset    vdd_preset    0             {vdd}
Ibias_preset  vdd_preset    ibias_preset  {ibias}
Cbias_preset  ibias_preset  0             1p
Vcm_preset    vcm_preset    0             {vdd/2+cm_shift}
Vsp_preset    srcp_preset   vcm_preset    dc {voff/2}
Vsn_preset    srcn_preset   vcm_preset    dc {-voff/2}
Xmp_preset    srcp_preset   inp_preset    0 mixer
Xmn_preset    srcn_preset   inn_preset    0 mixer
Xpreset       vdd_preset 0 inp_preset inn_preset outp_preset outn_preset ibias_preset elbamp
Cp_preset     outp_preset   0             50p
Cn_preset     outn_preset   0             50p
.ic v(outp_preset)={vdd} v(outn_preset)={vdd}

* late
Vdd_late      vdd_late      0             pwl(0 0 {ramp} {vdd})
Ibias_late    vdd_late      ibias_late    pwl(0 0 20u 0 21u {ibias})
Cbias_late    ibias_late    0             1p
Vcm_late      vcm_late      0             pwl(0 0 {ramp} {vdd/2+cm_shift})
Vsp_late      srcp_late     vcm_late      dc {voff/2}
Vsn_late      srcn_late     vcm_late      dc {-voff/2}
Xmp_late      srcp_late     inp_late      0 mixer
Xmn_late      srcn_late     inn_late      0 mixer
Xlate         vdd_late 0 inp_late inn_late outp_late outn_late ibias_late elbamp
Cp_late       outp_late     0             50p
Cn_late       outn_late     0             50p

.options method=gear reltol=1e-4
.control
tran 20n 100u uic
set run = $curplot
foreach start ramp preset late
  setplot $run
  let vout = v(outp_$start) - v(outn_$start)
  let vocm = (v(outp_$start) + v(outn_$start)) / 2
  let vdd  = v(vdd_$start)
  let vin  = v(inp_$start) - v(inn_$start)
  linearize vout vocm vdd vin
  set name = startup_{$start}.raw
  write $name vout vocm vdd vin
end
.endc
.end

elbamp start-up
* ---------------------------------------------------------------------------
* startup.sp  three starts of the channel, 50 mV offset
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff        = 66.8m
.param ramp        = 10u
.param cm_shift    = 0
.param ibias       = 10u
.param ibias_delay = 10u
.param window      = 55u

* Three channels start side by side in one run, each with its own supply.
* ramp: the supply rises in 10 us. preset: the outputs start at vdd with the
* supply already up. late: ibias rises over 1 us, ibias_delay after the end
* of the supply ramp. The runs made outside CI change ramp and cm_shift
* (mixer common mode). Each ibias line carries 1 pF of pin and route,
* without which the cold corners stop with a time step too small while the
* bias diode turns on.

* stimulus timing
.param late_on  = {ramp + ibias_delay}
.param late_end = {late_on + 1u}
.param stop     = {late_end + window}

* Each start's settling is counted from the moment its last stimulus is
* complete. The deck writes that moment into the start's raw file as the
* vector ready, from the same parameters as the sources.
.csparam ready_ramp   = {ramp}
.csparam ready_preset = 0
.csparam ready_late   = {late_end}
.csparam stop         = {stop}

* ramp
Vdd_ramp      vdd_ramp      0             pwl(0 0 {ramp} {vdd})
Ibias_ramp    vdd_ramp      ibias_ramp    pwl(0 0 {ramp} {ibias})
Cbias_ramp    ibias_ramp    0             1p
Vcm_ramp      vcm_ramp      0             pwl(0 0 {ramp} {vdd/2+cm_shift})
Vsp_ramp      srcp_ramp     vcm_ramp      dc {voff/2}
Vsn_ramp      srcn_ramp     vcm_ramp      dc {-voff/2}
Xmp_ramp      srcp_ramp     inp_ramp      0 mixer
Xmn_ramp      srcn_ramp     inn_ramp      0 mixer
Xramp         vdd_ramp 0 inp_ramp inn_ramp outp_ramp outn_ramp ibias_ramp vdd_ramp elbamp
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
Xpreset       vdd_preset 0 inp_preset inn_preset outp_preset outn_preset ibias_preset vdd_preset elbamp
Cp_preset     outp_preset   0             50p
Cn_preset     outn_preset   0             50p
.ic v(outp_preset)={vdd} v(outn_preset)={vdd}

* late
Vdd_late      vdd_late      0             pwl(0 0 {ramp} {vdd})
Ibias_late    vdd_late      ibias_late    pwl(0 0 {late_on} 0 {late_end} {ibias})
Cbias_late    ibias_late    0             1p
Vcm_late      vcm_late      0             pwl(0 0 {ramp} {vdd/2+cm_shift})
Vsp_late      srcp_late     vcm_late      dc {voff/2}
Vsn_late      srcn_late     vcm_late      dc {-voff/2}
Xmp_late      srcp_late     inp_late      0 mixer
Xmn_late      srcn_late     inn_late      0 mixer
Xlate         vdd_late 0 inp_late inn_late outp_late outn_late ibias_late vdd_late elbamp
Cp_late       outp_late     0             50p
Cn_late       outn_late     0             50p

* saved nodes
.save v(outp_ramp)   v(outn_ramp)   v(vdd_ramp)   v(inp_ramp)   v(inn_ramp)   @ibias_ramp[current]
.save v(outp_preset) v(outn_preset) v(vdd_preset) v(inp_preset) v(inn_preset) @ibias_preset[current]
.save v(outp_late)   v(outn_late)   v(vdd_late)   v(inp_late)   v(inn_late)   @ibias_late[current]

* The time step is held to 10 ns. From about 1.37 V to 1.48 V of a slow
* supply ramp at ff and -40 C the channel runs in a relaxation oscillation,
* and a 20 ns step stops there with a time step too small.
.options method=gear reltol=1e-4
.control
tran 20n $&stop 0 10n uic
set run = $curplot
foreach start ramp preset late
  setplot $run
  let vout  = v(outp_$start) - v(outn_$start)
  let vocm  = (v(outp_$start) + v(outn_$start)) / 2
  let vdd   = v(vdd_$start)
  let vin   = v(inp_$start) - v(inn_$start)
  let ibias = @ibias_{$start}[current]
  linearize vout vocm vdd vin ibias
  let ready = 0 * vout + ready_$start
  * a current would be written as i(ibias)
  settype notype ibias
  set name = startup_{$start}.raw
  write $name vout vocm vdd vin ibias ready
end
.endc
.end

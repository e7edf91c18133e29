elbamp wake from power-down
* ---------------------------------------------------------------------------
* wake_up.sp  three wakes from en rising, 50 mV offset
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param ibias    = 10u
.param cm_shift = 0
.param edge     = 10n
.param ramp     = 10u
.param window   = 7u

* Three channels wake side by side in one run, each with its own supply.
* short: en low for 10 us after the channel has run. long: en low from the
* operating point, which settles every node, and high after 1 us. ramp: en
* low while the supply rises over 10 us, and high 2 us after the ramp. The
* reference keeps running through every sleep, as one shared by I and Q may.
.param short_off = 1u
.param short_on  = {short_off + 10u}
.param long_on   = 1u
.param ramp_on   = {ramp + 2u}
.param stop      = {ramp_on + edge + window}

* Each wake is counted from the end of the en edge. The deck writes that
* moment into the wake's raw file as the vector ready.
.csparam ready_short = {short_on + edge}
.csparam ready_long  = {long_on + edge}
.csparam ready_ramp  = {ramp_on + edge}
.csparam stop        = {stop}

* short
Vdd_short    vdd_short     0           {vdd}
Ibias_short  vdd_short     ibias_short {ibias}
Cbias_short  ibias_short   0           1p
Ven_short    ensrc_short   0           pwl(0 {vdd} {short_off} {vdd} {short_off+edge} 0
+                                          {short_on} 0 {short_on+edge} {vdd})
Ren_short    ensrc_short   en_short    1k
Vcm_short    vcm_short     0           {vdd/2+cm_shift}
Vsp_short    srcp_short    vcm_short   dc {voff/2}
Vsn_short    srcn_short    vcm_short   dc {-voff/2}
Xmp_short    srcp_short    inp_short   0 mixer
Xmn_short    srcn_short    inn_short   0 mixer
Xshort       vdd_short 0 inp_short inn_short outp_short outn_short ibias_short en_short elbamp
Cp_short     outp_short    0           50p
Cn_short     outn_short    0           50p

* long
Vdd_long     vdd_long      0           {vdd}
Ibias_long   vdd_long      ibias_long  {ibias}
Cbias_long   ibias_long    0           1p
Ven_long     ensrc_long    0           pwl(0 0 {long_on} 0 {long_on+edge} {vdd})
Ren_long     ensrc_long    en_long     1k
Vcm_long     vcm_long      0           {vdd/2+cm_shift}
Vsp_long     srcp_long     vcm_long    dc {voff/2}
Vsn_long     srcn_long     vcm_long    dc {-voff/2}
Xmp_long     srcp_long     inp_long    0 mixer
Xmn_long     srcn_long     inn_long    0 mixer
Xlong        vdd_long 0 inp_long inn_long outp_long outn_long ibias_long en_long elbamp
Cp_long      outp_long     0           50p
Cn_long      outn_long     0           50p

* ramp
Vdd_ramp     vdd_ramp      0           pwl(0 0 {ramp} {vdd})
Ibias_ramp   vdd_ramp      ibias_ramp  pwl(0 0 {ramp} {ibias})
Cbias_ramp   ibias_ramp    0           1p
Ven_ramp     ensrc_ramp    0           pwl(0 0 {ramp_on} 0 {ramp_on+edge} {vdd})
Ren_ramp     ensrc_ramp    en_ramp     1k
Vcm_ramp     vcm_ramp      0           pwl(0 0 {ramp} {vdd/2+cm_shift})
Vsp_ramp     srcp_ramp     vcm_ramp    dc {voff/2}
Vsn_ramp     srcn_ramp     vcm_ramp    dc {-voff/2}
Xmp_ramp     srcp_ramp     inp_ramp    0 mixer
Xmn_ramp     srcn_ramp     inn_ramp    0 mixer
Xramp        vdd_ramp 0 inp_ramp inn_ramp outp_ramp outn_ramp ibias_ramp en_ramp elbamp
Cp_ramp      outp_ramp     0           50p
Cn_ramp      outn_ramp     0           50p

* saved nodes
.save v(outp_short) v(outn_short) v(vdd_short) v(inp_short) v(inn_short) v(ensrc_short)
.save v(outp_long)  v(outn_long)  v(vdd_long)  v(inp_long)  v(inn_long)  v(ensrc_long)
.save v(outp_ramp)  v(outn_ramp)  v(vdd_ramp)  v(inp_ramp)  v(inn_ramp)  v(ensrc_ramp)

* The time step is held to 20 ns. With 10 ns every wake reads within 4 ns
* of it at tt and fast_cold. The channel is off through the supply ramp, and
* 20 ns runs through it at fast_cold, where the startup bench needs 10 ns.
* A 1 TOhm shunt on every node gives the nodes that float with en low a DC
* path. Without it the operating point of the long wake on the extracted core
* fails gmin and source stepping and falls back to a transient one.
.options method=gear reltol=1e-4 rshunt=1e12
.control
tran 20n $&stop 0 20n
set run = $curplot
foreach wake short long ramp
  setplot $run
  let vout = v(outp_$wake) - v(outn_$wake)
  let vocm = (v(outp_$wake) + v(outn_$wake)) / 2
  let vdd  = v(vdd_$wake)
  let vin  = v(inp_$wake) - v(inn_$wake)
  let en   = v(ensrc_$wake)
  linearize vout vocm vdd vin en
  let ready = 0 * vout + ready_$wake
  set name = wake_{$wake}.raw
  write $name vout vocm vdd vin en ready
end
.endc
.end

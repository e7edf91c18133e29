elbamp supply power by block
* ---------------------------------------------------------------------------
* power_blocks.sp  supply power of the core and of each buffer
* ---------------------------------------------------------------------------
.include mixer.inc

.param voff     = 66.8m
.param ibias    = 10u
.param cm_shift = 0

* supplies, one a block
Vdd     vdd     0 {vdd}
Vcore   vddcore 0 {vdd}
Vbufp   vddbufp 0 {vdd}
Vbufn   vddbufn 0 {vdd}
Ibias   vdd     ibias {ibias}

* mixer, 50 mV at the pins
Vcm   vcm   0     {vdd/2+cm_shift}
Vsp   srcp  vcm   dc {voff/2}
Vsn   srcn  vcm   dc {-voff/2}
Xmp   srcp  inp   0 mixer
Xmn   srcn  inn   0 mixer

* The channel as elbamp_open wires it, with each block on its own supply.
Xbias    vdd 0 ibias icore ibufp ibufn vdd enb                 elbamp_bias
Xnetwork inp inn sump sumn outp outn 0                         elbamp_network
Xcore    vddcore 0 sump sumn oap oan outp outn icore vddcore enb elbamp_core
Xbufp    vddbufp 0 oap outp outp ibufp vddbufp enb             elbamp_buffer
Xbufn    vddbufn 0 oan outn outn ibufn vddbufn enb             elbamp_buffer
XCWoap   oap  0 cparasitic C=50f
XCWoan   oan  0 cparasitic C=50f
XCWoutp  outp 0 cparasitic C=30f
XCWoutn  outn 0 cparasitic C=30f
Cp       outp 0 50p
Cn       outn 0 50p

* As in power.sp the currents come from an idle transient.
.control
tran 10n 20u
meas tran core_current avg i(vcore) from=10u to=20u
meas tran bufp_current avg i(vbufp) from=10u to=20u
meas tran bufn_current avg i(vbufn) from=10u to=20u
meas tran ref_current  avg i(vdd)   from=10u to=20u
meas tran supply       avg v(vdd)   from=10u to=20u
let core_mw      = -1e3 * core_current * supply
let buffer_p_mw  = -1e3 * bufp_current * supply
let buffer_n_mw  = -1e3 * bufn_current * supply
let reference_mw = -1e3 * ref_current  * supply
let total_mw     = core_mw + buffer_p_mw + buffer_n_mw + reference_mw
print core_mw buffer_p_mw buffer_n_mw reference_mw total_mw
.endc
.end

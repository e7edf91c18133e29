* ---------------------------------------------------------------------------
* elbamp.spice  baseband amplifier channel, top level
* ---------------------------------------------------------------------------

* channel
.subckt elbamp vdd vss inp inn outp outn ibias en
Xchannel vdd vss inp inn outp outn ibias en oap oap oan oan outp outn elbamp_open
.ends elbamp

* The channel with its three loops brought out. In elbamp each pair of ports
* (oap_drive and oap, and so on) is one wire, so a stability bench can open
* the differential and common-mode loops at the OTA outputs, and each buffer
* loop at the buffer output ahead of its split to inn, R2, the sense divider
* and the load.
.subckt elbamp_open vdd vss inp inn outp outn ibias en
+ oap_drive oap oan_drive oan outp_drive outn_drive
Xbias    vdd vss ibias icore ibufp ibufn en enb                      elbamp_bias
Xnetwork inp inn sump sumn outp outn vss                             elbamp_network
Xcore    vdd vss sump sumn oap_drive oan_drive outp outn icore en enb elbamp_core
Xbufp    vdd vss oap outp outp_drive ibufp en enb                    elbamp_buffer
Xbufn    vdd vss oan outn outn_drive ibufn en enb                    elbamp_buffer

* Routes between the blocks, estimated until the channel is drawn. The core's
* own wiring comes from its extracted layout.
XCWoap   oap_drive vss cparasitic C=50f                    ; core to buffer
XCWoan   oan_drive vss cparasitic C=50f
XCWoutp  outp      vss cparasitic C=30f                    ; sense line back to the core
XCWoutn  outn      vss cparasitic C=30f
.ends elbamp_open

elbamp model block run, buffer output stage and noise
* ---------------------------------------------------------------------------
* buffer_output.sp  class-AB gate drive against load current
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include core_op.inc

.param ibias = 10u

* supply, and the bias block as in the channel
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}
Xbias vdd 0 ibias vdd ibufp vdd vdd enb elbamp_bias

* unity-gain buffer at the OTA output level, loaded by a swept current
Vin   inp   0     dc {vcm_out} ac 1
Iload out   0     dc 0
Xbuf  vdd 0 inp out out ibufp vdd enb elbamp_buffer
Cload out   0     50p

.options rshunt=1e12

* The gate drive is the mean of the two output gates, whose Miller
* capacitors are equal.
.control
dc iload -200u 200u 2u
let gate = (v(xbuf.gp) + v(xbuf.gn)) / 2
let follow = v(out) - v(inp)
wrdata buffer_output.txt gate follow

noise v(out) vin dec 10 100 100meg
setplot previous
write buffer_noise.raw onoise_spectrum
.endc
.end

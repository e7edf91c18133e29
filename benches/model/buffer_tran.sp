elbamp model block run, one buffer at 200 kHz on 50 pF
* ---------------------------------------------------------------------------
* buffer_tran.sp  follower transient for the model's buffer check
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include buffer_tone.inc

.param ibias = 10u

* supply, and the bias block as in the channel
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}
Xbias vdd 0 ibias vdd ibufp vdd vdd enb elbamp_bias

* one channel side's swing, offset included
Vin   inp   0     sin({level} {amplitude} {frequency})
Xbuf  vdd 0 inp out out ibufp vdd enb elbamp_buffer
Cload out   0     50p

* tolerances of the hd3 bench, ten periods after four
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
.control
save v(out) v(inp)
tran 5n 70u 20u 5n
linearize v(out) v(inp)
let vout = v(out)
let vin  = v(inp)
write buffer_tran.raw vout vin
.endc
.end

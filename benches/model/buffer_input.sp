elbamp model block run, buffer input stage over common mode
* ---------------------------------------------------------------------------
* buffer_input.sp  input-stage gm and input capacitance, 0.45 V to 2.75 V
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param ibias = 10u

* supply, and the bias block as in the channel
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}
Xbias vdd 0 ibias vdd ibufp vdd vdd enb elbamp_bias

* The follower is closed as in the channel, so its error carries every load
* on the input stage.
Vin   inp   0     dc 1.5 ac 0
Xbuf  vdd 0 inp out out ibufp vdd enb elbamp_buffer
Cload out   0     50p

* The switch mirrors carry no current over part of the sweep and leave their
* nodes nearly floating, so every node gets a 1 TOhm shunt.
.options rshunt=1e12

* Below crossover the follower's error is j omega v_in over omega_u, the
* input stage's gm over its Miller capacitance. The quadrature part is taken,
* because the finite DC gain adds a real part. It is read at every tone that
* the model runs, which the bench lists in buffer_tones.inc as the control
* variable tones. Each point and tone prints one row.
.include buffer_tones.inc
.control
let level = 0.45
alter vin acmag = 1

while level le 2.7501
  set level = "$&level"
  alter vin dc = $level
  op
  let error_dc = v(out) - v(inp)
  set error_dc = "$&error_dc"
  foreach fpoint $tones
    ac lin 1 $fpoint $fpoint
    let error   = 1 - v(out) / v(inp)
    let omega_u = 2 * pi * $fpoint / imag(error)
    let c_in    = -imag(i(vin)) / (2 * pi * $fpoint)
    echo row $level $fpoint $&omega_u $&c_in $error_dc
  end
  let level = $level + 0.01
end
.endc
.end

elbamp buffer input transconductance over common mode
* ---------------------------------------------------------------------------
* buffer_gm.sp  buffer input-stage gm across the input common mode
* ---------------------------------------------------------------------------
.include ../build/elbamp_buffer.spice

.param ibias    = 10u

* supply and bias
Vdd   vdd   0     {vdd}
Iref  iref  0     {ibias}

* The loop is closed for DC through Lfb while Cac holds inn at AC ground, so
* the AC run reads the open-loop gain from inp to out at each common mode.
Vin   inp   0     dc 1.5 ac 1
Lfb   out   inn   1k
Cac   inn   0     1
Xdut  vdd 0 inp inn out iref vdd 0 elbamp_buffer
Cload out   0     50p

* The switch mirrors carry no current over part of the sweep and leave their
* nodes nearly floating, so every node gets a 1 TOhm shunt to let the
* operating point converge.
.options rshunt=1e12

* Between the dominant pole and crossover the gain is gm/(2 pi f Cc), so gm
* is read at 1 MHz against the typical Miller capacitance of both caps
* (4.81 pF). A corner shift of Cc scales every point alike and leaves
* gm_dev_pct unchanged. A point counts as failed when a run does not finish
* or the output settles more than 50 mV from the input.
.control
let cc        = 4.81e-12
let fgm       = 1e6
let vcm_first = 0.75
let vcm_step  = 0.05
let points    = 31
let mid_index = 15

setplot new
set results = $curplot
let gm_ms  = vector(points) * 0
let vcm    = vcm_first + vcm_step * vector(points)
let failed = 0
set fgm = "$&fgm"
set cc = "$&cc"
set index = 0

repeat $&points
  setplot $results
  let level = vcm[$index]
  set level = "$&level"
  alter vin dc = $level
  set gm_value = -1

  op
  let settled = abs(v(out) - v(inp)) lt 50e-3
  if settled
    set op_plot = $curplot
    ac lin 1 $fgm $fgm
    strcmp unchanged $curplot $op_plot
    if $unchanged ne 0
      let gm_point = 1e3 * 2 * pi * $fgm * $cc * mag(v(out) / v(inp))
      set gm_value = "$&gm_point"
    end
  end

  setplot $results
  let gm_ms[$index] = $gm_value
  if gm_ms[$index] le 0
    let failed = failed + 1
    echo buffer_gm: no measurement at vcm = $level V
  end
  let next = $index + 1
  set index = "$&next"
end

* figures
setplot $results
if failed eq 0
  let gm_min_ms  = vecmin(gm_ms)
  let gm_max_ms  = vecmax(gm_ms)
  let gm_mid_ms  = gm_ms[mid_index]
  let gm_dev_pct = 100 * vecmax(abs(gm_ms / gm_mid_ms - 1))
  print vcm gm_ms
  print gm_min_ms gm_max_ms gm_mid_ms gm_dev_pct
else
  echo buffer_gm: $&failed points failed, no figures printed
end
.endc
.end

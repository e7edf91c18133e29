elbamp buffer operating point, summing-circuit headroom
* ---------------------------------------------------------------------------
* buffer_op.sp  buffer summing-circuit margins and open-loop gain
* ---------------------------------------------------------------------------
.include ../build/elbamp_buffer.spice

.param ibias = 10u

* supply and bias
Vdd   vdd   0     {vdd}
Iref  iref  0     {ibias}

* The loop is closed for DC through Lfb while Cac holds inn at AC ground, so
* the AC point at 1 Hz reads the open-loop gain below the dominant pole.
Vin   inp   0     dc {vdd/2} ac 1
Lfb   out   inn   1e9
Cac   inn   0     1
Xdut  vdd 0 inp inn out iref vdd 0 elbamp_buffer
Cload out   0     50p

.options rshunt=1e12

* The margin is Vsd - Vdsat, the worst of three inputs (vdd/2 and the ends
* of the swing at +-0.75 V). The PSP model gives both as magnitudes.
.control
setplot new
set results = $curplot
let mp5_margin_v = 10
let mp6_margin_v = 10
let mp7_margin_v = 10
let mp8_margin_v = 10

op
let mid = v(vdd) / 2
set mid = "$&mid"

foreach shift -0.75 0.75 0
  let level = $mid + $shift
  set level = "$&level"
  alter vin dc = $level
  op
  echo buffer_op: input $level V, output $&v(out) V

  * device values are read from the circuit, whatever the current plot
  setplot $results
  let margin = @n.xdut.xmp5.nsg13_hv_pmos[vds] - @n.xdut.xmp5.nsg13_hv_pmos[vdss]
  let mp5_margin_v = min(mp5_margin_v, margin)
  let margin = @n.xdut.xmp6.nsg13_hv_pmos[vds] - @n.xdut.xmp6.nsg13_hv_pmos[vdss]
  let mp6_margin_v = min(mp6_margin_v, margin)
  let margin = @n.xdut.xmp7.nsg13_hv_pmos[vds] - @n.xdut.xmp7.nsg13_hv_pmos[vdss]
  let mp7_margin_v = min(mp7_margin_v, margin)
  let margin = @n.xdut.xmp8.nsg13_hv_pmos[vds] - @n.xdut.xmp8.nsg13_hv_pmos[vdss]
  let mp8_margin_v = min(mp8_margin_v, margin)
end

* output stage at rest and open-loop gain, at vdd/2, the last point
let output_ua = 1e6 * @n.xdut.xmno.nsg13_hv_nmos[ids]
ac lin 1 1 1
let gain = db(mag(v(out) / v(inp)))
set gain = "$&gain"
setplot $results
let gain_db = $gain
print mp5_margin_v mp6_margin_v mp7_margin_v mp8_margin_v output_ua gain_db
.endc
.end

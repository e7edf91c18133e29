elbamp input offset
* ---------------------------------------------------------------------------
* offset.sp  input-referred offset from the operating point
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice

.param ibias    = 10u

* supply and bias
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}

* pins at zero offset
Vinp  inp   0     {vdd/2}
Vinn  inn   0     {vdd/2}

* channel and loads
Xdut  vdd 0 inp inn outp outn ibias vdd elbamp
Cp    outp  0     50p
Cn    outn  0     50p

* The output offset is referred to the pins by the nominal gain of 10.
.control
op
let vos_mv = 1e3 * (v(outp) - v(outn)) / 10
print vos_mv
.endc
.end

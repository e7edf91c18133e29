elbamp common-mode loop gain
* ---------------------------------------------------------------------------
* stb_common_mode.sp  common-mode loop, Tian probe at oap and oan
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param cload    = 50p
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd     vdd   0     {vdd}
Ibias   vdd   ibias {ibias}

* mixer, differential DC set in the run
Vcm     vcm   0     {vdd/2+cm_shift}
Vsp     srcp  vcm   dc 0
Esn     srcn  vcm   srcp vcm -1
Xmp     srcp  inp   0 mixer
Xmn     srcn  inn   0 mixer

* channel opened at the OTA outputs
Xdut    vdd 0 inp inn outp outn ibias vdd drivep oap driven oan outp outn elbamp_open
Vprobep oap   drivep dc 0 ac 0
Vproben oan   driven dc 0 ac 0
Iprobep 0     drivep dc 0 ac 0
Iproben 0     driven dc 0 ac 0

* loads
Cp      outp  0     {cload}
Cn      outn  0     {cload}

* Tian's two runs, voltage then current, driven in phase. The source
* offsets of 0 and +-0.1 V put 0 and +-150 mV at the pins.
* At slow_cold with the mixer 0.3 V above vdd/2 and 10 pF, the operating
* point fails through every gmin and source step without the 1 TOhm shunt,
* which the buffer's idle switch mirrors need as in the hd3 bench.
.options rshunt=1e12
.control
foreach offset 0 0.1 -0.1
  alter vsp dc = $offset

  alter vprobep ac = 0.5
  alter vproben ac = 0.5
  alter iprobep ac = 0
  alter iproben ac = 0
  ac dec 20 1 1G
  let voltage_ratio = -(v(drivep) + v(driven)) / (v(oap) + v(oan))
  set voltage_run = $curplot

  alter vprobep ac = 0
  alter vproben ac = 0
  alter iprobep ac = 0.5
  alter iproben ac = 0.5
  ac dec 20 1 1G
  let into_load = -(i(vprobep) + i(vproben))
  let voltage_ratio = {$voltage_run}.voltage_ratio
  let loopgain = (voltage_ratio * (1 - into_load) - into_load) / (voltage_ratio * into_load + 1 + into_load)
  set name = stb_common_mode_{$offset}.raw
  write $name loopgain
end
.endc
.end

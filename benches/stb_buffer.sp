elbamp buffer loop gain
* ---------------------------------------------------------------------------
* stb_buffer.sp  buffer loop in place, Tian probe at each buffer output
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

* The probe sits between each buffer's output and the node where it splits
* to inn, R2, the sense divider and the load, so every loop through that
* buffer is opened at once.
Xdut    vdd 0 inp inn outp outn ibias vdd oap oap oan oan drivep driven elbamp_open
Vprobep outp  drivep dc 0 ac 0
Vproben outn  driven dc 0 ac 0
Iprobep 0     drivep dc 0 ac 0
Iproben 0     driven dc 0 ac 0

* loads
Cp      outp  0     {cload}
Cn      outn  0     {cload}

* The 1 TOhm shunt gives the operating point at slow_cold with the mixer
* 0.3 V above vdd/2 and 10 pF, as in the common-mode bench.
.options rshunt=1e12

* Tian's two runs on one side at a time, with the other probe closed. The
* source offsets of 0 and +-0.1 V put 0 and +-150 mV at the pins. The two
* ratios are combined as T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti written out
* in the current into the load, so a load that draws none does not divide by 0.
.control
foreach offset 0 0.1 -0.1
  alter vsp dc = $offset
  foreach side p n
    alter vprobep ac = 0
    alter vproben ac = 0
    alter iprobep ac = 0
    alter iproben ac = 0

    alter vprobe$side ac = 1
    ac dec 20 1 2G
    let voltage_ratio = -v(drive$side) / v(out$side)
    set voltage_run = $curplot

    alter vprobe$side ac = 0
    alter iprobe$side ac = 1
    ac dec 20 1 2G
    let into_load = -i(vprobe$side)
    let voltage_ratio = {$voltage_run}.voltage_ratio
    let loopgain = (voltage_ratio * (1 - into_load) - into_load) / (voltage_ratio * into_load + 1 + into_load)
    set name = stb_buffer_{$side}_{$offset}.raw
    write $name loopgain
  end
end
.endc
.end

elbamp model block run, CMFB sense load on the channel outputs
* ---------------------------------------------------------------------------
* core_sense.sp  admittance of the sense inputs, differential
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include core_op.inc

.param ibias = 10u

* supply, and the bias block as in the channel
Vdd   vdd   0     {vdd}
Ibias vdd   ibias {ibias}
Xbias vdd 0 ibias icore vdd vdd vdd enb elbamp_bias

* OTA held at its operating point, sense inputs driven apart
Vip   sump  0     {vcm_in}
Vin   sumn  0     {vcm_in}
Vop   oap   0     {vcm_out}
Von   oan   0     {vcm_out}
Vsp   outp  0     dc {vcm_out} ac 0.5
Vsn   outn  0     dc {vcm_out} ac 0.5 180
Xcore vdd 0 sump sumn oap oan outp outn icore vdd enb elbamp_core

.control
ac lin 1 200k 200k
let admittance = -i(vsp) / 0.5
let sense_g = real(admittance)
let sense_c = imag(admittance) / (2 * pi * 200e3)
print sense_g sense_c
.endc
.end

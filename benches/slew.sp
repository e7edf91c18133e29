elbamp slew rate near both ends of the swing
* ---------------------------------------------------------------------------
* slew.sp  slew rate of the channel and of one buffer
* ---------------------------------------------------------------------------
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param vstep    = 266.7m
.param edge     = 5n
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd    vdd   0     {vdd}
Ibias  vdd   ibias {ibias}
Ibuf   vdd   ibuf  {ibias}
Vmid   mid   0     {vdd/2}

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------

* As in step.sp, outp steps from vdd/2 - 0.25 V to vdd/2 + 0.75 V at 2 us
* and back at 6 us, and outn is its mirror image.
Vcm    vcm   0     {vdd/2+cm_shift}
Vsp    srcp  vcm   pulse({voff/2-vstep/4}  {voff/2+vstep/4}  2u {edge} {edge} 4u 16u)
Vsn    srcn  vcm   pulse({-voff/2+vstep/4} {-voff/2-vstep/4} 2u {edge} {edge} 4u 16u)
Xmp    srcp  inp   0 mixer
Xmn    srcn  inn   0 mixer

Xdut   vdd 0 inp inn outp outn ibias vdd elbamp
Cp     outp  0     50p
Cn     outn  0     50p

* ---------------------------------------------------------------------------
* One buffer in unity gain
* ---------------------------------------------------------------------------

* Steps of 0.4 V that end at the upper end of the swing (1 us, 2 us), then
* at the lower end (4 us, 5 us). The move at 3 us is not measured.
Vdrive drive 0     pwl(0 {vdd/2+0.35}
+                      1u {vdd/2+0.35} {1u+edge} {vdd/2+0.75}
+                      2u {vdd/2+0.75} {2u+edge} {vdd/2+0.35}
+                      3u {vdd/2+0.35} {3u+edge} {vdd/2-0.35}
+                      4u {vdd/2-0.35} {4u+edge} {vdd/2-0.75}
+                      5u {vdd/2-0.75} {5u+edge} {vdd/2-0.35})
Xref   vdd 0 ibuf vdd iref vdd vdd enb elbamp_bias
Xbuf   vdd 0 drive bout bout iref vdd enb elbamp_buffer

* The channel's load on one output is 50 pF, R2 (ten 3 kOhm units) to the
* OTA input and the CMFB sense resistor to its centre tap. Both far ends
* sit near vdd/2, so each resistor is taken to an ideal vdd/2 here.
Cb     bout  0     50p
XR2    bout  mid   0 rppd w=2e-6 l=229.5e-6 m=1 b=0
XRS    bout  mid   0 rppd w=1e-6 l=232e-6 m=1 b=0

* ---------------------------------------------------------------------------
* Edges
* ---------------------------------------------------------------------------

* Each edge runs from the level settled before it to the level settled
* before the next one, and its figure is the greatest |dV/dt| between 10 %
* and 90 % of that step, on a 1 ns grid.
.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(bout)
tran 1n 8u 0 2n
linearize v(outp) v(outn) v(bout)
let outp_rate = abs(deriv(v(outp))) / 1e6
let outn_rate = abs(deriv(v(outn))) / 1e6
let bout_rate = abs(deriv(v(bout))) / 1e6

* settled levels
meas tran outp_low  find v(outp) at=1.99u
meas tran outp_high find v(outp) at=5.99u
meas tran outn_high find v(outn) at=1.99u
meas tran outn_low  find v(outn) at=5.99u
meas tran upper_start find v(bout) at=0.99u
meas tran upper_end   find v(bout) at=1.99u
meas tran upper_back  find v(bout) at=2.99u
meas tran lower_start find v(bout) at=3.99u
meas tran lower_end   find v(bout) at=4.99u
meas tran lower_back  find v(bout) at=5.99u

* 10 % and 90 % levels of each edge
let outp_rise_10 = outp_low + 0.1 * (outp_high - outp_low)
let outp_rise_90 = outp_low + 0.9 * (outp_high - outp_low)
let outp_fall_10 = outp_high - 0.1 * (outp_high - outp_low)
let outp_fall_90 = outp_high - 0.9 * (outp_high - outp_low)
let outn_fall_10 = outn_high - 0.1 * (outn_high - outn_low)
let outn_fall_90 = outn_high - 0.9 * (outn_high - outn_low)
let outn_rise_10 = outn_low + 0.1 * (outn_high - outn_low)
let outn_rise_90 = outn_low + 0.9 * (outn_high - outn_low)
let upper_rise_10 = upper_start + 0.1 * (upper_end - upper_start)
let upper_rise_90 = upper_start + 0.9 * (upper_end - upper_start)
let upper_fall_10 = upper_end - 0.1 * (upper_end - upper_back)
let upper_fall_90 = upper_end - 0.9 * (upper_end - upper_back)
let lower_fall_10 = lower_start - 0.1 * (lower_start - lower_end)
let lower_fall_90 = lower_start - 0.9 * (lower_start - lower_end)
let lower_rise_10 = lower_end + 0.1 * (lower_back - lower_end)
let lower_rise_90 = lower_end + 0.9 * (lower_back - lower_end)

* channel edges
meas tran t_outp_rise_10 when v(outp)=$&outp_rise_10 rise=1 td=2u
meas tran t_outp_rise_90 when v(outp)=$&outp_rise_90 rise=1 td=2u
meas tran t_outp_fall_10 when v(outp)=$&outp_fall_10 fall=1 td=6u
meas tran t_outp_fall_90 when v(outp)=$&outp_fall_90 fall=1 td=6u
meas tran t_outn_fall_10 when v(outn)=$&outn_fall_10 fall=1 td=2u
meas tran t_outn_fall_90 when v(outn)=$&outn_fall_90 fall=1 td=2u
meas tran t_outn_rise_10 when v(outn)=$&outn_rise_10 rise=1 td=6u
meas tran t_outn_rise_90 when v(outn)=$&outn_rise_90 rise=1 td=6u
meas tran slew_outp_rise_vus max outp_rate from=$&t_outp_rise_10 to=$&t_outp_rise_90
meas tran slew_outp_fall_vus max outp_rate from=$&t_outp_fall_10 to=$&t_outp_fall_90
meas tran slew_outn_fall_vus max outn_rate from=$&t_outn_fall_10 to=$&t_outn_fall_90
meas tran slew_outn_rise_vus max outn_rate from=$&t_outn_rise_10 to=$&t_outn_rise_90

* buffer edges
meas tran t_upper_rise_10 when v(bout)=$&upper_rise_10 rise=1 td=1u
meas tran t_upper_rise_90 when v(bout)=$&upper_rise_90 rise=1 td=1u
meas tran t_upper_fall_10 when v(bout)=$&upper_fall_10 fall=1 td=2u
meas tran t_upper_fall_90 when v(bout)=$&upper_fall_90 fall=1 td=2u
meas tran t_lower_fall_10 when v(bout)=$&lower_fall_10 fall=1 td=4u
meas tran t_lower_fall_90 when v(bout)=$&lower_fall_90 fall=1 td=4u
meas tran t_lower_rise_10 when v(bout)=$&lower_rise_10 rise=1 td=5u
meas tran t_lower_rise_90 when v(bout)=$&lower_rise_90 rise=1 td=5u
meas tran slew_upper_rise_vus max bout_rate from=$&t_upper_rise_10 to=$&t_upper_rise_90
meas tran slew_upper_fall_vus max bout_rate from=$&t_upper_fall_10 to=$&t_upper_fall_90
meas tran slew_lower_fall_vus max bout_rate from=$&t_lower_fall_10 to=$&t_lower_fall_90
meas tran slew_lower_rise_vus max bout_rate from=$&t_lower_rise_10 to=$&t_lower_rise_90

* least of the eight
let rates = vector(8)
let rates[0] = slew_outp_rise_vus
let rates[1] = slew_outp_fall_vus
let rates[2] = slew_outn_fall_vus
let rates[3] = slew_outn_rise_vus
let rates[4] = slew_upper_rise_vus
let rates[5] = slew_upper_fall_vus
let rates[6] = slew_lower_fall_vus
let rates[7] = slew_lower_rise_vus
let slew_vus = vecmin(rates)
print slew_vus
.endc
.end

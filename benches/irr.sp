elbamp I and Q pair image rejection
* ---------------------------------------------------------------------------
* irr.sp  image rejection of the I and Q channels, 50 pF
* ---------------------------------------------------------------------------
.include ../spice/elbamp_iq.spice
.include ../spice/elbamp.spice
.include mixer.inc

.param voff     = 66.8m
.param ibias    = 10u
.param cm_shift = 0

* supply and bias
Vdd    vdd    0      {vdd}
Ibiasi vdd    ibiasi {ibias}
Ibiasq vdd    ibiasq {ibias}

* one mixer source into both channels, 50 mV at the pins
Vcm    vcm    0      {vdd/2+cm_shift}
Vsp    srcp   vcm    dc {voff/2}  ac 0.5
Vsn    srcn   vcm    dc {-voff/2} ac 0.5 180
Xmip   srcp   inip   0 mixer
Xmin   srcn   inin   0 mixer
Xmqp   srcp   inqp   0 mixer
Xmqn   srcn   inqn   0 mixer

* channels and loads
Xdut   vdd 0 inip inin inqp inqn outip outin outqp outqn ibiasi ibiasq vdd elbamp_iq
Cip    outip  0      50p
Cin    outin  0      50p
Cqp    outqp  0      50p
Cqn    outqn  0      50p

* Every measured name is used again below, so a measure that finds nothing
* voids the run instead of leaving a figure undefined.
.control
save v(inip) v(inin) v(inqp) v(inqn) v(outip) v(outin) v(outqp) v(outqn)
ac dec 40 1k 100Meg

* Q over I, from the source and from the pins
let out_i         = v(outip) - v(outin)
let out_q         = v(outqp) - v(outqn)
let ratio         = out_q / out_i
let network       = ratio * (v(inip) - v(inin)) / (v(inqp) - v(inqn))
let gain_diff     = db(ratio)
let phase_diff    = 180 / pi * ph(ratio)
let network_gain  = db(network)
let network_phase = 180 / pi * ph(network)

* differences at 100 kHz and 1 MHz
meas ac gain_diff_100k_db   find gain_diff  at=100e3
meas ac gain_diff_1meg_db   find gain_diff  at=1e6
meas ac phase_diff_100k_deg find phase_diff at=100e3
meas ac phase_diff_1meg_deg find phase_diff at=1e6

* flat band, R2/R1 and the mixer resistor into R1
meas ac gain_diff_10k_db         find gain_diff    at=10e3
meas ac network_gain_diff_10k_db find network_gain at=10e3
let input_gain_diff_10k_db = gain_diff_10k_db - network_gain_diff_10k_db
let gain_growth_db         = gain_diff_1meg_db - gain_diff_10k_db
print input_gain_diff_10k_db gain_growth_db

* bandwidth
let gain_i = db(out_i)
let gain_q = db(out_q)
meas ac gain_i_10k_db find gain_i at=10e3
meas ac gain_q_10k_db find gain_q at=10e3
let level_i = gain_i_10k_db - 3
let level_q = gain_q_10k_db - 3
meas ac bw_i_hz when gain_i=$&level_i fall=1
meas ac bw_q_hz when gain_q=$&level_q fall=1
meas ac network_phase_diff_1meg_deg find network_phase at=1e6
let input_phase_diff_1meg_deg = phase_diff_1meg_deg - network_phase_diff_1meg_deg
let phase_growth_deg          = phase_diff_1meg_deg - phase_diff_100k_deg
let bw_diff_pct               = 100 * (bw_q_hz / bw_i_hz - 1)
print input_phase_diff_1meg_deg phase_growth_deg bw_diff_pct

* image rejection
* The ratio is written with sin^2(phi/2) in place of cos(phi), which is the
* same ratio without the cancellation in 1 - 2 g cos(phi) + g^2. The 1e-20
* keeps a run with no mismatch drawn finite, at about 206 dB.
let g_100k      = 10 ^ (gain_diff_100k_db / 20)
let g_1meg      = 10 ^ (gain_diff_1meg_db / 20)
let s2_100k     = sin(pi / 360 * phase_diff_100k_deg) ^ 2
let s2_1meg     = sin(pi / 360 * phase_diff_1meg_deg) ^ 2
let irr_100k_db = 10 * log10(((g_100k + 1) ^ 2 - 4 * g_100k * s2_100k) / ((g_100k - 1) ^ 2 + 4 * g_100k * s2_100k + 1e-20))
let irr_1meg_db = 10 * log10(((g_1meg + 1) ^ 2 - 4 * g_1meg * s2_1meg) / ((g_1meg - 1) ^ 2 + 4 * g_1meg * s2_1meg + 1e-20))
let irr_db      = irr_100k_db
if irr_1meg_db < irr_100k_db
  let irr_db = irr_1meg_db
end
print irr_100k_db irr_1meg_db irr_db
.endc
.end

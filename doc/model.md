# elbamp channel model

The channel model carries the records that are too long for transistor runs in CI: the HD3 of a
2^16-sample coherent record and the dynamic range over 2 MHz. It is a time-domain model in numpy
and scipy (`elbamp/model.py`), and every parameter comes from runs of the blocks at the corner
being judged, made by the `model` bench (`elbamp/model_bench.py` with the decks in
`benches/model/`). The same bench runs the transistor hd3 deck of the channel and prints the
difference. No parameter is typed in except the bench's own 50 pF load.

## 1 Equations

Each block is a class of `elbamp/model.py`, and each nonlinearity is taken where it acts. Every
curve is a Chebyshev series fitted to a sweep, and asking a curve for a value outside its swept
range stops the record with an error.

| Block | Model | Taken from |
|---|---|---|
| Mixer source | R_s into C_pin at each pin, with the 4kTR_s noise of R_s in series | `network.sp`, DC sweep and 1 MHz admittance of `benches/mixer.inc` |
| Feedback network | i_R1(v) from pin to summing node, i_R2(v) from output to summing node, C2 across R2, C_sum at the summing node | `network.sp`, R1 swept over 0.3 V and R2 over 1.2 V about their operating points, with the far end held |
| OTA first stage | half-circuit current i1(vd) leaving node a | `core_pair.sp`, vd over plus and minus 40 mV with both first-stage outputs and both OTA outputs held at the operating point |
| OTA, rest | node a (C1, g1), Rz to node z, Cc from z to the output o, second stage gm2 a into o (C_o, g_o) | `core_ac.sp`, gain from vd and output impedance, 100 Hz to 300 MHz, fitted by least squares |
| CMFB sense | g_s and C_s from each channel output to the sensed common mode | `core_sense.sp`, differential admittance at 200 kHz |
| Buffer input stage | dw/dt = omega_u(v_in) (v_in - v_out), omega_u = gm(v_in) / Cc | `buffer_input.sp`, error of the closed follower at the record's own tone over 0.45 V to 2.75 V in 10 mV steps |
| Buffer input current | C_in(v_in) dv_in/dt into each OTA output | `buffer_input.sp`, the same sweep and tone |
| Buffer output stage | static I(v_out - w), the mean gate drive of the class-AB pair against load current | `buffer_output.sp`, DC load current over plus and minus 200 uA |
| Noise | OTA input density, buffer input density, the noise currents of R1 and R2, each across its own resistor | `.noise` runs in `core_ac.sp`, `buffer_output.sp` and `network.sp` |

The OTA is written as a differential half circuit, because the CMFB holds the outputs' common
mode at the operating point (vcm_out), and each buffer sees vcm_out plus or minus o. The two
buffer input currents load o through their differential half, with the charge
(Q_in(vcm_out + o) - Q_in(vcm_out - o)) / 2, where Q_in is the integral of C_in. Each channel
output node carries the 50 pF load, C2, the CMFB sense load and the R2 current.

The eleven unknowns (two pins, two summing nodes, two outputs, a, z, o and the two buffer
integrators) obey dQ(x)/dt + F(x, t) = 0. The model solves them by the second-order backward
difference formula with a Newton solution at every sample, starting from its own DC solution. A
record runs four periods of settling, as the hd3 bench does, and then 2^16 samples that hold 127
periods of 200 kHz (9.7 ns a sample). The stimulus is read from `benches/hd3.sp` (66.8 mV offset
and 68.5 mV peak at each source), so the model and the transistor run see the same condition.

The follower's omega_u and C_in are read at every tone that the model runs (200 kHz for the
`model` bench, and also 40 kHz to 1 MHz for the sweeps of `model_sweep`), and a record at a tone
that was not read stops with an error. The quadrature part of the closed follower's error gives
omega_u. Its in-phase part, which comes from the finite DC gain, is not carried. At tt and
mid-supply omega_u is 1.190e8 rad/s from 40 kHz to 400 kHz and 1.192e8 rad/s at 1 MHz, and C_in
rises from 157.1 fF to 158.0 fF over the same tones (`model_sweep` of `review/datasheet.toml`
on commit 2da186b). The frequency sweep then gives -68.8 dBc at 1 MHz, against -67.8 dBc from
the transistors in the datasheet.

Noise is added as periodic seeded records that carry each density exactly in every bin, with
random phases. Every source takes the same random phases, and source n of the N sources is
turned further by 2 pi k n / N in bin k, which makes it a shifted copy of the others in time and
uncorrelated with them. The cross terms of any two sources then cancel over every N adjacent
bins, so the noise power of a band follows the densities without a periodogram spread. With
independent random records, seeds 1, 11, 21 and 31 had given -0.19 dB to +0.12 dB in
`noise_error_db` at tt. The sources are the OTA input, each buffer input, the noise current of
each R1 and each R2 across its own resistor, and the 4kTR_s of each mixer source in series with
it. R_s is the source resistance read from
`network.sp`, and T is the run's temperature. The resistors' currents are the short-circuit
noise currents at the held pin and output of `network.sp`, each read through a noiseless CCVS.

The dynamic range is the power of a 2 Vpp full-scale sine over the power of every other bin from
the first bin to 2 MHz (DC and the tone left out) in the noisy record. It is computed twice,
with the noise of the corner's own runs (`dr_27c_db` at tt) and with every noise density from
`core_ac.sp`, `network.sp` and `buffer_output.sp` run again at the temperature of the noise row,
85 C (`dr_85c_db`). The 85 C runs are kept in `noise_85c/` of the run folder. The curves, and so
the distortion, stay those of the corner's runs at both temperatures. `dr_db` is the lower of
the two. The bench also prints the model's input-referred noise from 10 kHz to 2 MHz in each
noisy record (`noise_27c_uvrms` and `noise_85c_uvrms`), the noisy record less the clean one,
divided by the nominal gain of 10.

## 2 Checks against the transistors

The model was brought up in three steps, each against a transistor run at tt with the drawn core
extracted and the other blocks as schematics. The figures below are from the `model` bench of
`signoff run signoff/elbamp.toml` on commit e5e460d and from the `model_sweep` bench of
`review/datasheet.toml` on commit c0719d7, whose amplitude sweep is set beside the `hd3_sweep`
runs of the crossings record. The signoff run lost one buffer row of 231 (`doc/failures.md`,
note 13), and the `model` bench run again with every row on commit c0719d7 gave the same figures
to the precision of the table. The sweep's records hold 2^14 samples each. Over the whole sweep,
0.2 Vpp to 3.0 Vpp, the model is within 1.7 dB of the transistors.

| Step | Transistors | Model | Difference | Run |
|---|---|---|---|---|
| One buffer at 200 kHz on 50 pF, 1.90 V plus 0.513 V peak | -86.54 dBc | -86.35 dBc | 0.19 dB | `buffer_error_db` of the model bench |
| Channel at 1.0 Vpp | -102.1 dBc | -102.4 dBc | 0.3 dB | `hd3_sweep` at tt, `model_sweep` |
| Channel at 1.3 Vpp, 43.4 mV peak at each source for both | -100.82 dBc | -101.08 dBc | 0.26 dB | `hd3_error_1v3_db` of the model bench |
| Channel at 1.6 Vpp | -106.1 dBc | -106.4 dBc | 0.3 dB | `hd3_sweep` at tt, `model_sweep` |
| Channel at 2.05 Vpp, the hd3 row's condition | -106.44 dBc | -105.42 dBc | 1.02 dB | `hd3_error_db` of the model bench |

The 1.3 Vpp row lies off the buffers' null (see below), so it checks the agreement where the
buffers' share of HD3 counts. Its transistor run is `benches/hd3.sp` with vpeak set by the bench
to the source peak that gives 1.3 Vpp in the model's clean record, and the model runs the same
peak. The 1.3 Vpp row and the noise figures below are from the `model` bench of `signoff sim
signoff/elbamp.toml model --corner tt` on commit 22cab7d, which gave the other rows of the table
unchanged.

The first step failed at first by 4.5 dB, because omega_u was read from the open-loop gain, which
misses the loads of the closed follower on its input stage (`doc/failures.md`, note 12). The
buffer runs then took an ideal 10 uA reference, and the channel figures were -107.8 dBc (1.40 dB
from the transistors). Since the block runs take their reference from the bias block, as the
channel does, the follower runs at its real current and the figures are those of the table. In
the run with the ideal reference the buffer's harmonics agreed in magnitude (HD2, HD3 and HD5 of
the error within 0.2 dB) and differed in phase by 10 deg to 20 deg, a lag that the quasi-static
gm(v) does not carry.

At the full amplitude the buffers' share of HD3 passes through a null, and the figure is set by
the buffers' nonlinear input capacitance loading the OTA outputs (0.16 pF at mid-supply, with
peaks of 0.36 pF near 1.12 V and 0.58 pF above 2.4 V) and by the OTA input pair. A channel run with
ideal followers in place of the buffers gave -111.6 dBc, and one with ideal followers that still
carried the buffers' inputs as loads gave -106.1 dBc, against -106.4 dBc with the buffers in
place (scratch decks on the extracted core at tt, not committed). The model carries both.

The model's noise is checked against `benches/model/channel_noise.sp`, a `.noise` run of the same
netlists with the mixer sources of `benches/hd3.sp` (their rppd noisy) at the hd3 bench's DC
offset, at the corner and its temperature. The model runs the same condition, tone off, with
every noise source. Both are referred to the input in the same way: the output noise density is
summed over the model's own bins from 11.0 kHz to 2.0 MHz, and its root is divided by the
nominal gain of 10 from the pins to the output. The bench prints both figures and
`noise_error_db`, the ratio of the two in decibels. The table gives them at tt.

| Condition | Transistors | Model | Difference | Run |
|---|---|---|---|---|
| Mixer source noisy, as in the bench | 16.07 uVrms | 15.95 uVrms | 0.07 dB | `noise_error_db` of the model bench |
| Mixer source noiseless | 14.92 uVrms | 14.81 uVrms | 0.06 dB | scratch run on the bench's files |
| Mixer source noiseless, R1 noise as the former model placed it | 14.92 uVrms | 17.38 uVrms | 1.33 dB | scratch run on the bench's files |

The scratch runs used the parameters and the `channel_noise.sp` deck of the bench's tt run, with
the rppd of the mixer source replaced by a noiseless resistor of the same value read from
`network.sp` in the transistor run, and the source noise set to zero in the model. The former
model's placement was reproduced by scaling R1's noise current by (R1 + R_s) / R1, which gives
the same output noise below the R2 C2 pole.

The former model took the noise current of R1 with the pin driven from zero impedance and
injected all of it into the summing node. With the 1 kOhm source in place only R1 / (R1 + R_s),
0.75 of that current, reaches the virtual ground, and the rest returns through the source. R1 is
the largest noise source of the channel, so the model read 1.35 dB high. The noise current of
each resistor now flows across the resistor itself, pin to summing node for R1 and output to
summing node for R2, and the division follows from the circuit. A hand calculation at low
frequency with the tt densities gives the shares below, referred to the input as above.

| Source | Input-referred noise, 10 kHz to 2 MHz |
|---|---|
| R1 (3.0 kOhm), both sides, current scaled by 0.75 | 10.6 uVrms |
| OTA input, noise gain 1 + R2 / (R1 + R_s) = 8.5 | 9.9 uVrms |
| Mixer source (1.0 kOhm), both sides | 6.1 uVrms |
| R2 (30 kOhm), both sides | 4.5 uVrms |
| Sum | 16.3 uVrms |

With a noiseless source the same calculation gives 15.1 uVrms, and 17.8 uVrms with R1's current
injected as the former model did.

The remaining 0.07 dB lies mostly from 1 MHz to 2 MHz, where the model's density is 0.12 dB below
the transistors'. From 30 kHz to 1 MHz the two agree within 0.05 dB. From 10 kHz to 30 kHz the
transistors' density is 0.9 dB above the model's, a flicker part that the block runs do not
carry, but these bins are 1 % of the band. Neither part was traced further.

The table gives the dynamic range and the model's noise in the noisy record at tt, with the tone
running.

| Noise taken at | Input-referred noise, 10 kHz to 2 MHz | Dynamic range over 2 MHz |
|---|---|---|
| 27 C, the corner's runs | 15.95 uVrms | 72.77 dB |
| 85 C, the noise row's temperature | 17.96 uVrms | 71.76 dB |

`dr_db` is 71.76 dB. Before the source noise was added and R1's noise placed across R1, the bench
gave 72.0 dB at 27 C with 17.4 uVrms.

## 3 Planted distortion fault

The distortion fault of the project (`tests/faults/core_bias_width.patch`) enters the bias block's
mirror to the core, MN1, as 0.8 um wide instead of 8 um. The model sees it because its core runs
take their reference from the bias block as the channel does. The table gives the model and the
transistors at tt for that width and for milder ones. The design and the fault are the `model`
bench of `signoff run signoff/elbamp.toml` on commit e5e460d and its fault run. The widths between
come from scratch runs on patched netlists, with the model's core taken from the patched runs, its
buffer curves from the earlier run with the ideal reference, and a 4096-sample record of 7 periods.

| MN1 width | Transistor HD3 | Model HD3 | Transistor swing |
|---|---|---|---|
| 8 um (design) | -106.4 dBc | -105.4 dBc | 2.053 Vpp |
| 2 um | -77.3 dBc | -76.6 dBc | 2.045 Vpp |
| 1.6 um | -73.3 dBc | -72.7 dBc | 2.042 Vpp |
| 1 um | -65.8 dBc | -65.2 dBc | 2.032 Vpp |
| 0.8 um (the fault) | -60.3 dBc | -59.8 dBc | 2.021 Vpp |

On commit 22cab7d the `model` bench on a copy of the tree with the patch applied gave -60.27 dBc
from the transistors and -59.76 dBc from the model, so `hd3_model` fails as it must.

A slip in the buffers' class-AB bias was tried first and rejected, because the model does not
follow it (section 4).

## 4 Limits of the model

The model holds the common mode of the OTA outputs fixed, so it carries no CMFB dynamics and no
conversion from common mode to differential. The model's HD2 is not taken as a figure of the
channel, since the model has no common-mode path. The OTA half circuit has three nodes and matches
the gain and output-impedance runs within 3.4 dB up to 300 MHz, the largest error lying at the top
of that band. Below 200 kHz the transistors show a distortion part that does not fall with
frequency and that the model does not carry (-117.3 dBc against -133.5 dBc at 40 kHz,
`make plots`).

The buffer is a quasi-static integrator with a static output stage, without the nulling resistor
and the inner poles of the real loop. It follows neither the class-AB bias of the output stage
nor its ringing, so a buffer that idles too low, rings or oscillates in the transistors does not
do so in the model. The table gives the runs that showed it, made at tt on patched copies of the
netlists (not committed) with the class-AB control pair MN10 and MP10 drawn longer than its
0.5 um, before the model took its source noise and its tone list. Neither change touches the
HD3 record at 200 kHz, and the design's model HD3 read -105.42 dBc before and after them.

| MN10 and MP10 length | Output stage at rest | Transistor HD3 | Model HD3 |
|---|---|---|---|
| 0.5 um (design) | 854 uA | -106.4 dBc | -105.4 dBc |
| 2 um | 82.7 uA | -100.8 dBc | -106.5 dBc |
| 3 um | 22.7 uA, the channel oscillates on 50 pF | -55.0 dBc | -99.3 dBc |

Tenfold and hundredfold widths of the class-AB stack diodes were also tried, and left the output
stage at 46 % to 65 % of its idle. A change to the buffer's output stage must therefore be judged
by the transistor rows (hd3, pm_buffer and the buffer's own rows), not by the model.

The dynamic range at 85 C takes the noise of block runs at 85 C and the curves of the corner's
runs, so it carries no change of distortion with temperature. The figures of the model are for tt
only, where the specification compares it with the transistors.

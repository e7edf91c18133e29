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
| OTA second stages | output current i_o(o) beyond its tangent at o = 0, and gm2 scaled by gm2(o) / gm2(0) | `core_output.sp`, o over plus and minus 1.1 V in 5 mV steps with the first-stage outputs held at the operating point and 1 mV either side of it |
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

The second stages are not linear over the output swing. With the channel's 0.5 V differential
offset the half-circuit output o moves from about -0.26 V to 0.76 V at the hd3 row's condition.
Over that range the output conductance of MN2 and MP2 rises from 13.26 uS at o = 0 to 13.36 uS
at 0.25 V and 14.59 uS at 0.76 V, and gm2 falls by 0.30 % at 0.76 V (tt). `core_output.sp` holds
the first-stage outputs (the second stages' gates) and drives the OTA outputs differentially
about vcm_out, while the CMFB sense inputs follow the outputs from their own sources. The
differential half of the current drawn from the outputs gives i_o(o), and the difference of the
sweeps at the gate steps of plus and minus 1 mV gives gm2(o). The fitted g_o of `core_ac.sp` is
the slope of i_o at o = 0 (13.29 uS against 13.26 uS), so the model adds only the part of i_o
beyond that tangent, which leaves the small-signal fit unchanged. gm2 of the fit is scaled by
gm2(o) / gm2(0) in the same way. The held gm2 (1.45 mS at tt) is about half of the fitted one
(3.02 mS), because the three-node half circuit places node a at a different scale, but the
product gm2 a is the same in the two (7.1 uA and 7.2 uA at the fundamental), so only the ratio
is taken.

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
mid-supply the `model` bench on commit 135485a reads omega_u as 1.091e8 rad/s and C_in as
157.1 fF at 200 kHz. On the former buffer omega_u was 1.190e8 rad/s from 40 kHz to 400 kHz and
1.192e8 rad/s at 1 MHz, and C_in rose from 157.1 fF to 158.0 fF over the same tones
(`model_sweep` of `review/datasheet.toml` on commit 2da186b), and that frequency sweep gave
-68.8 dBc at 1 MHz, against -67.8 dBc from the transistors in the datasheet. The sweep was not
run again on the present circuit.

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

Every check is a transistor run at tt with the drawn core extracted and the other blocks as
schematics. The table gives the figures of the `model` bench in the `.ci/run` of a fresh clone of
commit 8884980, on the present circuits (buffer tails of 37.5 uA, power-down switches). The
transistor runs take the hd3 bench's step of 10 ns, at which HD3 reads 0.16 dB above its figure
at 5 ns.

| Check | Transistors | Model | Difference | Figure |
|---|---|---|---|---|
| One buffer at 200 kHz on 50 pF | -79.96 dBc | -80.39 dBc | 0.43 dB | `buffer_error_db` |
| Channel at 1.30 Vpp | -111.49 dBc | -112.56 dBc | 1.07 dB | `hd3_error_1v3_db` |
| Channel at 2.05 Vpp, the hd3 row's condition | -107.86 dBc | -109.06 dBc | 1.20 dB | `hd3_error_db` |

The 1.30 Vpp row is `benches/hd3.sp` with its source peak scaled by 1.3/2.05 from the bench's own,
and the model runs the same peak. They read 1.302 Vpp and 1.303 Vpp at tt. The scale is fixed, so the
transistor run does not wait for the model's record. Before commit e133d0d the peak was the one
that gave 1.300 Vpp in the model's clean record, and the difference read 0.83 dB (commit
692076c).

The rest of this section is from `signoff sim signoff/elbamp.toml model --corner tt` on commit
135485a, on the former circuit with the 160 uA first stage and the widened buffer, where the
three checks read -87.46/-87.06 dBc (0.41 dB), -103.86/-103.65 dBc (0.21 dB) and -107.53/-107.40
dBc (0.13 dB). The amplitude sweep below sets the model beside the `hd3_sweep` runs of
`review/crossings.toml` at tt. The model's figures
come from records of 4096 samples over 31 periods on the parameters of the bench's run, which
read within 0.3 dB of the bench's long record at 2.05 Vpp.

| Output | Transistors | Model, linear second stages | Model |
|---|---|---|---|
| 1.30 Vpp | -103.86 dBc | -104.42 dBc | -103.61 dBc |
| 1.60 Vpp | -104.73 dBc | -106.08 dBc | -104.33 dBc |
| 1.80 Vpp | -106.61 dBc | -110.04 dBc | -106.08 dBc |
| 2.05 Vpp | -107.54 dBc | -121.50 dBc | -107.36 dBc |
| 2.30 Vpp | -105.76 dBc | -120.17 dBc | -106.29 dBc |
| 2.60 Vpp | -103.16 dBc | -114.77 dBc | -104.15 dBc |

### 2.1 Second stages

With linear second stages the model read -121.75 dBc at 2.05 Vpp, 14.2 dB below the
transistors, after the first stage's tail current was doubled and the buffer widened. Its HD3 is
the sum of two large parts, the OTA input pair and the buffers' nonlinear input capacitance on
the OTA outputs (157 fF at mid-supply, 362 fF at 1.12 V and 555 fF at 2.45 V), and these cancel
near 2.05 Vpp. The part that the model lacked was found with scratch runs at tt on the
bench's netlists (not committed), listed in the table.

| Run | Transistors | Model, linear second stages | Model |
|---|---|---|---|
| Channel, 2.05 Vpp | -107.54 dBc | -121.50 dBc | -107.36 dBc |
| Channel with ideal followers in place of the buffers, no input load | -109.13 dBc | -126.72 dBc | -109.91 dBc |
| Model with the transistors' common mode of the OTA outputs added at the buffer inputs | | -121.49 dBc | |

The run with ideal followers puts the whole missing part in the OTA, the network or the CMFB,
and the common-mode run clears the path through the buffers. In the channel run the OTA's
harmonics were read at every node. The OTA's input error at 3f, less the part that its own
linear gain needs to give the third harmonic of its outputs, was 0.57 uV in the transistors
against 0.37 uV in the model. The difference, 0.47 uV, lies within 11 deg of the phase of a
static cubic in vd. Through the OTA's gain (114 at 600 kHz) and its output impedance (897 Ohm a
half circuit near 600 kHz) it stands for about 30 nA at 3f drawn from each OTA output. The
second stages' output current with their gates held, taken over the channel's output waveform,
gives 25.8 nA, and the CMFB sense resistors give 1e-5 nA. `core_output.sp` now carries that sweep,
and with i_o(o) alone the model read -108.07 dBc at 2.05 Vpp (0.53 dB from the transistors) and
-103.69 dBc at 1.3 Vpp. Adding gm2(o) brought the figures of the table above and took the error
at 2.6 Vpp from 1.85 dB to 0.99 dB.

The first bring-up of the buffer failed by 4.5 dB, because omega_u was read from the open-loop
gain, which misses the loads of the closed follower on its input stage (`doc/failures.md`, note
12). Read from the closed follower with an ideal 10 uA reference, the buffer's harmonics agreed
in magnitude (HD2, HD3 and HD5 of the error within 0.2 dB) and differed in phase by 10 deg to
20 deg, a lag that the quasi-static gm(v) does not carry. The block runs now take their reference
from the bias block, as the channel does.

The model's noise is checked against `benches/model/channel_noise.sp`, a `.noise` run of the same
netlists with the mixer sources of `benches/hd3.sp` (their rppd noisy) at the hd3 bench's DC
offset, at the corner and its temperature. The model runs the same condition, tone off, with
every noise source. Both are referred to the input in the same way: the output noise density is
summed over the model's own bins from 11.0 kHz to 2.0 MHz, and its root is divided by the
nominal gain of 10 from the pins to the output. The bench prints both figures and
`noise_error_db`, the ratio of the two in decibels. The table gives them at tt. The first row is
from the bench on commit 135485a, and the scratch rows from the former circuit on commit 22cab7d,
where the bench row read 16.07 uVrms and 15.95 uVrms.

| Condition | Transistors | Model | Difference | Run |
|---|---|---|---|---|
| Mixer source noisy, as in the bench | 15.33 uVrms | 15.23 uVrms | 0.05 dB | `noise_error_db` of the model bench |
| Mixer source noiseless | 14.92 uVrms | 14.81 uVrms | 0.06 dB | scratch run on the bench's files, former circuit |
| Mixer source noiseless, R1 noise as the former model placed it | 14.92 uVrms | 17.38 uVrms | 1.33 dB | scratch run on the bench's files, former circuit |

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
frequency with the tt densities of the former circuit gives the shares below, referred to the
input as above.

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
running, from the bench on commit 135485a.

| Noise taken at | Input-referred noise, 10 kHz to 2 MHz | Dynamic range over 2 MHz |
|---|---|---|
| 27 C, the corner's runs | 15.23 uVrms | 73.21 dB |
| 85 C, the noise row's temperature | 16.99 uVrms | 72.27 dB |

`dr_db` is 72.27 dB. Before the source noise was added and R1's noise placed across R1, the bench
gave 72.0 dB at 27 C with 17.4 uVrms.

## 3 Planted distortion fault

The distortion fault of the project (`tests/faults/core_bias_width.patch`) enters the bias block's
mirror to the core, MN1, as 0.8 um wide instead of 8 um. The model sees it because its core runs
take their reference from the bias block as the channel does. The table gives the model and the
transistors at tt for that width and for milder ones, on the former circuit with the 80 uA first
stage. The design and the fault are the `model` bench of `signoff run signoff/elbamp.toml` on
commit e5e460d and its fault run. The widths between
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
from the transistors and -59.76 dBc from the model, so `hd3_model` failed as it must.

This fault is no longer caught on the present circuit. With the doubled tail and the wider buffer,
the `model` bench of `signoff sim signoff/elbamp.toml model --corner tt` on a copy of the tree at
commit 135485a with the patch applied gave -77.80 dBc from the transistors and -77.49 dBc from
the model (0.31 dB apart, 2.045 Vpp), so `hd3_model` passes with the fault in place. The same run
missed only the stretch row `dynamic_range` (69.11 dB). The fault entry of `signoff/elbamp.toml`
stays, and its miss is listed in `signoff/pending`. A second slip of the same kind, the bias
block's reference diode MN0 entered 80 um wide instead of 8 um
(`tests/faults/bias_reference_width.patch`), puts every block of the channel on a tenth of its
current. On a copy of the tree at commit 11c9e21 the transistors read -59.8 dBc at tt and the
model -69.8 dBc (model bench), because the model does not follow buffers that run short of
current, so that fault is not caught either and is listed beside the first.

A slip in the buffers' class-AB bias was tried first and rejected, because the model does not
follow it (section 4).

## 4 Limits of the model

The model holds the common mode of the OTA outputs fixed, so it carries no CMFB dynamics and no
conversion from common mode to differential. The model's HD2 is not taken as a figure of the
channel, since the model has no common-mode path. A scratch run that added the transistors'
common mode of the OTA outputs at the buffer inputs moved the model's HD3 by 0.01 dB, so this
path is not needed for HD3 at the hd3 row's condition. The OTA half circuit has three nodes and
matches the gain and output-impedance runs within 2.75 dB (`core_fit_db` at tt) up to 300 MHz,
the largest error lying at the top of that band. The second stages are taken with their gates
held, so gm2 is linear in node a, which swings 5 mV at the hd3 row's condition.

On the former circuit the transistors showed a distortion part below 200 kHz that did not fall
with frequency and that the model did not carry (-117.3 dBc against -133.5 dBc at 40 kHz, `make
plots`). The second stages' output current is static and is a candidate for that part, but the
frequency sweep was not run again with it.

The buffer is a quasi-static integrator with a static output stage, without the nulling resistor
and the inner poles of the real loop. It follows neither the class-AB bias of the output stage
nor its ringing, so a buffer that idles too low, rings or oscillates in the transistors does not
do so in the model. The table gives the runs that showed it, made at tt on patched copies of the
former circuit's netlists (not committed) with the class-AB control pair MN10 and MP10 drawn
longer than its 0.5 um, before the model took its source noise and its tone list. Neither change
touches the HD3 record at 200 kHz, and the design's model HD3 read -105.42 dBc before and after
them.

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

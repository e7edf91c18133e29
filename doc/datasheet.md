# elbamp datasheet

elbamp is the baseband amplifier channel (I or Q) of a 300 MHz homodyne receiver on IHP SG13G2.
It takes the differential output of the mixer's RC filter, amplifies it by 10 (20.0 dB) and drives
2 Vpp differential into 50 pF per output, while it carries up to 50 mV of differential DC offset
from LO self-mixing. Every device is sg13_hv, and the channel works from 3.0 V to 3.6 V and from
-40 C to 85 C. A receiver places two instances, one for I and one for Q, beside the mixer.

## 1 Design

The channel is a resistive-feedback amplifier. A fully differential two-stage Miller OTA with a
PMOS input pair and nulling-resistor compensation sets the gain through rppd resistors
(R1 = 3.0 kOhm, R2 = 30 kOhm, with C2 = 0.29 pF across R2). Each OTA output drives a unity-gain
rail-to-rail class-AB buffer whose common-source push-pull output is biased by a floating current
source, and the feedback is taken from the buffer outputs, so the buffers sit inside the loop. A
continuous-time CMFB with resistive sensing and its own error pair holds the outputs at vdd/2. A
mirror block hands the 10 uA bench current to the core and to each buffer.

```
               elbamp_network            elbamp_core                  elbamp_buffer x2
  inp --R1--+-- sump --+                                       oap  +-------------+
            |          +-- elbamp_ota: PMOS pair, Miller  ---------->| unity gain  +--+--> outp
  inn --R1--+-- sumn --+   second stages, Cc + Rz a side  ---------->| class AB    +--+--> outn
            |                     ^                         oan  +-------------+  |
            |                     +-- elbamp_cmfb <-- rppd sense <----------------+
            +------- R2 || C2 (outn to sump, outp to sumn) <-----------------------+
  ibias --> elbamp_bias --> 10 uA to the core and to each buffer
```

A power-down pin, en, turns every block off with switches that sit on bias nodes and gates,
outside the signal path (section 4.4). `spice/elbamp_iq.spice` places the I and Q channels as
one cell with a bias pin each and one en (section 4.5).

The core (elbamp_ota and elbamp_cmfb) is drawn. The bias block, the buffers and the feedback
network are schematics with estimated wire loads, and so are the routes between the blocks.

## 2 Pins

The cell `elbamp` has the pins below, in this order.

| Pin | Type | Description |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V |
| vss | ground | 0 V |
| inp, inn | analog input | from the mixer's RC filter, common mode near vdd/2, into R1 = 3.0 kOhm each to a virtual ground |
| outp, outn | analog output | 2 Vpp differential plus the amplified offset, common mode vdd/2, 10 pF to 50 pF each |
| ibias | bias input | 10 uA, sunk into the cell |
| en | digital input | CMOS levels on vdd, high for on. It must be driven and not left open |

## 3 Operating conditions

The channel is specified and simulated under the conditions below.

| Parameter | Range |
|---|---|
| Supply vdd | 3.0 V to 3.6 V (3.3 V typical) |
| Temperature | -40 C to 85 C (27 C typical) |
| Bias current ibias | 10 uA (8 uA to 12 uA in the crossings of section 8) |
| Load | 10 pF to 50 pF from each output to vss |
| Source | mixer RC filter, 1 kOhm rppd and 10 pF per side, common mode vdd/2 plus or minus 0.3 V |
| Input offset | up to 50 mV differential at the pins |

The five corners of every table are tt (3.3 V, 27 C, typical passives), slow_cold and slow_hot
(ss, 3.0 V, -40 C and 85 C, with the worst-case wcs models of resistors, capacitors and HBTs) and
fast_cold and fast_hot (ff, 3.6 V, -40 C and 85 C, with the best-case bcs models). The crossings
of section 8 add the passives crossed against the transistors.

## 4 Electrical characteristics

### 4.1 Rows of the specification

The table gives every row of the specification at the five corners. The transistor figures come
from `signoff run signoff/elbamp.toml` on commit 8884980 (the `.ci/run` of a fresh clone), in
which the core is its extracted layout with capacitance only and the bias block, buffers and
network are schematics with estimated wire loads (the column "Netlist" calls this "extracted
core"). The model rows come from the `model` bench of the same run, at tt only, where the
specification compares the model with the transistors. Each phase margin is the worse of 10 pF
and 50 pF, and each startup figure is the worst of three starts counted from the last stimulus.

| Parameter | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|---|
| Transient gain at 100 kHz, 50 mV offset | 19.6 dB to 20.4 dB | 19.996 dB | 19.996 dB | 19.996 dB | 19.997 dB | 19.997 dB | extracted core |
| Gain at 100 kHz (AC) | 19.6 dB to 20.4 dB | 19.997 dB | 19.996 dB | 19.996 dB | 19.997 dB | 19.997 dB | extracted core |
| -3 dB bandwidth, 50 pF | at least 2 MHz | 7.28 MHz | 6.58 MHz | 5.63 MHz | 9.78 MHz | 8.38 MHz | extracted core |
| HD3, 200 kHz, 2.05 Vpp, 50 mV offset, 50 pF | at most -66 dBc | -107.9 dBc | -105.0 dBc | -101.8 dBc | -111.0 dBc | -108.9 dBc | extracted core |
| Input noise, 10 kHz to 2 MHz, at 85 C | at most 35 uVrms | 20.5 uVrms | 21.3 uVrms | 21.3 uVrms | 19.7 uVrms | 19.7 uVrms | extracted core |
| Phase margin, differential loop | at least 55 deg | 75.1 deg | 81.1 deg | 76.3 deg | 74.4 deg | 70.2 deg | extracted core |
| Phase margin, common-mode loop | at least 50 deg | 76.7 deg | 81.3 deg | 78.5 deg | 73.3 deg | 68.9 deg | extracted core |
| Phase margin, buffer loop | at least 50 deg | 57.6 deg | 64.3 deg | 61.2 deg | 51.7 deg | 50.5 deg | extracted core |
| Startup after the supply ramp | at most 50 us | 1.54 us | 1.59 us | 1.65 us | 1.42 us | 1.50 us | extracted core |
| Input offset sigma, 30 samples, untrimmed | at most 2 mV | 0.53 mV | | | | | extracted core |
| Power at 3.3 V, 27 C | at most 15 mW | 9.78 mW | | | | | extracted core |
| HD3 at tt (stretch) | at most -72 dBc | -107.9 dBc | | | | | extracted core |
| HD3 from the model's long record | at most -66 dBc | -109.1 dBc | | | | | model |
| Model against transistors, HD3 | at most 2 dB | 1.20 dB | | | | | model |
| Dynamic range over 2 MHz, 2 Vpp, the lower of 27 C and 85 C (stretch) | at least 70 dB | 72.3 dB | | | | | model |
| Model input noise against .noise (project row) | at most 0.5 dB | 0.05 dB | | | | | model |

The specification gives the offset row on the schematic. The channel's configuration simulates
every row with the drawn core, so the offset figure is that of the extracted core, with the
mismatch of every device of the channel drawn from the kit's statistical models (seeds 1 to 30).
The power is 0.19 mW below the 9.97 mW of the band-edge channel (section 4.3). The same run
catches the compensation fault (a buffer Miller capacitor returned to vss) through pm_buffer and
the power-down fault (the bias block's mirror-gate clamp returned to ibias, 33.4 uA with en low
at fast_hot) through pd_current, and `signoff/elbamp_core.toml` catches crossed drains in the core's layout through LVS. The two
distortion faults aimed at hd3_model, the bias block's mirror to the core entered at a tenth of its
width and its reference diode entered at ten times its width, are not caught and are listed
misses (section 6).

### 4.2 Band edge and margins

The rows below are the project's own, beyond the specification, from the same run. HD3 at 1 MHz
and 2 MHz is taken at 2.05 Vpp with the source scaled by a first run to make up for the
closed-loop roll-off (`hd3_band`), and THD sums HD2 to HD5. Its record holds 10 us at 500
samples a period of the tone. The former record of 20 us at 1 ns (commit 692076c) read within
0.03 dB of it at every corner and both tones. The power-down switches moved these figures by up
to 1.3 dB (HD3 at 1 MHz at tt, from -100.8 dBc) against the run of commit b5f9f49. The buffer error is that of the worse
buffer at 2 MHz, its input minus its output, and its third harmonic is given against the same
buffer's output. The buffer loop's gain margin is the least over every -180 deg crossing below
unity, the three DC points, both sides and both loads. The slew rate is the least of eight edges,
the channel's full-scale step and one buffer with 0.4 V steps that end at and start from
vdd/2 + 0.75 V and vdd/2 - 0.75 V (`slew`). The common-mode error is the outputs' common mode
minus vdd/2 with the 50 mV offset, at the end of a 20 us transient (`cm_error`).

| Parameter | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|---|
| HD3, 1 MHz, 2.05 Vpp, 50 mV offset, 50 pF | at most -66 dBc | -102.1 dBc | -80.3 dBc | -81.6 dBc | -84.9 dBc | -85.2 dBc | extracted core |
| HD3, 2 MHz, same condition | at most -66 dBc | -70.2 dBc | -73.5 dBc | -72.5 dBc | -74.2 dBc | -76.4 dBc | extracted core |
| THD, 1 MHz, same condition | at most -60 dBc | -73.2 dBc | -70.4 dBc | -72.3 dBc | -79.8 dBc | -73.4 dBc | extracted core |
| THD, 2 MHz, same condition | at most -60 dBc | -60.9 dBc | **-58.8 dBc** | -61.9 dBc | -68.0 dBc | -62.0 dBc | extracted core |
| HD2, 2 MHz, same condition | no row | -63.9 dBc | -60.5 dBc | -66.9 dBc | -71.5 dBc | -65.8 dBc | extracted core |
| Buffer error, 2 MHz | no row | 47.9 mV | 47.0 mV | 64.0 mV | 34.0 mV | 46.8 mV | extracted core |
| Its third harmonic, 2 MHz | no row | -54.7 dBc | -50.9 dBc | -48.6 dBc | -57.9 dBc | -55.3 dBc | extracted core |
| Output common-mode error, 50 mV offset | at most 20 mV | 1.8 mV | 5.8 mV | 4.1 mV | 8.8 mV | 0.3 mV | extracted core |
| Buffer loop gain margin, 10 pF and 50 pF | at least 10 dB | 13.9 dB | 12.3 dB | 15.0 dB | 11.9 dB | 15.0 dB | extracted core |
| Slew rate, least of eight edges | at least 9.4 V/us | 17.5 V/us | 16.2 V/us | 15.0 V/us | 19.3 V/us | 17.9 V/us | extracted core |
| Power at 3.3 V, 27 C (project budget) | at most 10 mW | 9.78 mW | | | | | extracted core |

THD at 2 MHz misses its row at slow_cold. With the 50 mV offset one buffer swings about vdd/2 +
0.25 V and the other about vdd/2 - 0.25 V, so each crosses a different input pair's handover and
their second harmonics do not cancel. Three recorded attempts on the buffers' switch biases
(`doc/attempts/`) moved the miss between slow_cold, tt and slow_hot, so the row stands pending
with its best figure. The buffers' own error still carries a third harmonic of -48.6 dBc to
-57.9 dBc at 2 MHz, and the channel's HD3 lies 15 dB to 24 dB below it, through the outer loop
and the part of the two errors that is common to both outputs. The split between the two was not
measured.

### 4.3 Power by block and intermodulation

The supply power of each block at 3.3 V, 27 C and tt comes from `benches/power_blocks.sp`, which
wires the channel as elbamp_open does with the core and each buffer on a supply of its own, idle
with the 50 mV offset (`make datasheet-tt`). The table gives it before the full-power work
(commit 3173a08, the circuits of 423f116) and after (commit fd4a048), both with the extracted
core and the other blocks as schematics. The buffer at vdd/2 + 0.25 V is outp's.

| Block | Before | After |
|---|---|---|
| Core (OTA and CMFB) | 1.858 mW | 1.858 mW |
| Buffer, outp | 4.105 mW | 3.925 mW |
| Buffer, outn | 3.972 mW | 3.963 mW |
| ibias reference | 0.033 mW | 0.033 mW |
| Total | 9.967 mW | 9.780 mW |

The buffers' input tails rose from 25 uA to 37.5 uA, and the output stages' rest current fell
from 881 uA to 831 uA with the bias branches at 5 uA, which pays for them.

Two tones of 1 Vpp differential each at 950 kHz and 1.05 MHz, with the 50 mV offset and 50 pF,
give third-order intermodulation products at -90.6 dBc against the weaker tone at tt (bench
`imd` of `review/datasheet.toml` on commit fd4a048, extracted core, the other blocks schematic),
against -85.8 dBc on the former circuits (commit 3173a08).

### 4.4 Power-down

With en low every block is off and the channel draws leakage only. The bias block cuts its mirror
gates from the reference diode and holds them at vss, and its inverter makes enb for the clamps
of the other blocks. Every switch sits on a bias node, a gate or the CMFB's reference divider,
so no device is added in the signal path. The clamps on the OTA's second-stage gates add
2.4 fF each to drvp and drvn in the core's extraction. The table gives what each block does with
en low.

| Block | With en low |
|---|---|
| elbamp_bias | mirror gates cut from the diode MN0 (MNpass) and held at vss (MNclamp); ibias keeps flowing into MN0 |
| elbamp_ota | vbp held at vdd, so every PMOS source of the core is off; vbn and both second-stage gates held at vss |
| elbamp_cmfb | reference divider opened at its foot (MNdiv); its tails are off through vbp |
| elbamp_buffer | iref held at vdd and vbn at vss, class-AB gates vabp at vdd and vabn at vss, output gates gp at vdd and gn at vss, so neither output device conducts |
| elbamp_network | passive, no switch |

The reference keeps flowing into the bias block's diode with en low, so a reference shared by the
I and Q channels, or by other blocks, is not disturbed and the wake does not wait for it. Its
10 uA is counted apart from the channel's supply current. If the reference is stopped as well,
ibias falls to vss and nothing else changes. With both output devices off, the outputs are held
through R2 and R1 (33 kOhm a side) at the DC level of the mixer's pins, and a load that pulls them
elsewhere draws no current from vdd.

The power-down bench (`power_down`) runs the channel with en high, drives en low through 1 kOhm
with a 10 ns edge and reads the supply current over the last 2 us of the following 28 us, with the
reference on a supply of its own. The wake bench (`wake_up`) counts from the end of the en edge to
the moment at which the differential output and the common mode stay within 5 mV (1 % of the
0.5 V output) of their final values, with the 50 mV offset. It takes the worst of three wakes:
after 10 us of sleep, from the operating point with en low (a sleep that has settled every node),
and with en low through the 10 us supply ramp, raised 2 us after it. The table gives both at the
five corners, from `signoff sim signoff/elbamp.toml power_down wake_up` on the extracted core
(commits 24a8e70 and 824b63c). The `.ci/run` of commit 8884980 reads the same figures.

| Parameter | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Supply current, en low | at most 1 uA | 4.7 nA | 3.1 nA | 8.1 nA | 3.3 nA | 22.6 nA |
| Supply current with en high | no row | 2.954 mA | 2.706 mA | 2.858 mA | 3.049 mA | 3.149 mA |
| Fall to 1 uA after en falls | no row | 0.16 us | 0.13 us | 0.20 us | 0.13 us | 0.20 us |
| Wake, worst of three | at most 5 us | 1.46 us | 1.52 us | 1.56 us | 1.36 us | 1.39 us |
| Wake after 10 us of sleep | no row | 1.40 us | 1.48 us | 1.50 us | 1.30 us | 1.32 us |
| Wake from a settled sleep | no row | 1.33 us | 1.52 us | 1.49 us | 1.27 us | 1.28 us |
| Wake with en low through the ramp | no row | 1.46 us | 1.52 us | 1.56 us | 1.36 us | 1.39 us |

![Wake from power-down](plots/wake.png)

During the first microsecond of a wake the outputs' common mode swings towards vdd and then
towards vss, while the bias lines charge and the loops take hold, and then settles within about
0.5 us (picture above, the tt run of the table, drawn by `doc/plot_wake.py`). A load that must not
see the outputs near the rails should be released after the wake time.

### 4.5 The I and Q pair

`elbamp_iq` holds two channels with the ports vdd, vss, inip, inin, inqp, inqn, outip, outin,
outqp, outqn, ibiasi, ibiasq and en. The image rejection that the pair leaves from its own
mismatch is taken at tt over 30 fixed mismatch seeds (`irr`), with one mixer source driving both
channels through identical mixer RC models, 50 pF on each output and every device of both
channels and of the bench's mixer resistors drawn from the kit's mismatch models. From the gain
ratio g and the phase difference phi of the two differential outputs,
IRR = 10 log10((1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2)), taken at 100 kHz and
1 MHz. The table gives the figures from `signoff sim signoff/elbamp.toml irr --samples 30` on the
extracted core (commit 24a8e70), which the `.ci/run` of commit 8884980 repeats.

| Parameter | Limit | Figure |
|---|---|---|
| Image rejection, worse of 100 kHz and 1 MHz, least of 30 samples | at least 40 dB | 51.8 dB (sample 24) |
| Image rejection, mean of 30 samples | no row | 59.8 dB |
| Gain difference, sigma, 100 kHz and 1 MHz | at most 0.058 dB (stretch) | 0.018 dB and 0.018 dB |
| Phase difference, sigma, 100 kHz | at most 0.38 deg (stretch) | 0.012 deg |
| Phase difference, sigma, 1 MHz | at most 0.38 deg (stretch) | 0.121 deg |

The gain difference is set by the rppd ratios. It does not change from 10 kHz to 1 MHz (sigma of
the change 0.0014 dB), 0.020 dB of it comes from R2/R1 of the two networks, in which the single
R1 unit has the most mismatch, and 0.010 dB from the mixer resistors dividing into R1. The phase
difference is set by the bandwidth. It grows tenfold from 100 kHz to 1 MHz, and the two channels'
-3 dB frequencies differ with a sigma of 1.3 %. Scratch runs on the schematic core with mismatch
drawn in one block at a time (30 seeds each, not kept) put the phase sigma at 1 MHz at 0.094 deg
from the bias block's mirrors, which set each channel's currents, 0.061 deg from the OTA, 0.034
deg from the buffers and 0.012 deg from the resistors and capacitors. The two differences taken
together at three times their sigma leave 47 dB at 1 MHz, against the 25 dB that the source
design's receiver measured, which was set by its LO.

## 5 Typical curves

Each picture is drawn by `doc/plots.py` from the run folders of `make plots`, `make hd3-sweep`
and `make hd3-frequency`, with the drawn core extracted and the other blocks as schematics. The
transistor runs were made on commit 93e096f and the model curves (`model_sweep`) on commit
b4b4fb2, both on the circuits of commit 7d03e29.

![Gain and phase](plots/gain_phase.png)

Gain and phase from the pins to the outputs on 50 pF at the five corners (`ac`). The gain is
20.0 dB at every corner, and the -3 dB bandwidth is lowest at slow_hot (5.63 MHz) and highest at
fast_cold (9.78 MHz).

![HD3 against amplitude](plots/hd3_amplitude.png)

HD3 at 200 kHz against the output swing with 50 mV of offset, transistors (`hd3_sweep`) and the
model at tt and slow_hot. At tt HD3 rises from -129.0 dBc at 0.2 Vpp to -108.0 dBc at 2.05 Vpp and
-99.7 dBc at 3.0 Vpp, and at slow_hot from -131.5 dBc to -101.9 dBc and -94.0 dBc. Up to about
1.6 Vpp at tt the buffers' own error sets it, and above 2 Vpp a smoother part from the buffers'
input capacitance on the OTA outputs and from the core (crossings record, section 9). The model is
within 1.7 dB of the transistors from 0.5 Vpp to 3.0 Vpp at tt (4.3 dB at 0.2 Vpp, near the
bench's floor) and within 2.1 dB at every amplitude at slow_hot.

![HD3 against frequency](plots/hd3_frequency.png)

HD3 at 2.05 Vpp with 50 mV of offset against the tone frequency at tt and slow_hot (`hd3_band`),
and from the model to 1 MHz. At tt HD3 rises from -113.1 dBc at 100 kHz to -100.8 dBc at 1 MHz and
-69.9 dBc at 2 MHz, and at slow_hot from -108.8 dBc to -81.8 dBc and -72.4 dBc; every tone meets
-66 dBc. The THD (HD2 to HD5) at 2 MHz is -60.8 dBc at tt and -61.7 dBc at slow_hot, set by HD2 and
HD4 (crossings record, section 9). The model follows the transistors within 0.9 dB at tt and
1.8 dB at slow_hot at 100 kHz and 200 kHz, and reads 3.2 dB and 2.5 dB higher at 1 MHz. Its sweep
stops at 1 MHz, since its buffer is quasi-static; the band edge is the model issue's work.

![Input noise](plots/noise.png)

Input-referred noise density with the pins driven from zero impedance, at tt and 27 C
(18.2 uVrms from 10 kHz to 2 MHz) and at 85 C (20.5 uVrms) (`noise`).

![Return ratios](plots/return_ratio.png)

Return ratios of the differential, common-mode and buffer loops at tt with 10 pF and 50 pF and no
input offset (`stb_differential`, `stb_common_mode`, `stb_buffer`, buffer p side). The phase
margins read 77.6 deg and 75.1 deg (differential), 76.9 deg and 76.8 deg (common mode), and
85.7 deg and 57.6 deg (buffer) at 10 pF and 50 pF.

![Step response](plots/step.png)

Response to a 0.2 V differential step at the pins (2 V at the output) through the mixer source on
50 pF at tt (`step`). The slower edge slews at 34.6 V/us from 10 % to 90 % of the step and
settles to 1 % in 112 ns.

## 6 Channel model

The model carries the channel's gain, poles and zero, its nonlinearity and its noise in the time
domain, with every parameter from block runs at the corner being run. It is described in
`doc/model.md`. The table gives its figures at tt from the `model` bench of the run of section 4,
each against the transistor run of the same netlists.

| Figure | Model | Transistors | Difference |
|---|---|---|---|
| HD3 at the hd3 row's condition (2.05 Vpp, 200 kHz) | -109.06 dBc | -107.86 dBc | 1.20 dB |
| HD3 at 1.30 Vpp, 200 kHz | -112.56 dBc | -111.49 dBc | 1.07 dB |
| One buffer alone on 50 pF at 200 kHz, HD3 | -80.39 dBc | -79.96 dBc | 0.43 dB |
| Input noise, 10 kHz to 2 MHz, mixer source in place, 27 C | 15.22 uVrms | 15.30 uVrms | 0.05 dB |

The dynamic range over 2 MHz referred to 2 Vpp is 73.2 dB at 27 C and 72.3 dB at 85 C, the
noise row's temperature, where the model takes its noise densities from the same block runs
repeated at 85 C and keeps the distortion of the corner's runs. The stretch row judges the lower
figure. The noise figures are taken with the mixer's 1 kOhm source in place and its own 4kTR
noise, while the noise row drives the pins from zero impedance, which gives the OTA a higher noise
gain. The model does not follow the buffer's class-AB bias or its ringing: with the class-AB
control pair drawn 2 um long the transistors read -100.8 dBc and the model -106.5 dBc, and at
3 um the channel oscillates (-55 dBc) while the model reads -99.3 dBc (runs on patched copies of
the former circuits, not kept). Nor does it follow buffers that run short of current: with every
block on a tenth of its current (the bias block's reference diode entered ten times too wide)
the transistors read -59.8 dBc at tt and the model -69.8 dBc.

## 7 Offset and mismatch

There is no offset calibration, and every offset figure is untrimmed. The 50 mV of input offset
that the mixer leaves is amplified with the signal to 0.5 V at the output, and the channel keeps
its swing and its HD3 with it. The channel's own input offset has a sigma of 0.53 mV over 30
fixed-seed mismatch samples at tt (`offset`), against the limit of 2 mV. The input pair is drawn
as a common-centroid array with dummies, and the first-stage loads are interdigitated.

## 8 Crossings

The shortest bench of each block was run at the crossings that the specification's ranges allow
(supply against temperature and process, passives crossed against transistors, the mixer's
common mode moved by 0.3 V, and ibias at 8 uA and 12 uA). On the present circuits the three loop
benches, HD3 at 1 MHz and 2 MHz and the common-mode error were run there again. pm_buffer misses
50 deg at two crossings (49.75 deg and 49.42 deg), HD3 at 2 MHz misses -66 dBc at three ibias
cases (down to -56.0 dBc at slow_hot with 8 uA), and THD at 2 MHz misses -60 dBc at six cases.
Nine of the HD3 runs did not finish within their limit on a shared machine. These stand open.
`doc/crossings.md`, section 8, records every run, with the earlier circuits' runs in its other
sections.

## 9 Layout

The core is drawn in Magic from the kit's generators by `layout/elbamp_core.tcl` and measures
216 um by 168.97 um (36498 um2), with its power-down switches placed beside the nets that they
clamp (the two on drvp and drvn mirrored about the axis) and MNdiv under the resistor bank. It has
zero DRC errors and matches its schematic in LVS, with 2103 fF of extracted wiring capacitance
(`signoff run signoff/elbamp_core.toml` in the `.ci/run` of commit 8884980). The floorplan is symmetric about the input pair, which is a common-centroid array with
dummies in its own well. The well of the pair is not in the capacitance-only extraction. A hand
estimate from its drawn area and perimeter (1974 um2 and 196 um) and the kit's n-well junction
figures gives 0.24 pF at 0 V, and that capacitor from the tail to vss moves HD3 at 1 MHz at tt
by 0.01 dB, the common-mode margin by 0.4 deg and the differential margin by less than 0.01 deg
(scratch run on the extracted core).

![Core layout](elbamp_core_layout.png)

## 10 Changes from the source design

The architecture follows the baseband stage of J. Anders, P. SanGiorgio and G. Boero, "A fully
integrated IQ-receiver for NMR microscopy", Journal of Magnetic Resonance 209 (2011), section 2.2,
with the split of amplification from load driving that its section 6 proposes. The changes are
these:
- The supply is 3.0 V to 3.6 V on thick-oxide sg13_hv devices.
- The buffers are rail-to-rail class-AB followers with common-source outputs, because a follower
  output cannot swing 0.75 V from the common mode at 3.0 V.
- The load is 50 pF per output in place of a cable.
- A power-down pin turns the channel off to leakage, for receivers that share a power budget or
  sleep between pulses.

## 11 Open items

The bias block, the buffers and the feedback network are not drawn, so their wiring is an
estimate. THD at 2 MHz misses -60 dBc at slow_cold (section 4.2). At the crossings the buffer's
phase margin, HD3 and THD at 2 MHz miss at the cases listed in `doc/crossings.md`, section 8, and
with mismatch the output common-mode error exceeds 20 mV on many samples at tt. The buffer's input
gm departs up to 12.5 % from its mid-swing value, above the 10 % aimed at (crossings record,
section 9). At the three loop benches' zero-offset point with the mixer 0.3 V high the operating
point still falls back to a transient one (RV23). The two distortion faults
aimed at hd3_model are not caught (section 6). The model holds the outputs' common mode fixed and
does not follow the buffer's class-AB bias or its ringing, as stated in `doc/model.md`.

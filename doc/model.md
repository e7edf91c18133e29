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
| Mixer source | R_s into C_pin at each pin | `network.sp`, DC sweep and 1 MHz admittance of `benches/mixer.inc` |
| Feedback network | i_R1(v) from pin to summing node, i_R2(v) from output to summing node, C2 across R2, C_sum at the summing node | `network.sp`, R1 swept over 0.3 V and R2 over 1.2 V about their operating points, with the far end held |
| OTA first stage | half-circuit current i1(vd) leaving node a | `core_pair.sp`, vd over plus and minus 40 mV with both first-stage outputs and both OTA outputs held at the operating point |
| OTA, rest | node a (C1, g1), Rz to node z, Cc from z to the output o, second stage gm2 a into o (C_o, g_o) | `core_ac.sp`, gain from vd and output impedance, 100 Hz to 300 MHz, fitted by least squares |
| CMFB sense | g_s and C_s from each channel output to the sensed common mode | `core_sense.sp`, differential admittance at 200 kHz |
| Buffer input stage | dw/dt = omega_u(v_in) (v_in - v_out), omega_u = gm(v_in) / Cc | `buffer_input.sp`, error of the closed follower at 200 kHz over 0.45 V to 2.75 V in 10 mV steps |
| Buffer input current | C_in(v_in) dv_in/dt into each OTA output | `buffer_input.sp`, the same sweep |
| Buffer output stage | static I(v_out - w), the mean gate drive of the class-AB pair against load current | `buffer_output.sp`, DC load current over plus and minus 200 uA |
| Noise | OTA input density, buffer input density, summing-node current density | `.noise` runs in `core_ac.sp`, `buffer_output.sp` and `network.sp` |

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

Noise is added as periodic Gaussian records, seeded, whose density follows each `.noise` run,
at the OTA input, at each buffer input and into each summing node. The dynamic range is the power
of a 2 Vpp full-scale sine over the power of every other bin from the first bin to 2 MHz (DC and
the tone left out) in the noisy record. The bench also prints the model's input-referred noise
from 10 kHz to 2 MHz, the noisy record less the clean one, divided by the nominal gain of 10.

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
| Channel at 1.6 Vpp | -106.1 dBc | -106.4 dBc | 0.3 dB | `hd3_sweep` at tt, `model_sweep` |
| Channel at 2.05 Vpp, the hd3 row's condition | -106.44 dBc | -105.42 dBc | 1.02 dB | `hd3_error_db` of the model bench |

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

A slip in the buffers' class-AB bias was tried first and rejected, because the model does not
follow it. With the control pair MN10 and MP10 drawn 2 um long instead of 0.5 um, the output stage
idles at 82.7 uA instead of 854 uA at tt, the transistors read -100.8 dBc and the model -106.5 dBc.
With 3 um (22.7 uA at rest) the channel oscillates on 50 pF and reads -55.0 dBc, while the model
reads -99.3 dBc. Tenfold and hundredfold widths of the class-AB stack diodes were also tried, and
left the output stage at 46 % to 65 % of its idle.

## 4 Limits of the model

The model holds the common mode of the OTA outputs fixed, so it carries no CMFB dynamics and no
conversion from common mode to differential. Its buffer is a quasi-static integrator with a static
output stage, without the nulling resistor and the inner poles of the real loop, and a buffer that
rings or oscillates in the transistors does not do so in the model (section 3). The model's HD2 is not taken
as a figure of the channel, since the model has no common-mode path. The OTA half circuit has three
nodes and matches the gain and output-impedance runs within 3.4 dB up to 300 MHz, the largest error
lying at the top of that band. Below 200 kHz the transistors show a distortion part that does not
fall with frequency and that the model does not carry (-117.3 dBc against -133.5 dBc at 40 kHz,
`make plots`). The figures of the model are for tt only, where the specification compares it with
the transistors.

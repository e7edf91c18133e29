# elbamp crossings and review runs

Sections 1 to 5 were run outside CI on circuits and benches equal to those of commit 137a803, in
which the buffer's MPC is 4/2 um (section 1) and the OTA's tail is 80 uA. Sections 6 and 7 were
run on the present circuits (commit fbf8250): the OTA's tail at 160 uA, and the buffer with
its summing circuit and class-AB control five times wider, Rz 8.5 um and Cc 40 x 40 um. In every
channel bench the core (elbamp_ota and elbamp_cmfb) is its extracted layout with capacitance only,
and the bias, network and buffer cells are schematics with estimated wire loads. The buffer_op
and buffer_gm benches simulate one buffer schematic alone. Section 5 gives the commands and the
configuration that made every figure of sections 1 to 4, and section 6 those of sections 6 and 7.
Section 8 was run on commit fd4a048 and section 9 on commit 93e096f, both on the full-power
circuits of commit 7d03e29.

## 1 Buffer cascode bias

The diode MPC of elbamp_buffer, fed with one 10 uA unit, sets vcp for the cascodes MP7 and MP8 of
the folded summing circuit and for the gate of the P switch MSWP. The source-drain voltage of the
mirror MP5 is Vsg(MPC) - Vsg(MP7), and that of the diode-side cascode MP7 is Vsg(MP5) - Vsd(MP5),
so MPC alone divides the headroom between the mirror and the cascodes. At 2/2 um MPC took 1.52 V of
Vsg at tt and left MP7 and MP8 out of saturation at ff and 85 C. It is now 4/2 um, with 1.28 V of
Vsg at tt.

The margin is Vsd - Vdsat from the PSP model, the worst over three input levels (vdd/2 and vdd/2 +-
0.75 V), from `benches/buffer_op.sp` with `--schematic`. The bench also gives the buffer's
open-loop gain at 1 Hz and the drain current of MNO at vdd/2. The table gives the figures with MPC
at 4/2 um (runs `corners`, `ff_3v0_85c` and `ss_3v6_m40c` of `make crossings`).

| Corner | MP5 | MP6 | MP7 | MP8 | Open-loop gain | Output stage at rest |
|---|---|---|---|---|---|---|
| tt | 0.136 V | 0.135 V | 0.258 V | 0.294 V | 104.6 dB | 0.854 mA |
| slow_cold | 0.127 V | 0.127 V | 0.429 V | 0.453 V | 106.4 dB | 0.764 mA |
| slow_hot | 0.137 V | 0.136 V | 0.218 V | 0.260 V | 103.3 dB | 0.822 mA |
| fast_cold | 0.147 V | 0.147 V | 0.317 V | 0.333 V | 106.1 dB | 0.885 mA |
| fast_hot | 0.165 V | 0.165 V | 0.110 V | 0.141 V | 100.2 dB | 0.925 mA |
| ff, 3.0 V, 85 C | 0.142 V | 0.142 V | 0.094 V | 0.135 V | 99.9 dB | 0.857 mA |
| ss, 3.6 V, -40 C | 0.129 V | 0.129 V | 0.430 V | 0.457 V | 106.4 dB | 0.840 mA |

The same deck on a scratch copy of the buffer netlist with MPC at 2/2 um gives the figures below
(the output stage current is the same within 1.2 %).

| Corner | MP5 | MP6 | MP7 | MP8 | Open-loop gain |
|---|---|---|---|---|---|
| tt | 0.313 V | 0.312 V | 0.079 V | 0.115 V | 103.8 dB |
| slow_cold | 0.283 V | 0.283 V | 0.272 V | 0.296 V | 107.2 dB |
| slow_hot | 0.335 V | 0.334 V | 0.018 V | 0.060 V | 102.1 dB |
| fast_cold | 0.291 V | 0.290 V | 0.159 V | 0.175 V | 105.8 dB |
| fast_hot | 0.338 V | 0.334 V | -0.085 V | -0.055 V | 92.5 dB |
| ff, 3.0 V, 85 C | 0.333 V | 0.328 V | -0.094 V | -0.056 V | 92.8 dB |
| ss, 3.6 V, -40 C | 0.288 V | 0.288 V | 0.268 V | 0.295 V | 106.5 dB |

Widths of 3/2 um to 5/2 um were compared with a scratch deck of the same kind. The smallest margin
of MP5 falls at slow_cold and that of MP7 at ff, 3.0 V and 85 C, and 4/2 um keeps both near 0.1 V.

Because vcp also sets the P switch, the switch now acts about 0.24 V higher in input level. The
table gives the figures of the rows that the buffer bears, before and after the change, each from
the same runs (`stb_buffer` at the five corners with both loads, `buffer_gm` at the five corners by
the command of `make dr1`, and `hd3` at tt and slow_hot). The figures with MPC at 2/2 um come from
the same decks on a scratch copy of the netlists.

| Figure | Limit | MPC 2/2 um | MPC 4/2 um |
|---|---|---|---|
| pm_buffer, worst | at least 50 deg | 63.8 deg (fast_hot, 50 pF) | 65.2 deg (fast_hot, 50 pF) |
| Buffer loop gain margin, worst | | 7.6 dB (slow_cold, 10 pF) | 7.6 dB (slow_cold, 10 pF) |
| Buffer gm deviation, worst | 10 % (design review DR1) | 9.2 % (fast_hot) | 7.5 % (slow_cold) |
| hd3 at tt | at most -72 dBc (stretch) | -103.6 dBc | -106.4 dBc |
| hd3 at slow_hot | at most -66 dBc | -98.5 dBc | -92.6 dBc |

The in-place buffer loop after the change is given below per corner and load.

| Corner | pm_buffer, 10 pF | Gain margin, 10 pF | pm_buffer, 50 pF | Gain margin, 50 pF | Crossover, 50 pF |
|---|---|---|---|---|---|
| tt | 92.1 deg | 10.0 dB | 70.0 deg | 18.0 dB | 18.7 MHz |
| slow_cold | 98.2 deg | 7.6 dB | 75.1 deg | 15.7 dB | 20.2 MHz |
| slow_hot | 92.4 deg | 11.1 dB | 72.7 deg | 19.5 dB | 14.4 MHz |
| fast_cold | 92.6 deg | 7.7 dB | 65.9 deg | 15.8 dB | 27.1 MHz |
| fast_hot | 88.4 deg | 11.1 dB | 65.2 deg | 19.2 dB | 19.2 MHz |

The buffer gm from `buffer_gm` after the change is given below, over 0.75 V to 2.25 V of input.

| Corner | gm at 1.5 V | Least gm | Greatest gm | Deviation |
|---|---|---|---|---|
| tt | 0.492 mS | 0.489 mS | 0.526 mS | 7.0 % |
| slow_cold | 0.528 mS | 0.489 mS | 0.568 mS | 7.5 % |
| slow_hot | 0.376 mS | 0.375 mS | 0.403 mS | 7.1 % |
| fast_cold | 0.678 mS | 0.666 mS | 0.723 mS | 6.6 % |
| fast_hot | 0.478 mS | 0.475 mS | 0.511 mS | 6.9 % |

No row is lost. HD3 at slow_hot is 5.9 dB worse. At slow_hot the gm peaks of the two handovers sat
at 1.20 V and 1.60 V of input before the change and sit at 1.20 V and 1.85 V after it, with a dip
to 0.375 mS at 1.45 V between them, so the gm along the swing of each output varies more (section 2
gives the mechanism). A separate gate bias for MSWP would keep the old switch point together with
the new cascode margins. It was not made.

## 2 HD3 against output amplitude

The hd3 bench was run at tt and slow_hot over output amplitudes of 0.2 Vpp to 3.0 Vpp with the
50 mV input offset (`hd3_sweep`, the hd3 deck with `--at vpeak` and a least swing of 0.15 Vpp), and
the same stimulus was run again with the OTA outputs (oap - oan) written in place of the channel
outputs (`hd3_ota`). The loop makes the OTA outputs carry whatever the buffers need to keep the
channel outputs clean, so the difference of the two third-harmonic phasors is the buffers' own
error. `review/hd3_mechanism.py` splits the channel HD3 into that error times one complex loop
factor, taken at 0.2 Vpp, and a remainder. It also predicts the buffer error from the gm curve of
`buffer_gm` (Miller current over gm(v) along each output's swing), where the swing stays within
50 mV of the swept 0.75 V to 2.25 V. Every figure is in dBc of the channel fundamental. The table
gives the figures at tt, where the loop factor is -23.2 dB at 86 deg.

| Output | Channel HD3 | Channel HD5 | OTA outputs HD3 | Buffer error | Buffer error from gm | Buffer share | Remainder |
|---|---|---|---|---|---|---|---|
| 0.20 Vpp | -134.7 | -164.0 | -111.5 | -111.5 | -116.1 | -134.7 | reference |
| 0.50 Vpp | -116.1 | -131.5 | -93.5 | -93.5 | -96.7 | -116.6 | -139.6 |
| 0.80 Vpp | -105.8 | -123.2 | -84.0 | -84.0 | -86.2 | -107.1 | -122.4 |
| 1.00 Vpp | -102.1 | -126.2 | -80.6 | -80.6 | -82.0 | -103.7 | -117.2 |
| 1.30 Vpp | -100.8 | -104.6 | -79.0 | -79.1 | -79.3 | -102.2 | -116.9 |
| 1.60 Vpp | -106.1 | -97.1 | -82.0 | -82.1 | | -105.3 | -119.1 |
| 2.05 Vpp | -106.4 | -95.9 | -108.0 | -101.4 | | -124.6 | -106.2 |
| 2.40 Vpp | -100.6 | -100.2 | -89.1 | -87.9 | | -111.1 | -102.9 |
| 2.70 Vpp | -99.1 | -109.4 | -88.1 | -86.8 | | -110.0 | -101.2 |
| 3.00 Vpp | -98.8 | -103.6 | -94.0 | -91.1 | | -114.3 | -99.8 |

The table gives the same figures at slow_hot, where the loop factor is -17.4 dB at 81 deg.

| Output | Channel HD3 | Channel HD5 | OTA outputs HD3 | Buffer error | Buffer error from gm | Buffer share | Remainder |
|---|---|---|---|---|---|---|---|
| 0.20 Vpp | -114.9 | -151.8 | -97.6 | -97.4 | -100.6 | -114.9 | reference |
| 0.50 Vpp | -100.1 | -121.3 | -82.8 | -82.6 | -85.5 | -100.1 | -145.3 |
| 0.80 Vpp | -93.9 | -107.2 | -76.7 | -76.6 | -78.7 | -94.0 | -127.5 |
| 1.00 Vpp | -91.7 | -101.4 | -74.7 | -74.5 | -76.3 | -92.0 | -119.4 |
| 1.30 Vpp | -90.2 | -95.4 | -73.5 | -73.3 | -74.6 | -90.7 | -112.1 |
| 1.60 Vpp | -90.1 | -91.5 | -73.9 | -73.6 | -74.7 | -91.1 | -107.6 |
| 2.05 Vpp | -92.6 | -88.1 | -78.0 | -77.6 | -78.2 | -95.0 | -102.8 |
| 2.41 Vpp | -95.2 | -87.8 | -85.4 | -84.2 | | -101.7 | -99.6 |
| 2.71 Vpp | -94.7 | -89.6 | -91.6 | -90.5 | | -107.9 | -96.7 |
| 3.00 Vpp | -92.2 | -93.8 | -91.3 | -91.1 | | -108.5 | -93.5 |

At 2 Vpp and slow_hot, the corner that sets the hd3 row, HD3 is set by the buffers' input-pair
handover. Each buffer follows its input with an error equal to its Miller current over its input
gm, and the gm rises by up to 7 % where the current switches move a tail from one pair into the
other. As an output swings across such a peak the error gains harmonics that depend on where the
swing ends relative to the peak, not on a power of the amplitude. The channel HD3 therefore follows
a cubic law only below about 0.8 Vpp (18.6 dB from 0.2 Vpp to 0.5 Vpp at tt, against 15.9 dB for a
cubic), then flattens, falls and rises again, and HD5 reaches HD3 near full scale (-88.1 dBc
against -92.6 dBc at slow_hot and 2.05 Vpp). At slow_hot and 2.05 Vpp the buffer share is -95.0 dBc
of the -92.6 dBc, and the remainder -102.8 dBc. At tt the buffer share passes through a null at
2.05 Vpp (-124.6 dBc), and the remainder of -106.2 dBc sets the figure there. Above 2.4 Vpp the
remainder sets HD3 at both corners. The class-AB crossover plays no part, because the largest
output current at 3 Vpp (about 47 uA into 50 pF and 25 uA into R2) stays far below the output
stage's current at rest (0.76 mA to 0.92 mA over the corners, section 1).

The runs make the mechanism firm at slow_hot up to 2.05 Vpp and at tt up to 1.6 Vpp, for four
reasons:
- The buffer error read at the OTA outputs agrees with the prediction from the gm curve within
  0.2 dB to 4.6 dB wherever the curve covers the swing, closest at the larger swings, since the
  curve is sampled every 50 mV.
- Below 2 Vpp the channel HD3 equals the buffer error times one loop factor within 1.6 dB at both
  corners, and the remainder lies 13 dB to 45 dB lower.
- The MPC change of section 1, which changed the gm curve through the P switch point and
  otherwise only the cascode headroom, moved HD3 at slow_hot by 5.9 dB.
- A scratch copy with ideal resistors in place of the rppd units of R1, R2 and the mixer source
  changed no HD3 figure by more than 0.05 dB at 1.0, 2.05 and 3.0 Vpp at either corner.

The remainder is smooth. It rises by 11.0 dB from 1.0 Vpp to 2.05 Vpp at tt and by 6.4 dB from
2.05 Vpp to 3.0 Vpp, close to the 12.5 dB and 6.6 dB of a cubic law, and somewhat faster at
slow_hot. It lies outside the buffers' transfer and the rppd network. Two scratch runs made later
for the channel model isolated it at tt and 2.05 Vpp (`doc/model.md`, section 2). With ideal
followers in place of the buffers HD3 is -111.6 dBc, and with ideal followers that still carry the
buffers' inputs as loads on the OTA outputs it is -106.1 dBc, so most of the remainder is the
buffers' nonlinear input capacitance acting on the OTA outputs, and the rest comes from the core.
For the channel model this means that the buffer input
stage must be a gm(v) curve driven by the Miller current, swept over the whole output swing (0.5 V
to 2.7 V for 3 Vpp with the offset, wider than the 0.75 V to 2.25 V of `buffer_gm`), and that no
polynomial in the output amplitude can reproduce the channel HD3. A check at 2.05 Vpp and tt falls
on the null of the buffer share, where a small gm error moves the figure by many dB.

The 0.2 Vpp point is the floor run of design review DR7. It reads -134.7 dBc at tt and moves by
more than a cubic law to 0.5 Vpp, so the numerical floor of the bench lies below -134.7 dBc.

## 3 HD3 at 3.0 V with and without the input offset

The hd3 bench was run at tt and 3.0 V with the input offset at 50 mV (`hd3` with `--at vdd=3.0`)
and at 0 (`hd3_zero_offset` with `--at vdd=3.0 --at voff=0`, whose post expects 0 mV at the pins
with the same 1 mV window). The table gives the figures.

| Input offset | HD3 | HD2 | HD5 | Output | Pins |
|---|---|---|---|---|---|
| 50 mV | -95.7 dBc | -97.3 dBc | -97.7 dBc | 2.053 Vpp | 50.10 mV |
| 0 | -98.0 dBc | -133.3 dBc | -93.6 dBc | 2.053 Vpp | 0.00 mV |

Both meet the hd3 row (-66 dBc) and the stretch row (-72 dBc). The P handover follows vdd, and its
gm peak sits at 1.85 V of input at 3.0 V against 2.15 V at 3.3 V (`buffer_gm` at tt in the
crossings), so the 2 Vpp swing no longer falls on the null of section 2 and HD3 is 10.7 dB above
the -106.4 dBc at 3.3 V. The offset moves HD3 by 2.3 dB, and HD2 appears only with the offset,
which breaks the symmetry of the two outputs about vdd/2.

## 4 Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow:
`tran` for the channel's function, `stb_differential`, `stb_common_mode` and `stb_buffer` with
10 pF and 50 pF, `startup`, and `buffer_gm`. The crossed-passive corners pair ff transistors at 3.6 V
with wcs resistors and capacitors, and ss transistors at 3.0 V with bcs ones. Each phase margin is
the worst of both loads, both sides and the three DC points of its bench, and the gain margin is
that of the buffer loop, which has no row. The startup bench counts the settling of each start from
its last stimulus (supply or ibias). The table gives the worst figure of each bench at each
crossing.

| Crossing | Gain | pm_differential | pm_common_mode | pm_buffer | Buffer gain margin | Startup | Buffer gm deviation |
|---|---|---|---|---|---|---|---|
| ff, 3.0 V, 85 C | 19.995 dB | 74.8 deg | 60.1 deg | 63.0 deg | 12.2 dB | 0.89 us | 7.4 % |
| ss, 3.6 V, -40 C | 19.995 dB | 80.5 deg | 70.2 deg | 77.0 deg | 7.2 dB | 1.01 us | 7.6 % |
| tt, 3.0 V, 27 C | 19.995 dB | 77.2 deg | 65.5 deg | 69.1 deg | 10.2 dB | 0.87 us | 7.0 % |
| ff, 3.6 V, -40 C, wcs passives | 19.995 dB | 81.7 deg | 70.7 deg | 77.9 deg | 5.5 dB | 0.99 us | 6.7 % |
| ff, 3.6 V, 85 C, wcs passives | 19.994 dB | 79.1 deg | 67.5 deg | 76.5 deg | 9.1 dB | 0.98 us | 6.9 % |
| ss, 3.0 V, -40 C, bcs passives | 19.996 dB | 75.1 deg | 63.1 deg | 63.1 deg | 9.7 dB | 0.80 us | 7.5 % |
| ss, 3.0 V, 85 C, bcs passives | 19.995 dB | 74.5 deg | 60.0 deg | 62.2 deg | 13.1 dB | 0.92 us | 7.1 % |
| slow_cold, mixer at vdd/2 + 0.3 V | 19.995 dB | 79.9 deg | 69.7 deg | 75.1 deg | 7.6 dB | 0.92 us | |
| slow_cold, mixer at vdd/2 - 0.3 V | 19.995 dB | 79.9 deg | 69.8 deg | 75.0 deg | 7.6 dB | 0.92 us | |

The bench current was set to 8 uA and 12 uA at each of the five corners. The table gives the
figures in the same way.

| Corner | ibias | Gain | pm_differential | pm_common_mode | pm_buffer | Buffer gain margin | Startup | Buffer gm deviation |
|---|---|---|---|---|---|---|---|---|
| tt | 8 uA | 19.994 dB | 76.8 deg | 63.5 deg | 68.3 deg | 11.6 dB | 1.10 us | 8.1 % |
| tt | 12 uA | 19.995 dB | 78.1 deg | 67.5 deg | 71.5 deg | 8.6 dB | 0.73 us | 7.1 % |
| slow_cold | 8 uA | 19.994 dB | 78.7 deg | 67.7 deg | 72.8 deg | 9.3 dB | 1.06 us | 7.1 % |
| slow_cold | 12 uA | 19.995 dB | 81.0 deg | 71.4 deg | 76.7 deg | 6.2 dB | 0.83 us | 9.2 % |
| slow_hot | 8 uA | 19.992 dB | 77.4 deg | 64.7 deg | 70.7 deg | 12.8 dB | 1.18 us | 7.4 % |
| slow_hot | 12 uA | 19.994 dB | 79.1 deg | 68.7 deg | 74.5 deg | 9.6 dB | 0.80 us | 6.9 % |
| fast_cold | 8 uA | 19.996 dB | 75.9 deg | 61.6 deg | 64.9 deg | 9.5 dB | 1.03 us | 6.3 % |
| fast_cold | 12 uA | 19.997 dB | 77.3 deg | 66.0 deg | 66.9 deg | 6.5 dB | 0.73 us | 7.2 % |
| fast_hot | 8 uA | 19.995 dB | 74.6 deg | 57.9 deg | 64.6 deg | 12.9 dB | 1.18 us | 6.8 % |
| fast_hot | 12 uA | 19.996 dB | 75.8 deg | 62.6 deg | 65.8 deg | 10.0 dB | 0.78 us | 6.8 % |

Every run in these two tables finished, and every figure meets its row: gain within 19.6 dB to
20.4 dB, pm_differential at least 55 deg, pm_common_mode and pm_buffer at least 50 deg, and startup
at most 50 us. The pins carried 50.05 mV to 50.15 mV in every run. The buffer gm stays within the
10 % of design review DR1 everywhere. The closest figures are pm_common_mode at fast_hot with 8 uA
(57.9 deg) and the buffer gain margin of 5.5 dB at ff, -40 C with wcs passives on 10 pF, which
design review RV3 asks to recheck once the buffer is drawn.

The late-ibias start after a 1 ms supply ramp at ff, 3.6 V and -40 C (design review RV7) is given
below.

| Start | Settled after its last stimulus | Final (outp - outn) | Final output common mode |
|---|---|---|---|
| 1 ms supply ramp | 0.00 us after the ramp ends at 1000 us | 0.5003 V | 1.804 V |
| outputs preset to vdd | 0.85 us | 0.5003 V | 1.804 V |
| ibias applied 10 us after the 1 ms ramp | 0.12 us after ibias is complete at 1011 us | 0.5003 V | 1.804 V |

Every start completes and settles, so the case that stopped with "timestep too small" in an earlier
deck runs through in this bench, which holds the time step to 10 ns. The first attempt, with the
sign-off entry of the startup bench, was stopped by its 20-minute time-out. The run takes about
31 minutes on one thread, so it is made with the entry `startup_slow_ramp` of the same deck
(section 5).

## 5 Commands and configuration

The runs are made by two make targets, each writing every run into its own folder under `build/`.
The table lists them.

| Command | Runs | Folder |
|---|---|---|
| `make hd3-sweep` | `hd3_sweep` and `hd3_ota` at tt and slow_hot over ten amplitudes, `buffer_gm` at tt and slow_hot, `review/hd3_mechanism.py`, `hd3` at tt and 3.0 V, `hd3_zero_offset` at tt and 3.0 V | `build/hd3_sweep` |
| `make crossings` | `buffer_op` at the five corners and the two supply crossings, then every bench of section 4, with the startup runs last | `build/crossings` |

`make crossings` goes on past a failed run, lists it in `build/crossings/failed` and fails at the
end. The buffer cascode figures with MPC at 2/2 um and the ideal-resistor copy of section 2 were
made by the same decks on scratch copies of the netlists and are not kept.

The benches live in `review/crossings.toml`, outside `signoff/`, because CI runs every
configuration there. It includes `signoff/elbamp.toml`, and through it the locked limits and the
five corners, and adds the four crossed-passive corners and the review benches. Included files add
up, so corners and benches can be added but none of the included ones changed. The supply and
temperature crossings are reached with `--at vdd=...` on a corner of the included set. `signoff
validate` accepts the file, and `signoff run review/crossings.toml --only lock` passes. The file is
meant for `signoff sim` only, because a whole `signoff run` on it would hold every locked row at
the added corners and at the review benches' conditions. The review benches are listed below.

| Bench | Deck | Post | Purpose |
|---|---|---|---|
| hd3_sweep | `benches/hd3.sp` | hd3, least swing 0.15 Vpp | HD3 against amplitude, set by `--at vpeak` |
| hd3_ota | `benches/hd3_ota.sp` | hd3, least swing 0.15 Vpp | HD3 at the OTA outputs for the same stimulus |
| hd3_zero_offset | `benches/hd3.sp` | hd3, pin offset 0 mV | HD3 with `--at voff=0` |
| buffer_op | `benches/buffer_op.sp` | none | summing-circuit margins, open-loop gain and output current of one buffer, with `--schematic` |
| startup_slow_ramp | `benches/startup.sp` | startup, as in sign-off | the 1 ms ramp, with a 90 minute time-out in place of 20 |

The hd3 post takes `--min-vpp` (default 2.0 Vpp) and `--offset-mv` (default 50 mV, held to a window
of +-0.5 mV), so the sign-off hd3 row keeps its checks exactly.

## 6 Band-edge crossings

`make crossings-band` ran the three loop benches with 10 pF and 50 pF and `hd3_band` at 1 MHz
(2.05 Vpp, 50 mV offset, 50 pF) at every crossing of section 4, on the present circuits. Each
phase and gain margin is the worst of both loads, both sides and the three DC points of its
bench. The table gives the worst figure at each crossing.

| Crossing | pm_differential | pm_common_mode | pm_buffer | Buffer gain margin | HD3 at 1 MHz |
|---|---|---|---|---|---|
| ff, 3.0 V, 85 C | 62.8 deg | 70.9 deg | 53.4 deg | 18.5 dB | -82.6 dBc |
| ss, 3.6 V, -40 C | 73.3 deg | 80.5 deg | 64.9 deg | 13.8 dB | -79.3 dBc |
| tt, 3.0 V, 27 C | 67.5 deg | 76.9 deg | 58.5 deg | 16.7 dB | -85.7 dBc |
| ff, 3.6 V, -40 C, wcs passives | 74.1 deg | 80.9 deg | 66.1 deg | 12.4 dB | -78.1 dBc |
| ff, 3.6 V, 85 C, wcs passives | 69.8 deg | 78.3 deg | 64.0 deg | 15.7 dB | **-65.98 dBc** |
| ss, 3.0 V, -40 C, bcs passives | 64.8 deg | 74.6 deg | 52.4 deg | 16.2 dB | -81.2 dBc |
| ss, 3.0 V, 85 C, bcs passives | 62.5 deg | 71.0 deg | 52.7 deg | 19.5 dB | -77.3 dBc |
| slow_cold, mixer at vdd/2 + 0.3 V | 72.2 deg | 80.1 deg | 63.3 deg | 14.3 dB | -86.0 dBc |
| slow_cold, mixer at vdd/2 - 0.3 V | 72.1 deg | 80.3 deg | 63.1 deg | 14.3 dB | -80.6 dBc |

The ibias crossings are given below in the same way.

| Corner | ibias | pm_differential | pm_common_mode | pm_buffer | Buffer gain margin | HD3 at 1 MHz |
|---|---|---|---|---|---|---|
| tt | 8 uA | 66.1 deg | 74.8 deg | 58.0 deg | 17.9 dB | **-65.85 dBc** |
| tt | 12 uA | 69.4 deg | 78.5 deg | 60.4 deg | 15.1 dB | -89.8 dBc |
| slow_cold | 8 uA | 70.1 deg | 78.6 deg | 61.4 deg | 16.0 dB | -79.8 dBc |
| slow_cold | 12 uA | 73.9 deg | 81.4 deg | 64.8 deg | 12.9 dB | -80.7 dBc |
| slow_hot | 8 uA | 66.8 deg | 75.8 deg | 60.6 deg | 19.1 dB | **-65.40 dBc** |
| slow_hot | 12 uA | 70.6 deg | 79.2 deg | 63.1 deg | 16.2 dB | -75.5 dBc |
| fast_cold | 8 uA | 65.0 deg | 72.4 deg | 53.6 deg | 15.8 dB | -78.4 dBc |
| fast_cold | 12 uA | 68.3 deg | 77.2 deg | 56.0 deg | 13.0 dB | -92.7 dBc |
| fast_hot | 8 uA | 62.0 deg | 68.4 deg | 53.7 deg | 19.1 dB | -68.5 dBc |
| fast_hot | 12 uA | 64.8 deg | 73.5 deg | 55.1 deg | 16.4 dB | -73.7 dBc |

Two kinds of case failed. HD3 at 1 MHz at ff, 3.6 V, 85 C with wcs passives is -65.98 dBc, 0.02 dB
past the -66 dBc of the hd3_band row (HD2 -76.0 dBc, HD4 -72.2 dBc, THD -64.6 dBc). It is 5 dB worse
than at fast_hot with bcs passives (-71.1 dBc), where ideal followers in place of the buffers give
-92.5 dBc, so the buffers set it: each buffer follows with an error of its Miller current over an
input gm that moves by up to 7.8 % along the swing, and at 1 MHz that error is large enough to
reach the limit once the wcs capacitors slow both the buffer and the outer loop (an inference
from those runs, not traced further). With ibias at 8 uA it misses at tt (-65.85 dBc) and at
slow_hot (-65.40 dBc, with HD4 at -58.7 dBc), while 12 uA gives -89.8 dBc and -75.5 dBc there, so
HD3 at 1 MHz moves by about 12 dB for 20 % of bias current near the typical corner. That cause was
not traced. None of the three cases is mended, and they stand open in `signoff/pending`. The second failure was the bench's: at slow_cold with
the mixer 0.3 V above vdd/2 and 10 pF, the operating point of `stb_differential` and
`stb_common_mode` failed through every gmin and source step (failure note 20). The three loop
decks now set a 1 TOhm shunt, and the cm_shift rows above come from their rerun into
`build/crossings/cm_shift_fixed`. The buffer loop's gain margin is at least 12.4 dB at every
crossing, against the 10 dB of the gm_buffer row, and the least phase margins are those of the
buffer loop on 50 pF at the slow corners with bcs passives (52.4 deg).

## 7 HD3 against frequency

`make hd3-frequency` ran `hd3_band` at tt and slow_hot over 100 kHz to 2 MHz, each tone at
2.05 Vpp with 50 mV of offset on 50 pF. The table gives HD3 and the THD (HD2 to HD5).

| Tone | HD3, tt | THD, tt | HD3, slow_hot | THD, slow_hot |
|---|---|---|---|---|
| 100 kHz | -112.2 dBc | -103.6 dBc | -107.6 dBc | -98.4 dBc |
| 200 kHz | -107.6 dBc | -95.7 dBc | -98.2 dBc | -88.8 dBc |
| 500 kHz | -99.0 dBc | -81.3 dBc | -84.6 dBc | -73.5 dBc |
| 1 MHz | -76.2 dBc | -68.2 dBc | -78.3 dBc | -61.1 dBc |
| 1.5 MHz | -62.2 dBc | -58.4 dBc | -61.9 dBc | -52.2 dBc |
| 2 MHz | -51.6 dBc | -49.5 dBc | -48.5 dBc | -44.0 dBc |

At 200 kHz the band-edge deck gives the same HD3 as the hd3 bench within 0.05 dB at both
corners. Above 1 MHz HD3 rises by about 25 dB an octave, faster than the f cubed of the OTA pair's
Miller current, and at slow_hot the fourth harmonic exceeds the third from 1 MHz on (-62.9 dBc at
1 MHz, -46.7 dBc at 2 MHz). The part that sets the band edge was not traced.

## 8 Full-power crossings

The commands of `make crossings-band` (the three loop benches with 10 pF and 50 pF, `hd3_band` at
1 MHz and 2 MHz, 2.05 Vpp, 50 mV offset, 50 pF, and `cm_error`) were run on commit fd4a048, the six
crossing groups side by side with lowered priority while the `.ci/run` of a fresh clone ran. The
table gives the worst figure of each bench at each crossing (phase and gain margins in deg and dB,
HD3 and THD in dBc, the common-mode error in mV). A dash marks a run that did not finish within
its 20-minute limit on the shared machine, which is a missing figure and not a pass.

| Group | Crossing | pm_differential | pm_common_mode | pm_buffer | gm_buffer | HD3 1 MHz | THD 1 MHz | HD3 2 MHz | THD 2 MHz | cm_error |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_3v0_85c | fast_hot vdd=3.0 | 68.73 | 68.41 | 49.75 | 15.80 | -100.98 | -70.59 | -71.83 | -58.71 | 6.60 |
| ss_3v6_m40c | slow_cold vdd=3.6 | 82.14 | 81.62 | 65.56 | 11.78 | -81.06 | -74.03 | -73.64 | -62.78 | 8.52 |
| tt_3v0 | tt vdd=3.0 | 74.56 | 76.62 | 57.01 | 14.17 | -83.15 | -72.32 | -90.58 | -60.52 | 2.15 |
| passives | fast_hot_wcs | 78.54 | 79.14 | 62.60 | 13.29 | - | - | - | - | 2.83 |
| passives | fast_cold_wcs | 84.15 | 82.10 | 64.63 | 10.14 | - | - | -70.20 | -65.44 | 8.01 |
| passives | slow_hot_bcs | 68.04 | 68.81 | 49.42 | 16.83 | -81.42 | -73.91 | -74.81 | -63.41 | 5.79 |
| passives | slow_cold_bcs | 71.36 | 72.90 | 51.32 | 14.09 | -81.81 | -73.29 | -71.18 | -60.95 | 3.71 |
| cm_shift | slow_cold cm_shift=0.3 | 81.16 | 81.27 | 64.40 | 12.32 | - | - | - | - | 24.51 |
| cm_shift | slow_cold cm_shift=-0.3 | 81.02 | 81.41 | 64.24 | 12.32 | -79.80 | -71.43 | -73.80 | -59.77 | 11.00 |
| ibias | tt ibias=8u | 72.81 | 74.07 | 55.90 | 15.14 | - | - | - | - | 1.96 |
| ibias | tt ibias=12u | 77.24 | 78.89 | 58.97 | 12.83 | - | - | - | - | 2.81 |
| ibias | slow_cold ibias=8u | 77.95 | 79.37 | 62.21 | 13.62 | -80.37 | -68.40 | -69.24 | -56.63 | 5.90 |
| ibias | slow_cold ibias=12u | 83.97 | 82.77 | 65.78 | 11.34 | -82.16 | -72.70 | -72.60 | -60.97 | 2.43 |
| ibias | slow_hot ibias=8u | 73.94 | 76.39 | 59.38 | 16.44 | -83.50 | -65.91 | -56.00 | -52.10 | 3.62 |
| ibias | slow_hot ibias=12u | 78.23 | 80.06 | 62.63 | 13.92 | -73.79 | -62.91 | -65.14 | -53.59 | 9.62 |
| ibias | fast_cold ibias=8u | 71.96 | 69.80 | 50.63 | 13.27 | -84.86 | -79.84 | -68.34 | -65.10 | 8.52 |
| ibias | fast_cold ibias=12u | 76.44 | 76.04 | 52.87 | 10.85 | -86.00 | -79.82 | -75.93 | -68.37 | 5.19 |
| ibias | fast_hot ibias=8u | 68.01 | 65.62 | 50.13 | 16.79 | -81.53 | -75.12 | -63.02 | -59.55 | 0.12 |
| ibias | fast_hot ibias=12u | 72.07 | 71.65 | 50.93 | 13.70 | -102.05 | -73.88 | -80.42 | -61.92 | 5.27 |

The loop rows hold at every crossing except pm_buffer at ff, 3.0 V, 85 C (49.75 deg) and at ss,
85 C with bcs passives (49.42 deg), both on 50 pF (failure note 35). HD3 at 2 MHz misses -66 dBc
with ibias at 8 uA at slow_hot (-56.0 dBc) and fast_hot (-63.0 dBc) and at 12 uA at slow_hot
(-65.1 dBc). THD at 2 MHz misses -60 dBc at ff, 3.0 V, 85 C (-58.7 dBc), with the mixer 0.3 V low at
slow_cold (-59.8 dBc), and at four of the ibias cases, down to -52.1 dBc at slow_hot with 8 uA.
The common-mode error reaches 24.5 mV at slow_cold with the mixer 0.3 V high (no row there).
Nine hd3_band runs (fast_hot_wcs at both tones, fast_cold_wcs at 1 MHz, slow_cold with the mixer 0.3 V high,
tt with 8 uA and 12 uA) did not finish and were not repeated. None of these cases is mended, and
they stand in `signoff/pending`.
## 9 HD3 against frequency and amplitude on the full-power circuits

Sections 2, 3 and 7 were run on the circuits before the full-power changes. `make hd3-sweep`
(which runs `make hd3-frequency` first) was run again on commit 93e096f, whose circuits are those
of commit 7d03e29 (the buffer's input stage at 1.5 times its former tails, the core redrawn with
37 um Miller capacitors and 2 kOhm zeros), with the same decks, the core extracted and the other
blocks schematics. The table gives the `hd3_band` figures at 2.05 Vpp with 50 mV of offset on
50 pF: HD3, the THD (HD2 to HD5), and the worse buffer's own error (its input minus its output,
peak) with that error's third harmonic in dBc of the same buffer's output fundamental.

| Tone | HD3, tt | THD, tt | Buffer error, tt | HD3, slow_hot | THD, slow_hot | Buffer error, slow_hot |
|---|---|---|---|---|---|---|
| 100 kHz | -113.1 dBc | -106.9 dBc | 2.3 mV, -85.6 dBc | -108.8 dBc | -101.2 dBc | 3.1 mV, -74.2 dBc |
| 200 kHz | -108.1 dBc | -99.3 dBc | 4.7 mV, -79.8 dBc | -101.9 dBc | -94.5 dBc | 6.3 mV, -68.1 dBc |
| 500 kHz | -102.8 dBc | -84.8 dBc | 11.7 mV, -71.6 dBc | -90.0 dBc | -82.1 dBc | 15.7 mV, -60.0 dBc |
| 1 MHz | -100.8 dBc | -73.1 dBc | 23.5 mV, -64.6 dBc | -81.8 dBc | -72.1 dBc | 31.5 mV, -53.9 dBc |
| 1.5 MHz | -80.9 dBc | -66.2 dBc | 35.6 mV, -59.3 dBc | -82.5 dBc | -66.6 dBc | 47.5 mV, -50.9 dBc |
| 2 MHz | -69.9 dBc | -60.8 dBc | 47.9 mV, -54.7 dBc | -72.4 dBc | -61.7 dBc | 64.0 mV, -48.6 dBc |

At 200 kHz the band-edge deck gives the hd3 bench's figure within 0.05 dB at tt (-108.1 dBc against
-108.0 dBc from `hd3_sweep` at 2.05 Vpp). HD3 at 2 MHz is 18.3 dB lower than in section 7 at tt
and 23.9 dB lower at slow_hot, and every tone meets the hd3_band_edge limit at both corners. The
THD at 2 MHz is set by HD2 at tt (-64.0 dBc) and by HD4 at slow_hot (-65.0 dBc), with HD3 5.9 dB
and 7.3 dB below them. The buffer error grows in proportion to the tone, as a Miller current over
a fixed gm does (2.3 mV at 100 kHz and 47.9 mV at 2 MHz at tt), and its third harmonic rises by
30.9 dB over the same span at tt; at 2 MHz it stands 15.2 dB above the channel's HD3 at tt and
23.8 dB above it at slow_hot.

The amplitude sweep (`hd3_sweep`, `hd3_ota`, `buffer_gm` and `review/hd3_mechanism.py`, as in
section 2) gives the tables below, at tt (loop factor -24.2 dB at 92 deg) and at slow_hot (loop
factor -25.2 dB at 99 deg), with every figure in dBc of the channel fundamental.

| Output | Channel HD3 | OTA outputs | Buffer error | Buffer error from gm | Buffer share | Remainder |
|---|---|---|---|---|---|---|
| 0.20 Vpp | -129.0 | -104.8 | -104.8 | -107.7 | -129.0 | reference |
| 0.50 Vpp | -118.4 | -94.2 | -94.3 | -97.6 | -118.5 | -140.1 |
| 0.80 Vpp | -116.1 | -93.0 | -93.2 | -95.1 | -117.4 | -128.7 |
| 1.00 Vpp | -114.5 | -92.2 | -92.4 | -97.7 | -116.6 | -124.2 |
| 1.30 Vpp | -111.4 | -88.3 | -88.6 | -107.1 | -112.7 | -118.9 |
| 1.60 Vpp | -109.3 | -85.3 | -85.7 |  | -109.8 | -113.4 |
| 2.05 Vpp | -108.0 | -90.5 | -91.7 |  | -115.9 | -108.1 |
| 2.40 Vpp | -104.4 | -93.5 | -91.6 |  | -115.8 | -105.1 |
| 2.70 Vpp | -101.7 | -85.5 | -84.4 |  | -108.6 | -102.8 |
| 3.00 Vpp | -99.7 | -83.6 | -82.5 |  | -106.7 | -100.6 |

| Output | Channel HD3 | OTA outputs | Buffer error | Buffer error from gm | Buffer share | Remainder |
|---|---|---|---|---|---|---|
| 0.20 Vpp | -131.5 | -106.2 | -106.3 | -103.8 | -131.5 | reference |
| 0.50 Vpp | -121.9 | -95.4 | -95.6 | -91.5 | -120.8 | -133.9 |
| 0.80 Vpp | -121.9 | -103.6 | -103.9 | -88.4 | -129.1 | -118.9 |
| 1.00 Vpp | -111.6 | -95.3 | -94.5 | -89.0 | -119.7 | -113.1 |
| 1.30 Vpp | -105.9 | -88.0 | -87.4 | -93.5 | -112.7 | -108.5 |
| 1.61 Vpp | -104.3 | -88.6 | -87.7 | -106.6 | -112.9 | -106.0 |
| 2.06 Vpp | -101.9 | -92.0 | -90.3 | -97.6 | -115.5 | -102.7 |
| 2.41 Vpp | -99.2 | -94.2 | -92.0 |  | -117.2 | -99.9 |
| 2.71 Vpp | -96.7 | -93.0 | -93.0 |  | -118.3 | -97.3 |
| 3.01 Vpp | -94.0 | -89.6 | -91.8 |  | -117.0 | -94.6 |

Channel HD3 follows the buffer share up to 1.6 Vpp at tt and up to 0.5 Vpp at slow_hot, and the
remainder sets it above 2 Vpp at both corners, as in section 2. The buffer share no longer passes
through a null at 2.05 Vpp at tt (-115.9 dBc against -124.6 dBc in section 2). The prediction from
the gm curve departs from the buffer error read at the OTA outputs by up to 18.5 dB at tt (1.30 Vpp)
and 18.9 dB at slow_hot (1.61 Vpp), because the gm curve of the present buffer has a step inside the
swing (below). The prediction is printed and used for no figure.

`buffer_gm` (`make dr1`) on the same commit gives the input gm of one buffer from 0.75 V to
2.25 V. Below about 1.3 V only the P pair runs, on its own tail and the N tail moved 1:1.6 into
it; from about 1.45 V to 2.0 V both pairs run on their own tails; above about 2.1 V only the N
pair runs with the P tail moved 1:1.6 into it. The deviation is the largest departure from the
value at 1.5 V, where the handover of the N switch leaves a bump.

| Corner | gm at 1.5 V | Least gm | Greatest gm | Deviation |
|---|---|---|---|---|
| tt | 0.686 mS | 0.604 mS | 0.725 mS | 11.9 % |
| slow_cold | 0.724 mS | 0.633 mS | 0.729 mS | 12.5 % |
| slow_hot | 0.504 mS | 0.472 mS | 0.559 mS | 10.9 % |
| fast_cold | 0.892 mS | 0.809 mS | 0.920 mS | 9.4 % |
| fast_hot | 0.674 mS | 0.600 mS | 0.674 mS | 11.1 % |

The P pair alone gives 9 % to 12 % less gm than both pairs, so the buffer misses the issue's
aim of a gm within 10 % over the swing at four corners; failure note 36 gives the attempt with
the former 1:1.4 and 1:2 moves. At 3.0 V and tt the hd3 bench gives HD3 -104.9 dBc with the
50 mV offset (HD2 -100.5 dBc) and -106.8 dBc without it (HD2 -127.1 dBc, HD5 -102.0 dBc), 9.2 dB
and 8.8 dB below the figures of section 3.

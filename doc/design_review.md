# elbamp design review

The plan of the channel was reviewed against the specification before any design work, by
reading and hand calculation only. Each finding below is a failing case that the review could
show. The table gives its severity, the fix now in the design, the test or run that covers it,
and its status at the runs named in section 2. Every status figure is from the schematic
netlists with estimated wire loads.

## 1 Findings

The findings and their state are listed in the table below.

| Id | Failing case | Severity | Fix | Covered by | Status |
|---|---|---|---|---|---|
| DR1 | The buffer input pairs hand over inside the output swing, so the buffer gm halves over part of every cycle and HD3 reaches about -65 dBc at slow_hot | serious | Constant-gm input stage, the tail of the pair turning off moved into the other pair, gm within 10 % from 0.75 V to 2.25 V. Stability measured at 0 and +-150 mV at the pins | `make dr1` (gm_in sweep at the five corners), the hd3 row at every corner, the three pm rows at three DC points | Met on the schematic. gm within 9.3 % at every corner (section 2.1), HD3 at most -98.6 dBc, every pm row met. The hd3 run at 3.0 V and tt with the offset at 0 and 50 mV is not made yet |
| DR2 | Opening only the wire from out to inn leaves the outer loops closed around the buffer, so the margin read there means nothing | serious | The buffer loop is opened at the buffer output ahead of its split to inn, R2, the sense divider and the load (elbamp_open), and the buffer alone is designed for 20 MHz and 65 deg at slow_hot on 50 pF | stb_buffer bench and the pm_buffer row, both loads, three DC points, both sides | Met on the schematic. pm_buffer at least 64.0 deg (fast_hot, 50 pF). The in-place crossover at slow_hot is 14.8 MHz, below the plan's 20 MHz, because the Miller capacitors were raised for the fast corners (failure note 3). The output stage idles at 0.85 mA at tt against the plan's 0.75 mA, with 1.0 mA for the whole buffer as planned, from an operating point of one buffer in unity gain at 1.65 V (scratch deck, not kept) |
| DR3 | A model built from DC sweeps of the forward path reads about -55 dBc and misses the Miller-current error that sets HD3 at 200 kHz | serious | Each nonlinearity is taken where it acts (Miller stages as gm(v) charging their capacitor, the buffer input stage from a common-mode sweep) and the model first matches a one-buffer transient | The model bench, the model_agreement and hd3_model rows and the planted distortion fault | Open. Covered when the model lands. Neither the model nor the fault is built |
| DR4 | At slow_cold with the mixer at vdd/2 + 0.3 V, or with both outputs high, the input pair leaves its range and the channel can hold a wrong stable state | serious | Input pair in its own n-well tied to its common source, tail saturating near 0.14 V, the CMFB steers 60 % of the first-stage load. Worst of three starts | startup bench and row at every corner, and `make dr4` (slow_cold, mixer at vdd/2 + 0.3 V, 100 ns ramp) | Met on the schematic. Every start settles at every corner, and in the `make dr4` run (section 2.2) |
| DR5 | The kit's hv PMOS gives gm1 of at most 0.72 mS at 40 uA, not 0.8 mS | minor | Bandwidth and noise budgets restated per corner. The pair current is kept | noise and bandwidth rows at every corner | Met on the schematic. Noise at most 23.3 uVrms, bandwidth at least 3.12 MHz (slow_hot) |
| DR6 | The mixer's 1 kOhm source resistance was left out of the loop gain and offset lines, and an ideal resistor moves the pin offset with the corner | minor | The bench source resistor is an rppd of the R1 unit's width. Every post script that reads the pins fails the run outside 49.5 mV to 50.5 mV, and the hd3 run below 2.0 Vpp | The post scripts of tran, ac, hd3 and startup, and their pytest cases | Met. The pins carry 50.05 mV to 50.15 mV at every corner |
| DR7 | The loop gain used for HD3 was taken at the fundamental instead of the third harmonic | minor | HD3 budget restated at 600 kHz, and the numerical floor shown by the hd3 bench at one tenth of the amplitude | The hd3 row and the floor run | The hd3 row is met. The floor run is not made yet |

## 2 Runs

### 2.1 DR1, buffer input transconductance

`make dr1` runs `benches/buffer_gm.sp` on one buffer in unity gain with 50 pF. The loop is closed
for DC through an inductor, and gm is read from the open-loop gain at 1 MHz against the typical
Miller capacitance, at 31 input levels from 0.75 V to 2.25 V. The deviation is the largest
departure from the value at 1.5 V. The table gives the figures of the schematic run of
commit 75dddf9.

| Corner | gm at 1.5 V | Least gm | Greatest gm | Deviation |
|---|---|---|---|---|
| tt | 0.494 mS | 0.489 mS | 0.527 mS | 6.6 % |
| slow_cold | 0.538 mS | 0.495 mS | 0.569 mS | 7.9 % |
| slow_hot | 0.393 mS | 0.378 mS | 0.404 mS | 3.9 % |
| fast_cold | 0.681 mS | 0.666 mS | 0.724 mS | 6.4 % |
| fast_hot | 0.480 mS | 0.477 mS | 0.524 mS | 9.2 % |

The plan's 1:3 tail move assumes square-law pairs. The pairs run near weak inversion here, where
gm follows the tail current, so the moves are 1:1.4 into the NMOS tail and 1:2 into the PMOS
tail (failure note 4). The largest deviation, at fast_hot, comes from the PMOS switch starting to
act near 2.25 V at 3.6 V.

### 2.2 DR4, start-up at the mixer common-mode crossing

`make dr4` runs the startup bench at slow_cold (ss, 3.0 V, -40 C) with the mixer common mode at
vdd/2 + 0.3 V and a 100 ns supply ramp. The table gives each start of the schematic run of
commit 75dddf9. Settling is counted from the start of the run, to within 5 mV of the final
differential and common-mode output.

| Start | Settled at | Final (outp - outn) | Final output common mode | Pin offset |
|---|---|---|---|---|
| 100 ns supply ramp | 0.68 us | 0.501 V | 1.514 V | 50.11 mV |
| outputs preset to vdd | 0.92 us | 0.501 V | 1.514 V | 50.11 mV |
| ibias applied 20 us after the supply | 21.15 us | 0.501 V | 1.514 V | 50.11 mV |

No start holds a wrong state. The same bench with the plan's 10 us ramp and the mixer at vdd/2
is the startup row, met at every corner with at most 21.16 us.

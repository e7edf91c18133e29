# elbamp

elbamp is one baseband amplifier channel (I or Q) of a 300 MHz homodyne receiver, as analog IP
on IHP SG13G2. It amplifies the differential output of the mixer's RC filter by 10 (20.0 dB) into
2 Vpp differential on 50 pF per output, while it carries up to 50 mV of differential DC offset
left by LO self-mixing. Every device is sg13_hv, and the channel runs from 3.0 V to 3.6 V and
-40 C to 85 C. The Q channel is a second instance of the same cell.

The architecture follows the baseband stage of J. Anders, P. SanGiorgio and G. Boero, "A fully
integrated IQ-receiver for NMR microscopy", Journal of Magnetic Resonance 209 (2011), section 2.2,
with the split of amplification from load driving that its section 6 proposes. A fully
differential two-stage Miller OTA with a PMOS input pair sets the gain through rppd resistors.
Each OTA output drives a unity-gain rail-to-rail class-AB buffer, and the feedback is taken from
the buffer outputs, so the buffers sit inside the loop. A continuous-time CMFB senses the channel
outputs and holds them at vdd/2, and one 10 uA bench current biases every block. A power-down
pin, en, turns the channel off to leakage, and `spice/elbamp_iq.spice` places the I and Q pair
as one cell.

## 1 Block diagram

The channel is drawn below. Gain is +10 from (inp - inn) to (outp - outn).

```
               elbamp_network            elbamp_core                  elbamp_buffer x2
  inp --R1--+-- sump --+                                       oap  +-------------+
            |          +-- elbamp_ota: PMOS pair, Miller  ---------->| unity gain  +--+--> outp
  inn --R1--+-- sumn --+   second stages, Cc + Rz a side  ---------->| class AB    +--+--> outn
            |                     ^                         oan  +-------------+  |
            |                     +-- elbamp_cmfb <-- rppd sense <----------------+
            +------- R2 || C2 (outn to sump, outp to sumn) <-----------------------+
  ibias --> elbamp_bias --> 10 uA to the core and to each buffer
  en -----> elbamp_bias --> enb, with en, to the switches of the core and the buffers
```

## 2 Ports

The top-level cell `elbamp` is hand-written SPICE in `spice/elbamp.spice`, with the ports below in
this order.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V |
| vss | supply | ground |
| inp, inn | input | mixer RC filter output, common mode near vdd/2, R1 = 3.0 kOhm each to a virtual ground |
| outp, outn | output | 2 Vpp differential plus 0.5 V differential DC, common mode vdd/2, 10 pF to 50 pF each |
| ibias | input | 10 uA reference current, sunk into the cell, also with en low |
| en | input | power-down, CMOS levels on vdd, high for on, to be driven and not left open |

`elbamp_iq` holds two channels with the ports vdd, vss, inip, inin, inqp, inqn, outip, outin,
outqp, outqn, ibiasi, ibiasq and en.

## 3 Layout

The OTA and CMFB core, `elbamp_core`, is drawn in Magic by `layout/elbamp_core.tcl` from the
kit's device generators, and is 216 um by 168.97 um (36498 um2). The bias cell, the buffers and the
feedback network are not drawn yet and are simulated as schematics with estimated wire loads, and
the routes between the blocks carry estimated loads in `spice/elbamp.spice`.

![elbamp_core layout](doc/elbamp_core_layout.png)

The floorplan is symmetric about the axis of the input pair. The parts are placed as below, from
the top of the cell.

| Part | Placement |
|---|---|
| Tail, second half | a row above the current sources, two halves of 16 fingers either side of the axis |
| PMOS current sources | two rows in the vdd well, MP2p halves on the left and MP2n halves on the right, the first half of MPtail split in two at the centre, MPtails, MPtailr, MPref and MPfix in between |
| CMFB error pair | MPsense and MPref, each in its own well tied to its source, either side of the axis |
| Input pair | two rows of four units of 10 fingers of 10 um, A B B A over B A A B, dummies at both ends, in one well tied to the tail, with the drain straps swapped between the rows |
| First-stage loads | twenty units in two rows, the second row the first with p and n swapped, so that the fixed and steered loads of both sides share one centroid |
| Second-stage NMOS | MN2p on the left and MN2n on the right, the MNsense, MNfix and MNref diodes between them |
| Resistor bank | ten straight rppd rows with `bar 0`: RSp and RSn in adjacent rows, RRtop, RRbot and RDeg |
| Sides | CCp and CCn (37 um by 37 um) with RZp and RZn below them, and CSp and CSn beside the bank |
| Power-down switches | the clamps of drvp and drvn mirrored about the axis beside MN2p and MN2n, the vbn clamp beside MNfix, the vbp clamp beside the current sources, MNdiv under the resistor bank |

In `signoff run signoff/elbamp_core.toml` in the `.ci/run` of commit 8884980 the core has zero
DRC errors, matches its schematic in LVS, and extracts 2103 fF of wiring capacitance. The same run
holds the core's own row (the transient gain at 100 kHz, bias, buffers and network as schematics)
at the five corners, with 19.996 dB to 19.997 dB, and ends SIGNOFF PASS with its planted layout
fault caught.

## 4 Results

The table gives each row of the specification and of the project with its limit, the figure at tt
and the worst figure over the five corners (tt at 3.3 V and 27 C, slow_cold and slow_hot at ss,
3.0 V, -40 C and 85 C with wcs passives, fast_cold and fast_hot at ff, 3.6 V, -40 C and 85 C
with bcs passives). Every figure comes from one run of `signoff run signoff/elbamp.toml` on
commit 8884980 (the `.ci/run` of a fresh clone), in which the core is its extracted layout with
capacitance only and the bias, buffers and network are schematics with estimated wire loads.
signoff labels such a row "met on the schematic" because not every block is extracted. The
offset row, which the specification gives on the schematic, is run with the extracted core too.
The model rows come from the channel model (`doc/model.md`) at tt, with parameters from block
runs of the same netlists. The datasheet (`doc/datasheet.md`) gives every figure at each corner,
with the curves.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| function_typical, transient gain at 100 kHz | 19.6 dB to 20.4 dB | 19.996 dB | 19.996 dB | tt |
| function, transient gain at 100 kHz | 19.6 dB to 20.4 dB | 19.996 dB | 19.996 dB | slow_hot |
| startup, worst of three starts | at most 50 us | 1.54 us | 1.65 us | slow_hot |
| gain at 100 kHz | 19.6 dB to 20.4 dB | 19.997 dB | 19.996 dB | slow_hot |
| bandwidth, -3 dB, 50 pF | at least 2 MHz | 7.28 MHz | 5.63 MHz | slow_hot |
| hd3, 200 kHz, 2 Vpp, 50 mV offset | at most -66 dBc | -107.9 dBc | -101.8 dBc | slow_hot |
| noise, 10 kHz to 2 MHz at 85 C | at most 35 uVrms | 20.5 uVrms | 21.3 uVrms | ss |
| pm_differential, 10 pF and 50 pF | at least 55 deg | 75.1 deg | 70.2 deg | fast_hot, 50 pF |
| pm_common_mode, 10 pF and 50 pF | at least 50 deg | 76.8 deg | 68.9 deg | fast_hot, 50 pF |
| pm_buffer, 10 pF and 50 pF | at least 50 deg | 57.6 deg | 50.5 deg | fast_hot, 50 pF |
| offset_sigma, 30 fixed seeds | at most 2 mV | 0.53 mV | | tt only |
| power at 3.3 V, 27 C | at most 15 mW | 9.78 mW | | tt only |
| hd3_typical (stretch) | at most -72 dBc | -107.9 dBc | | tt only |
| model_agreement, model HD3 against transistors | at most 2 dB | 1.20 dB | | tt only |
| hd3_model, model's 2^16-sample record | at most -66 dBc | -109.1 dBc | | tt only |
| dynamic_range over 2 MHz, lower of 27 C and 85 C (stretch, model) | at least 70 dB | 72.3 dB | | tt only |
| model_noise, model against .noise (project) | at most 0.5 dB | 0.05 dB | | tt only |
| hd3_band, 1 MHz, 2 Vpp, 50 mV offset (project) | at most -66 dBc | -102.1 dBc | -80.3 dBc | slow_cold |
| hd3_band_edge, 2 MHz (project) | at most -66 dBc | -70.2 dBc | -70.2 dBc | tt |
| thd_band, HD2 to HD5 at 1 MHz and 2 MHz (project) | at most -60 dBc | -60.9 dBc | **-58.8 dBc** | slow_cold, 2 MHz |
| power_budget at 3.3 V, 27 C (project) | at most 10 mW | 9.78 mW | | tt only |
| cm_error, output common mode against vdd/2 (project) | at most 20 mV | 1.8 mV | 8.8 mV | fast_cold |
| gm_buffer, 10 pF and 50 pF (project) | at least 10 dB | 13.9 dB | 11.8 dB | fast_cold, 10 pF |
| slew, least of eight edges (project) | at least 9.4 V/us | 17.5 V/us | 15.0 V/us | slow_hot |
| wake_up, worst of three wakes from en (project) | at most 5 us | 1.46 us | 1.56 us | slow_hot |
| pd_current, supply current with en low (project) | at most 1 uA | 0.0047 uA | 0.0226 uA | fast_hot |
| irr, I and Q image rejection, least of 30 seeds (project) | at least 40 dB | 51.8 dB | | tt only |

Each start of the startup bench is counted from the moment its last stimulus (supply or ibias) is
complete. The stb benches judge every unity crossing of each return ratio and print the gain
margin as well. The hd3 benches print HD2 to HD5 and the THD with HD3, and the band-edge bench
also prints the worse buffer's error (its input minus its output) and that error's third
harmonic. THD at 2 MHz misses its row at slow_cold only, where the second harmonic of the two
buffers, which sit at opposite ends of the swing with the offset, sets it. Three recorded
attempts (`doc/attempts/`) traded that corner against tt and slow_hot, and the row stands in
`signoff/pending` with its best figure. The same run catches the compensation fault through
pm_buffer, and the two distortion faults are listed misses (section 7).

The earlier circuits' HD3 against amplitude, HD3 at 3.0 V with and without the input offset, the
buffer's cascode margins, the crossings of the specification's ranges, the band-edge crossings and
HD3 against frequency, and the present circuits' full-power crossings, are recorded in
`doc/crossings.md`.

## 5 Running

Two commands serve the design. The first runs the channel's transient bench at typical and prints
its figures, and the second is the test command, which runs the pytest cases of the measurement
package and `signoff run` on each configuration in `signoff/`, all at once, and prints the output
of each as a whole when it ends.

```
make sim
make test
```

Both commands first make a Python virtual environment in `build/venv` from the pinned
`requirements.txt` (spicelib, numpy, scipy, pytest and what they need), so the machine needs only
a Python 3 with its venv module, and they run every Python step in it. `make test` also draws the
core (`make layout`), which needs Magic and KLayout's Python module (`$PYTHON_EXE`). The project
needs `signoff`, the sign-off command of this project's machines, with ngspice 45, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `.ci/run`
installs the Debian packages and runs the test command in a fresh clone.

The runs below are kept outside CI, and their results are recorded in `doc/design_review.rst` and
`doc/crossings.md`.

| Target | Run |
|---|---|
| `make dr1` | buffer input transconductance over 0.75 V to 2.25 V of common mode at the five corners |
| `make dr4` | startup at slow_cold with the mixer at vdd/2 + 0.3 V and a 100 ns supply ramp |
| `make hd3-sweep` | HD3 against amplitude at tt and slow_hot, HD3 at 3.0 V with and without the input offset, and `make hd3-frequency` |
| `make hd3-frequency` | HD3 against frequency from 100 kHz to 2 MHz at tt and slow_hot, from the band-edge deck |
| `make crossings-band` | the three loop benches and HD3 at 1 MHz at every crossing |
| `make crossings` | the shortest bench of each block at the crossings of supply, temperature, process, passives, mixer common mode and ibias |
| `make layout-png` | the picture of the core layout in `doc/` |
| `make plot-wake` | the wake picture of the datasheet, from a `wake_up` run at tt |
| `make plots` | the datasheet curves in `doc/plots/`, from the ac, noise, stb, step and hd3 benches and the model's sweeps |

## 6 Files

The files of the project are laid out as below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: elbamp_bias, elbamp_ota, elbamp_cmfb, elbamp_core, elbamp_buffer, elbamp_network |
| `spice/` | the top level `elbamp` and `elbamp_open`, the channel with its loops brought out for the stability benches |
| `layout/` | the Magic script of the core, the EXTBlock step for its GDS and the picture script |
| `benches/` | ngspice decks, one figure each, the mixer source, and the model's block decks in `benches/model/` |
| `elbamp/` | measurement package (gain, bandwidth, HD3, phase and gain margin, settling), the post-script entry point, the channel model and its bench |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked specification tables, the corners, the two configurations and the pending list |
| `review/` | the configurations of the runs outside CI (crossed corners, datasheet curves) and the HD3 analysis script |
| `doc/` | the datasheet with its plots and plot script, the model's description, the design review table, the crossings record, the notes on design failures and the layout picture |

## 7 Sign-off verdict

`signoff run signoff/elbamp.toml` ends with SIGNOFF OPEN (`.ci/run` of a fresh clone of commit
8884980, 27.8 minutes on 8 cores). Every row of the specification is met at its corners and the
locked tables equal the lock. Of the project's rows, THD at 2 MHz misses -60 dBc at slow_cold
(-58.8 dBc) and stands in
`signoff/pending` with three recorded attempts. Two planted faults are listed misses. The pending
list also holds the crossings of `make crossings-band` that miss a row, the common-mode error with
mismatch, the buffer's input gm flatness (up to 12.5 % against 10 % aimed at), and the stated
start of the loop benches at the mixer's common-mode crossing. Only
SIGNOFF PASS is signed off, so the channel is not signed off while they stand. The verdict holds
for the netlists that the configuration simulates, which are the extracted core and the
schematics of the bias block, the buffers and the network with estimated wire loads.

The run applies each planted fault of `tests/faults/` to a copy of the project and reruns its
row, which must fail. The buffer's Miller capacitor returned to vss fails pm_buffer, and the bias
block's mirror-gate clamp returned to ibias instead of vss fails pd_current (33.4 uA with en low
at fast_hot). The bias
block's mirror to the core entered 0.8 um wide (-82.9 dBc from the model, -83.3 dBc from the
transistors at tt) and its reference diode entered 80 um wide (-75.4 dBc from the model, -71.4 dBc
from the transistors) leave HD3 at 200 kHz inside the hd3_model limit, so neither fails it.
`signoff run signoff/elbamp_core.toml` judges the drawn core alone (DRC, LVS, the extracted
function at the five corners and the crossed-drains layout fault) and ends with SIGNOFF PASS.

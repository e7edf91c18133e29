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
outputs and holds them at vdd/2, and one 10 uA bench current biases every block.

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
| ibias | input | 10 uA reference current, sunk into the cell |

## 3 Results

The table gives each row of the specification with its limit, the figure at tt and the worst
figure over the five corners (tt at 3.3 V and 27 C, slow_cold and slow_hot at ss, 3.0 V, -40 C
and 85 C, fast_cold and fast_hot at ff, 3.6 V, -40 C and 85 C). Every figure is from the
schematic netlists, with estimated wire loads, in one run of `signoff run signoff/elbamp.toml` on
the circuits of commit 75dddf9. No block is drawn yet, so no figure comes from an extracted
layout, and the model rows have no figure because the model is not built.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| function_typical, transient gain at 100 kHz | 19.6 dB to 20.4 dB | 19.995 dB | 19.995 dB | tt |
| function, transient gain at 100 kHz | 19.6 dB to 20.4 dB | 19.995 dB | 19.993 dB | slow_hot |
| startup, worst of three starts | at most 50 us | 21.15 us | 21.16 us | fast_hot |
| gain at 100 kHz | 19.6 dB to 20.4 dB | 19.995 dB | 19.993 dB | slow_hot |
| bandwidth, -3 dB, 50 pF | at least 2 MHz | 4.07 MHz | 3.12 MHz | slow_hot |
| hd3, 200 kHz, 2 Vpp, 50 mV offset | at most -66 dBc | -104.1 dBc | -98.6 dBc | slow_hot |
| noise, 10 kHz to 2 MHz at 85 C | at most 35 uVrms | 22.5 uVrms | 23.3 uVrms | ss |
| pm_differential, 10 pF and 50 pF | at least 55 deg | 77.3 deg | 75.0 deg | fast_hot, 50 pF |
| pm_common_mode, 10 pF and 50 pF | at least 50 deg | 66.4 deg | 61.0 deg | fast_hot, 50 pF |
| pm_buffer, 10 pF and 50 pF | at least 50 deg | 69.7 deg | 64.0 deg | fast_hot, 50 pF |
| offset_sigma, 30 fixed seeds | at most 2 mV | 0.47 mV | | tt only |
| power at 3.3 V, 27 C | at most 15 mW | 8.68 mW | | tt only |
| hd3_typical (stretch) | at most -72 dBc | -104.1 dBc | | tt only |
| model_agreement, hd3_model, dynamic_range (stretch) | 2 dB, -66 dBc, 70 dB | not measured | | model not built |

The startup figure is the time from the start of the run, and its worst start is the one with
ibias applied 20 us after the supply. The open items stand in `signoff/pending`.

## 4 Running

Two commands serve the design. The first runs the channel's transient bench at typical and prints
its figures, and the second is the test command, which runs the pytest cases of the measurement
package and then `signoff run` on each configuration in `signoff/`.

```
make sim
make test
```

The project needs `signoff`, the sign-off command of this project's machines, with ngspice 45,
xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. The Python package `elbamp` reads the ngspice raw files with spicelib and
needs numpy and scipy. `.ci/run` installs these packages and runs the test command in a fresh
clone.

Two runs of the design review are kept outside CI. `make dr1` sweeps the buffer's input
transconductance over 0.75 V to 2.25 V of common mode at the five corners, and `make dr4` runs
the startup bench at slow_cold with the mixer common mode at vdd/2 + 0.3 V and a 100 ns supply
ramp. Their results are recorded in `doc/design_review.rst`.

## 5 Files

The files of the project are laid out as below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: elbamp_bias, elbamp_ota, elbamp_cmfb, elbamp_core, elbamp_buffer, elbamp_network |
| `spice/` | the top level `elbamp` and `elbamp_open`, the channel with its loops brought out for the stability benches |
| `benches/` | ngspice decks, one figure each, and the mixer source |
| `elbamp/` | measurement package (gain, bandwidth, HD3, phase margin, settling) and the post-script entry point |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | the locked specification table, its corners, the configuration and the pending list |
| `doc/` | the design review table and the notes on design failures |

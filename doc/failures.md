# elbamp design failures

Each failure met while the channel was built is kept here with its cause and its fix. Figures are
from the run named in each entry.

## 1 Project symbols missing from the core netlist

The first netlist of elbamp_core held `xota - elbamp_ota IS MISSING` and no subcircuit call, and
xschem exited with status 10. The kit's xschemrc sources helper files from `$PDK_ROOT/$PDK`, and
on this machine `PDK` names another kit, so the kit's file stopped with an error before the
project's own symbol folder was appended to the library path. The fix sets `env(PDK)` to
ihp-sg13g2 in `xschem/xschemrc` before the kit's file is sourced, and appends the symbol folder
from the working directory, because xschem does not give `[info script]` to a file read with
`--rcfile`. make stopped on the exit status but kept the partial netlist, which a second make
then took as up to date, so the Makefile now deletes the target of a failed rule.

## 2 OTA outputs at the rails, first channel run

In the first operating point of the channel (core with ideal unity-gain buffers, tt) both
outputs sat near 3.3 V, then at opposite rails with (outp - outn) of -3.29 V against a +50 mV
input. Two wiring faults in the first cut of elbamp_ota caused it. The 10 uA reference reached
no device, because the PMOS diode sat on an internal net and the iref port was left open, and
the drains of the input pair were crossed, so that inp drove the outn stage and the loop through
R2 was positive. The fix makes the diode's net the vbp port, which elbamp_core ties to iref, and
takes the drain of MPinp to drvp, so that outp rises with inp and the summing node fed from outp
closes a negative loop.

## 3 Buffer loop margin below 50 deg at the fast corners

The first cut of elbamp_buffer had 1.35 pF Miller capacitors with 2.1 kOhm nulling resistors and
gave 64 deg alone at tt on 50 pF. In place, pm_buffer read 51.6 deg at tt and 46.1 deg at
fast_cold and 46.7 deg at fast_hot on 50 pF (`signoff sim signoff/elbamp.toml stb_buffer`), below
the specification's 50 deg. The in-place return ratio carries the phase of the outer loops, and
the fast corners put the buffer's crossover at 33 MHz, close to the output pole on 50 pF. A
larger nulling resistor moved the left-half-plane zero down and raised the margin on 50 pF, but
on 10 pF at the cold corners it held the gain above 0 dB out to 130 MHz and the margin fell to
41 deg. The fix raises both Miller capacitors to 2.17 pF and keeps the 2.1 kOhm resistors, which
gives at least 64.0 deg at every corner and load, with the in-place crossover between 14.8 MHz
(slow_hot) and 25.3 MHz (fast_cold) on 50 pF.

## 4 Buffer gm peak at the pair handover

The plan's current switch moves the tail of the pair turning off into the other pair through a
1:3 mirror, which holds gm constant for square-law pairs. In the first sizing runs of the buffer
(scratch decks, not kept), with the pairs in moderate inversion, gm peaked 15 % to 19 % above its
mid value during each handover at tt, and 13 % to 23 % at the slow corners, where at 3.0 V the
two handovers overlap near 1.5 V. The fix moves the pairs near weak inversion (gm/Id near 21 for
the NMOS pair and 19 for the PMOS pair), where gm follows the tail current, and trims the moves
to 1:1.4 into the NMOS tail and 1:2 into the PMOS tail. `make dr1` now reads at most 9.2 %.

## 5 Startup run stopped at the cold corners

The first whole `signoff run` voided the startup bench at slow_cold and fast_cold with "Timestep
too small" at the ibias node, 5.3 us and 3.7 us into the 10 us supply ramp. The bench drove
ibias from an ideal current source into the bias diode alone, which leaves a node with no
capacitance while the diode turns on. The fix gives each ibias line 1 pF of pin and route
capacitance in the bench, and every start now runs at every corner.

## 6 hd3 operating point at fast_cold

In the same run the hd3 bench at fast_cold converged its operating point only by ngspice's
transient fallback, after gmin stepping failed at the bench's tolerances (reltol 1e-6, abstol
1e-14). The switch mirrors of the buffer that carry no current at the operating point leave
their nodes nearly open. The fix adds a 1 TOhm shunt to every node of the hd3 bench
(`rshunt=1e12`), after which gmin stepping converges. The buffer_gm bench carries the same shunt
for the same reason at 0.85 V to 0.9 V of input at slow_cold.

## 7 Core layout, DRC and LVS of the first drawings

The first drawings of elbamp_core (`make layout`, then `signoff run signoff/elbamp_core.toml
--only drc,lvs`) had 16 M2.b errors, where the kit's transistors with their gates joined on
metal2 bring full-height source and drain strips within 0.15 um of the gate bar. The script now
draws those strips at 90 % of the finger height. A metal3 wire that ended on a via2 at a resistor
head broke M3.c1, so the wire runs 0.35 um past the via. After the head vias of the resistor bank
were moved, LVS found 6 rppd in the layout against 7 in the schematic, because vref had lost its
via and two units merged into one series chain. vref is now tapped on the left head of RRbot.
Every later run of that configuration is DRC clean with an LVS match.

## 8 Buffer cascodes out of saturation at the fast hot corners

The review of the landed channel found MP7 and MP8 of the buffer with 0.14 V of Vsd against
0.20 V of Vdsat at fast_hot. The diode MPC (2/2 um) that biases the cascodes took 1.52 V of Vsg at
tt, so the mirror MP5 and MP6 had most of the headroom and the cascodes too little. At 4/2 um
(`benches/buffer_op.sp`, crossings record section 1) every margin is at least 0.094 V and the
open-loop gain at least 99.9 dB. vcp also biases the P switch of the input stage, which now acts
about 0.24 V higher, and HD3 at slow_hot moved from -98.5 dBc to -92.6 dBc, within the -66 dBc
row.

## 9 Slow supply ramp stopped at fast_cold

A late-ibias start after a 1 ms supply ramp at fast_cold stopped with "timestep too small" about
400 us into the run, in the ramp start as well as the late one. Between about 1.37 V and 1.48 V of
supply the channel runs a relaxation oscillation with a period near 4 us, and a 20 ns step fails
on one of its edges. ngspice names the first unconverged node of its list, which is an ibias pin,
so the ibias line looked guilty, but 0.5 pF to 10 pF on it and Norton or Thevenin sources failed
the same way. The startup bench now holds its step to 10 ns, and every start completes. The
oscillation lies below the 3.0 V supply range and stops before the supply reaches 1.5 V. With
that step the 1 ms run takes about 31 minutes, so `signoff sim` stopped it at the startup bench's
20-minute limit, and the review configuration runs the same deck as `startup_slow_ramp` with a
limit of 90 minutes (`make crossings`).

## 10 Current of a PWL source read as zero

The startup deck first read the ibias source's current as `@ibias_late[c]`, which ngspice 45
gives as 0 for a PWL current source, so the post saw no ibias step. It reads
`@ibias_late[current]` now, and the post fails a run whose written moment of the last stimulus
disagrees with the recorded supply and ibias.

## 11 Core fixture of the model latched high

The first core run of the channel model closed the OTA's loop for DC through inductors from each
output to the opposite input, with nothing else setting the inputs' common mode. Its operating
point at tt put both outputs and both inputs at 3.30 V, the latched state of design review DR4,
because the inputs followed the outputs up and the PMOS pair stopped. The fix closes the DC loop
through 30 kOhm and 3 kOhm resistors from the outputs and from a mid-supply source, the
channel's own ratio, so the inputs stay near 1.65 V whatever the outputs do. A 1 MH inductor in
series with each feedback resistor keeps the fixture off the OTA outputs above 10 Hz. The run then
gave 1.653 V at the outputs and 1.650 V at the inputs (`benches/model/core_ac.sp`, tt).

## 12 Model buffer check 4.5 dB off

With the buffer's omega_u taken from the open-loop gain at 1 MHz (the method of `buffer_gm`),
the model gave -87.5 dBc for one follower at 200 kHz on 50 pF, against -92.1 dBc from the
transistor transient of the same follower at tt, although the fundamental of the error agreed
within 0.2 %. The open-loop run misses the loads that the closed follower puts on its input
stage, which lower omega_u by up to 1.3 % near the upper pair handover (2.15 V to 2.3 V), where
the 2 Vpp swing with the offset ends. Reading omega_u from the quadrature part of the closed
follower's error at 1 MHz brought the model to -90.9 dBc, and reading it at the tone frequency
(200 kHz) to -92.06 dBc, 0.01 dB from the transistors. The model bench now uses the closed
follower at 200 kHz (`benches/model/buffer_input.sp`), which also halves the run, since one
instance replaces two.

## 13 Buffer row lost from the model's log

The `signoff run` of commit e5e460d fitted the buffer's omega_u and C_in to 230 rows of
`buffer_input.sp` instead of 231. ngspice wrote a gmin-stepping note to stderr in the middle of the
row at 1.09 V, both streams went to one log, and the split line no longer matched. The bench only
asked for at least 200 rows, so the fit ran across the gap. The bench now keeps stderr in its own
file and fails on any gap in the 10 mV grid of rows. The rerun of the `model` bench at tt on commit
c0719d7 read all 231 rows and gave -105.423 dBc against -105.421 dBc, with model_agreement at
1.017 dB against 1.018 dB.

## 14 Common-mode margin at fast_hot with the doubled tail

With the first-stage tail raised from 80 uA to 160 uA and the CMFB-steered load left at 24 uA a
side, the common-mode loop crossed at 3.36 MHz instead of 2.76 MHz and kept only 51.4 deg at
fast_hot on 50 pF (schematic run, limit 50 deg). The path that raised the crossover was not
traced. The fix moves the side current into the fixed loads (MNfixp and MNfixn 160/4 um) and
cuts the steered share to 16 uA (MNcmp and MNcmn 40/4 um), which gives 70.6 deg there.

## 15 Stale netlist after a scratch copy

A scratch script copied a size variant over `build/elbamp_core.spice`, which was then newer than
the schematic, so `make netlists` kept it after the schematic was edited and the first full run
of the new first stage simulated the old one. The run was stopped and repeated. Scratch variants
are now written to their own folders, and a target touched by hand is removed before make.

## 16 Model noise 1.35 dB above the transistors

The model took R1's noise current with the pin driven from zero impedance and injected all of it
into the summing node, but with the mixer's 1 kOhm source only R1/(R1 + Rs) = 0.75 of that
current reaches the virtual ground and the rest returns through the source. R1 is the largest
noise source of the channel, so the model read 17.4 uVrms against 14.9 uVrms with a noiseless
source (tt). The network run now reads the short-circuit noise currents of R1 and R2 at their
held terminals and the model places each one across its own resistor, and the source makes its
own 4kTR noise. The model then reads within 0.07 dB of a `.noise` run of the same netlists.

## 17 Model noise at 85 C read 162 uVrms

In a development run the 85 C repeat of the noise block runs also replaced the source resistance
of the corner, so the signal gain of the model moved and the tone landed in the noise band. Only
the noise densities are now taken from the 85 C runs.

## 18 Model noise figure moved with the seed

The band noise of the model moved by -0.19 dB to +0.12 dB over four seeds, because the cross
terms of independent random-phase sources do not cancel in one record. The sources now share one
set of random phases, each turned apart bin by bin, so the cross terms cancel and the figure does
not depend on the seed.

## 19 A model test that compared nothing

A new noise test passed whatever the model did, because `pytest.approx` keeps a default absolute
tolerance of 1e-12, larger than the noise powers it compared. The test now compares a ratio.

## 20 Common-mode loop bench without an operating point at a crossing

At slow_cold with the mixer's common mode 0.3 V above vdd/2 and 10 pF loads, the operating point
of `benches/stb_common_mode.sp` failed through dynamic and true gmin stepping and source stepping
("trouble with node ibias", then a singular matrix at the buffer's zn node), while the same case
on 50 pF and the other loop benches converged (`make crossings-band`). The buffer's idle switch
mirrors leave nodes nearly open, as in the hd3 bench at fast_cold. The deck now sets the same
1 TOhm shunt as the hd3 bench, and the case converges with 80.2 deg.

## 21 Model HD3 14 dB below the transistors after the first stage was made linear

With the OTA's tail doubled, the model read -121.5 dBc at the hd3 row's condition at tt against
-107.5 dBc from the transistors (model_agreement 14.2 dB, limit 2 dB), because two larger parts
cancelled in the model near 2 Vpp and the transistors kept a part that the model lacked. Runs with
ideal followers in place of the buffers (transistors -109.1 dBc, model -126.7 dBc) placed it in the
OTA, and a sweep of the second stages' output current with their gates held found it: the output
conductance of MN2 and MP2 rises by about 10 % over the 0.5 V offset plus swing, which gives about
26 nA at the third harmonic, hidden before under the pair's distortion. The model now takes the
second stages' output current and gm2 against the output level from a block run
(`benches/model/core_output.sp`), and reads -107.4 dBc (0.13 dB).

## 22 Fitted second-stage gm twice the real one

The three-node fit of the OTA half circuit gives a gm2 of 3.02 mS where the held second stage has
1.45 mS, because the fit sets the internal node at another scale while the product of gm2 and
that node's voltage still matches. The model therefore takes only the ratio gm2(o) / gm2(0) from
the block run and never its absolute value.

## 23 Buffer output stage lost its rest current

The first widening of the buffer scaled the whole summing circuit by five, the top and bottom
mirrors included, so the floating current source ran at about 120 uA, off the current density of
the class-AB bias stack. The class-AB control then sat at a higher Vsg and the output stage rested
at 719 uA instead of 854 uA (tt, schematic). The mirrors MP5, MP6, MN5 and MN6 are now nine units
of the stack's own devices, sized for the floating current plus the pair's share, and the output
rests at 881 uA.

## 24 Band-edge HD3 below the least swing

A first HD3 run at 2 MHz with the source of the 200 kHz bench gave less than 2.0 Vpp at the slow
corners, because the closed-loop gain falls towards the band edge, and the hd3 post refused the
run. `benches/hd3_band.sp` therefore reads the output swing in a first run of one period and
scales the source to 2.05 Vpp before the record is made.

## 25 Buffer pairs in stronger inversion at the former crossover

The first attempt at the 2 MHz distortion lowered the buffer's Miller capacitance to 1.2 pF and
narrowed the pairs to 10/1 um (N) and 30/1 um (P), so that each pair ran at a lower gm/Id for the
same crossover. The error's third harmonic stayed at 1.2 mV to 1.5 mV (single-buffer scratch deck
at tt), because in stronger inversion gm follows the square root of the tail, the 1:1.4 and 1:2
moves no longer hold gm, and gm varied from -11 % to +5 % over the swing. HD2 of the error rose
to 4.4 mV at slow_hot. The pairs were kept near weak inversion and the tails were raised instead
(note 27).

## 26 Buffer pairs widened twice

Pairs of twice the width, deeper in weak inversion for a flatter gm, left pm_buffer at 47.6 deg at
fast_hot on 50 pF, from the extra gm and gate capacitance (stb_buffer, schematic buffer). The
widths were kept at 80/1 um and 240/1 um.

## 27 N switch moved by the cascode bias

Raising the N cascode bias (MNC at 1/8 um) moved the N switch's turn-over as wanted and lowered
the buffer's harmonic error, but left MN7 and MN8 with 0.07 V of drain-source voltage at fast_hot.
Each switch now has its own gate bias, vsn from MPS4 into MNW and vsp from MNS3 into MPW, and the
cascodes keep vcn and vcp.

## 28 Buffer output devices widened for their gm/Id

Output devices 1.5 times wider rested at 1.11 mA instead of the expected 0.86 mA, because the rest
current did not follow the ratio of MNO to MNA1, and trimming MNA1 back moved the floating source
off its current density (the mode of note 23). The output devices were kept.

## 29 Buffer bias branches halved with MNB

With MNB halved together with the other bias branches at 5 uA, a 7 mV shift of vbn moved the
output stage's rest current by 30 uA. MPS1 and MNB stay at 10 uA, and the other branches run at
5 uA.

## 30 CMFB mirror set the output common mode 36 mV high

With the 50 mV offset the outputs' common mode sat 36.5 mV above vdd/2 at tt (`cm_error`,
extracted core). The operating point showed the cause. MPfix runs at 2.53 V of drain-source
voltage against 0.75 V on the MPref diode and carries 2.1 % more, so the fixed loads sink 69.5 uA a
side and leave 15.7 uA to the steered loads, while the 1:1.6 mirror from MNsense gave 17.0 uA at
balance. The error amplifier's 16 uS a side, times 1.6, turns that 1.3 uA into about 50 mV. MNsense
and MNref are now 26.5 um, a 1:1.51 mirror that gives 16.0 uA at balance, and the error is at most
7.0 mV at the five corners.

## 31 CMFB degeneration lowered

RDeg cut from 155 um to 60 um raised the CMFB's gain and brought the slow_cold case with the mixer
0.3 V high to 21 mV, but pm_common_mode fell to 50.8 deg at fast_hot on 50 pF (crossover 3.55 MHz),
because the common-mode loop already turns through 180 deg near 8.7 MHz at the vcmn mirror pole.
At 116 um it cost 12 deg for 4 mV. RDeg stays at 155 um.

## 32 Smaller OTA Miller capacitor with the former nulling resistor

CCp and CCn cut from 41 um to 37 um square, for loop gain at 2 MHz, with RZp and RZn left at
1 kOhm, left pm_differential at 58.1 deg at fast_hot on 50 pF. RZp and RZn are now 15 um long
(about 2 kOhm), which puts the left-half-plane zero near 60 MHz and gives 63.2 deg back.

## 33 Model bench stopped by a new post option

The first model run after the hd3 post gained its buffer-error option stopped with an
AttributeError, because the model bench calls the post's hd3 function with its own argument set,
which has no such option. The model bench now sets the option off in its own argument set, and
the model bench ran again (`signoff sim signoff/elbamp.toml model --corner tt`).

## 34 THD at 2 MHz at slow_cold set by the buffers' second harmonic

With the 1.5 times tails and the smaller OTA Miller capacitor the channel met HD3 at 2 MHz at every
corner, but THD at slow_cold read -58.9 dBc with HD2 at -60.6 dBc (`hd3_band`, commit 7d03e29).
The 50 mV offset places one buffer's swing about vdd/2 + 0.25 V and the other's about vdd/2 -
0.25 V, so each crosses a different pair's handover and the even orders do not cancel. Four
moves of the switch biases on copies of the buffer traded slow_cold against tt and slow_hot
(design review, section 2.7), so no move was kept and the row stands pending with its attempts.

## 35 Buffer margins at the crossings after the tails were raised

The crossover of the buffer loop rose about 30 % with the tails, and the crossings of
`make crossings-band` (commands run side by side on commit fd4a048) found pm_buffer at 49.7 deg at
ff, 3.0 V, 85 C and 49.4 deg at slow_hot with bcs passives, both on 50 pF. A longer nulling
resistor trades that against the gain margin on 10 pF. At Rz 10 um the ff, 3.0 V case reads
50.5 deg but fast_cold with wcs passives reads 9.6 dB of gain margin. At 10.5 um pm_buffer is
52.1 deg at fast_hot and the gain margin 10.8 dB at fast_cold. Rz stays at 9.5 um, with which
every corner meets both rows, and the two crossings stand in the pending list.

## 36 Buffer input gm not flat over the swing with the 1:1.6 tail moves

`make dr1` on commit 93e096f (buffer schematic alone) reads the input gm 9.4 % to 12.5 % from its
value at 1.5 V over 0.75 V to 2.25 V, against the aim of 10 % at every corner. Below about 1.3 V
only the P pair runs, on its tail and the N tail moved 1:1.6 into it, and its gm/Id is lower than
the N pair's, so its gm is 9 % to 12 % below that of both pairs (crossings record, section 9).
A copy of the buffer with the former 1:1.4 move into the N tail and 1:2 into the P tail (MNM3
35/1 um, MPM3 50/1 um) reads 6.9 %, 15.0 %, 5.7 %, 8.3 % and 5.6 % at tt, slow_cold, slow_hot,
fast_cold and fast_hot, because the bump of the N switch's handover at 1.5 V rises with the
larger P move. In `hd3_band` at 2 MHz, 2.05 Vpp, 50 mV offset and 50 pF (scratch run in a
worktree of the same commit) HD3 falls to -76.3 dBc, -69.6 dBc and -74.5 dBc at tt, slow_cold
and slow_hot (from -69.9 dBc, -73.6 dBc and -72.4 dBc), but HD2 rises to -57.6 dBc at slow_hot
and the THD reads -63.1 dBc, -56.8 dBc and -57.1 dBc (from -60.8 dBc, -58.9 dBc and -61.7 dBc in the design review, section 2.7),
which would fail thd_band at slow_hot as well. The 1:1.6 moves stay, and the gm flatness stands
in the pending list.

## 37 Model block run without an operating point at slow_hot

`make plots` on commit 147464e stopped in the `model_sweep` bench at slow_hot: the operating point
of `benches/model/core_ac.sp` (the core alone, its loop closed for DC through resistors and
inductors) failed in gmin stepping, source stepping and the transient operating point, with
ngspice naming the node ibias. The same deck ran at tt, and no row runs the model bench at
slow_hot, so CI did not see it. A `.nodeset` of the OTA outputs, the summing nodes and the sense
inputs at vdd/2 gives the operating point at slow_hot, and at tt the gain, impedance and noise
records agree within 2e-9 with and without it.

## 38 Buffer class-AB gates left floating in power-down

The first power-down cut clamped each buffer's output gates (gp to vdd, gn to vss) and its bias
diodes, and `power_down` at tt (schematics, worktree of commit 289e64d) read 74 uA from vdd with
en low. The floating current sources MP9, MN9, MP10 and MN10 take their gates from the class-AB
bias stacks vabp and vabn, which float once their mirrors are off. vabp drifted low enough for
MP10 to conduct from the clamped gp into the clamped gn, so the two clamps fought through it,
about 37 uA a buffer (gp read 3.19 V and gn 0.06 V). Two more clamps hold vabp at vdd and vabn at
vss with en low, and the same run reads 4.6 nA at tt and 23.5 nA at fast_hot.

====================
elbamp design review
====================

The plan of the channel was reviewed against the specification before any design work, by reading
and hand calculation only, and its findings are DR1 to DR7. The channel as first built was then
reviewed in the same way, from its netlists, operating points and sign-off raw files at every corner
and at the crossings, with runs outside CI, and those findings are RV1 to RV8. The channel signed
off with the core drawn was reviewed once more, with runs outside CI at the band edge, on the buffer
loop and on the model's noise, and those findings are RV9 to RV16. The band-edge landing was
reviewed with runs at 2 MHz and its internal nodes saved, and those findings are RV17 to RV23.
The power-down mode was checked with its own benches while it was built, and the failing cases
met then are PD1 to PD3. Each finding is a failing case
that the review could show. The status of the DR findings is from the schematic netlists of commit
75dddf9 with estimated wire loads, and each RV status that rests on a run names it in section 2.

1 Findings
==========

The findings, with the severity, the fix now in the design, the test or run that covers each one
and its status, are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - The buffer input pairs hand over inside the output swing, so the buffer gm halves over
       part of every cycle and HD3 reaches about -65 dBc at slow_hot
     - serious
     - Constant-gm input stage, the tail of the pair turning off moved into the other pair, gm
       within 10 % from 0.75 V to 2.25 V. Stability measured at 0 and +-150 mV at the pins
     - ``make dr1`` (gm_in sweep at the five corners), the hd3 row at every corner, the three pm
       rows at three DC points
     - Met on the schematic. gm within 9.3 % at every corner (section 2.1), HD3 at most
       -98.6 dBc, every pm row met. The hd3 run at 3.0 V and tt reads -95.7 dBc with the
       offset and -98.0 dBc without it (RV8, crossings record, section 3). On the full-power
       buffer of RV17 (commit 93e096f) the gm departs 9.4 % to 12.5 %, and the hd3 run at 3.0 V
       reads -104.9 dBc and -106.8 dBc (crossings record, section 9); the gm flatness stands
       pending (failure note 36)
   * - DR2
     - Opening only the wire from out to inn leaves the outer loops closed around the buffer, so
       the margin read there means nothing
     - serious
     - The buffer loop is opened at the buffer output ahead of its split to inn, R2, the sense
       divider and the load (elbamp_open), and the buffer alone is designed for 20 MHz and
       65 deg at slow_hot on 50 pF
     - stb_buffer bench and the pm_buffer row, both loads, three DC points, both sides
     - Met on the schematic. pm_buffer at least 64.0 deg (fast_hot, 50 pF). The in-place
       crossover at slow_hot is 14.8 MHz, below the plan's 20 MHz, because the Miller
       capacitors were raised for the fast corners (failure note 3). The output stage idles at
       0.85 mA at tt against the plan's 0.75 mA, with 1.0 mA for the whole buffer as planned,
       from an operating point of one buffer in unity gain at 1.65 V (scratch deck, not kept)
   * - DR3
     - A model built from DC sweeps of the forward path reads about -55 dBc and misses the
       Miller-current error that sets HD3 at 200 kHz
     - serious
     - Each nonlinearity is taken where it acts (Miller stages as gm(v) charging their
       capacitor, the buffer input stage from a common-mode sweep) and the model first matches
       a one-buffer transient
     - The model bench, the model_agreement and hd3_model rows and the planted distortion fault
     - Fixed. The model takes each nonlinearity from a block run where it acts. It matches one
       follower at 200 kHz within 0.01 dB, and the channel at 2.05 Vpp and tt within 1.02 dB.
       The bias-mirror fault moves its HD3 to -59.8 dBc (channel model description,
       sections 2 and 3)
   * - DR4
     - At slow_cold with the mixer at vdd/2 + 0.3 V, or with both outputs high, the input pair
       leaves its range and the channel can hold a wrong stable state
     - serious
     - Input pair in its own n-well tied to its common source, tail saturating near 0.14 V, the
       CMFB steers 60 % of the first-stage load. Worst of three starts
     - startup bench and row at every corner, and ``make dr4`` (slow_cold, mixer at
       vdd/2 + 0.3 V, 100 ns ramp)
     - Met on the schematic. Every start settles at every corner, and in the ``make dr4`` runs
       (section 2.2)
   * - DR5
     - The kit's hv PMOS gives gm1 of at most 0.72 mS at 40 uA, not 0.8 mS
     - minor
     - Bandwidth and noise budgets restated per corner. The pair current is kept
     - noise and bandwidth rows at every corner
     - Met on the schematic. Noise at most 23.3 uVrms, bandwidth at least 3.12 MHz (slow_hot)
   * - DR6
     - The mixer's 1 kOhm source resistance was left out of the loop gain and offset lines, and
       an ideal resistor moves the pin offset with the corner
     - minor
     - The bench source resistor is an rppd of the R1 unit's width. Every post script that reads
       the pins fails the run outside 49.5 mV to 50.5 mV, and the hd3 run below 2.0 Vpp
     - The post scripts of tran, ac, hd3 and startup, and their pytest cases
     - Met. The pins carry 50.05 mV to 50.15 mV at every corner
   * - DR7
     - The loop gain used for HD3 was taken at the fundamental instead of the third harmonic
     - minor
     - HD3 budget restated at 600 kHz, and the numerical floor shown by the hd3 bench at one
       tenth of the amplitude
     - The hd3 row and the floor run
     - The hd3 row is met. The floor run at 0.2 Vpp reads -134.7 dBc at tt and falls by more
       than a cubic law below 0.8 Vpp, so the bench's floor lies below that (crossings record,
       section 2)
   * - RV1
     - On a machine with no Python packages installed, ``make sim`` stops because spicelib is
       missing. Only ``.ci/run`` installed the packages, so the two commands of the README did
       not set the project up
     - serious for users
     - ``make sim`` and ``make test`` build a virtual environment under ``build/`` from the
       pinned ``requirements.txt``
     - The README's commands run on a fresh machine with a bare Python and an empty HOME
     - Fixed. ``.ci/run`` installs only Debian packages and runs ``make netlists venv`` and
       ``make test`` in a fresh clone with an empty HOME
   * - RV2
     - The specification names ``doc/design_review.rst``, but the table was kept in Markdown
       under another name
     - minor
     - The table is kept in reStructuredText under the specified name, and the README points
       to it
     - This file
     - Fixed
   * - RV3
     - The stb post judged only the first unity crossing of each return ratio, so a loop whose
       \|T\| rises above 1 again could hide a worse margin. The buffer loop on 10 pF at the cold
       corners has 6.3 dB to 7.5 dB of gain margin near 180 MHz to 200 MHz, which layout
       capacitance at gp and gn reduces
     - minor
     - The post judges every frequency where \|T\| passes through 1, either way, and a sweep
       that ends with \|T\| above 1 fails. It prints the least gain margin of all files as
       gm_db, a figure with no row, or a note where no phase crossing of -180 deg lies below
       unity gain
     - pytest cases with three unity crossings (worst first and worst last), with no phase
       crossing and with a known gain margin, the stb runs of section 2.3, and the same runs
       with the buffer extracted
     - Every return ratio crosses unity once. gm_db at least 7.61 dB (slow_cold, 10 pF) with
       the core extracted (section 2.3), and 5.5 dB at ff, 3.6 V, -40 C with wcs passives on
       10 pF among the crossings (crossings record, section 4). The runs with the buffer
       extracted are open until the buffer is drawn
   * - RV4
     - At tt, HD3 reads -120 dBc at one tenth of the amplitude but about the same at 1 Vpp as at
       2 Vpp, and rises again towards 3 Vpp. A third-order term alone would move it 12 dB for
       each doubling, so a piecewise mechanism (the buffer's pair handover or the class-AB
       crossover) sets the figure near full scale, and a polynomial model would not reproduce it
     - minor
     - HD3 against amplitude at tt and slow_hot is recorded, with the mechanism named, before
       the model is fitted
     - The recorded sweep and the model's agreement at two amplitudes
     - Fixed. HD3 near full scale is set by the buffers' input-pair handover: each buffer's
       error is its Miller current over an input gm that rises by up to 7 % at the pair
       handover, so its harmonics follow where the swing ends against the gm peaks. Below
       2 Vpp the channel HD3 equals the error read at the OTA outputs times one loop factor
       within 1.6 dB (``make hd3-sweep``, crossings record, section 2). A smaller smooth
       remainder comes from the core and was not isolated
   * - RV5
     - MP7 and MP8 of the buffer have a Vsd of 0.14 V against a Vdsat of 0.20 V at fast_hot
       (0.11 V at ff, 3.0 V and 85 C), because the MPC diode takes about 0.85 V of overdrive.
       The buffer's open-loop DC gain falls from 101 dB at tt to 89 dB at ff and 85 C
     - minor
     - MPC is resized (W/L near 4, or less current) so that MP5 and MP6 share the headroom with
       MP7 and MP8
     - An operating-point check of the buffer at the fast hot corners and the crossings
     - Fixed. MPC is 4/2 um. Vsd - Vdsat of MP7 and MP8 is at least 0.094 V (ff, 3.0 V,
       85 C) and of MP5 and MP6 at least 0.127 V (slow_cold), and the open-loop gain is at
       least 99.9 dB. No row is lost, and HD3 at slow_hot moves from -98.5 dBc to -92.6 dBc
       (crossings record, section 1)
   * - RV6
     - The late start applied ibias 20 us into the run and settling was counted from t = 0, so
       the worst start read 21.15 us while the channel settles in about 1.2 us. A start three
       times slower would still have met the 50 us row
     - minor, bench
     - Each start is counted from the moment its last stimulus (supply or ibias) is complete.
       The deck writes that moment into each raw file as the vector ready, and the post fails
       the run where it is missing or disagrees with the recorded supply and ibias. The late
       start's ibias rises over 1 us, ibias_delay (10 us) after the supply ramp ends, and the
       run lasts 79 us past it
     - The startup row, pytest cases in which counting from t = 0 and from the stimulus pick
       different starts, and ``make dr4``
     - Fixed. startup 0.91 us at tt, and 0.92 us in the ``make dr4`` run (section 2.2)
   * - RV7
     - A late-ibias start after a 1 ms supply ramp at ff, 3.6 V and -40 C stopped with
       "timestep too small" at the ibias node in a deck outside the project, so that start was
       unproven
     - minor
     - The startup bench holds its time step to 10 ns, which carries the run through a
       relaxation oscillation of the channel between about 1.37 V and 1.48 V of supply at that
       corner
     - The run ``late_ibias_1ms`` of ``make crossings``, with the bench entry
       ``startup_slow_ramp`` of the review configuration (sections 2.4 and the crossings record,
       section 4)
     - Fixed. Every start settles, the late start 0.12 us after its ibias is complete. The run
       takes about 31 minutes, longer than the sign-off entry's 20-minute limit, so the review
       configuration gives the same deck a limit of 90 minutes
   * - RV8
     - The table lists the hd3 run at tt and 3.0 V, with the offset at 0 and at 50 mV, as
       covering DR1, but that run was not made
     - minor
     - The run is made and recorded
     - The recorded run
     - Fixed. At tt and 3.0 V, HD3 is -95.7 dBc with 50 mV of offset and -98.0 dBc without it
       (crossings record, section 3)
   * - RV9
     - At 2 Vpp with 50 mV of offset on 50 pF, HD3 was -67.8 dBc at 1 MHz at tt and -66.9 dBc
       at slow_hot, and -49.3 dBc at 2 MHz at tt. The OTA's input pair (400/1 um at 40 uA a
       side) carried the Miller current with a differential input of about Vout f / GBW, and
       the 200 kHz row could not see it
     - serious
     - First-stage tail doubled to 160 uA with the pair kept at 400/1 um (gm/Id 13 instead of
       18), so the Miller current is a smaller share of the tail and the loop crosses over near
       7.5 MHz instead of 5 MHz. Source degeneration was weighed by hand and not taken, because
       its noise and the split wells cost more than the larger tail (section 2.5)
     - Project rows hd3_band (1 MHz, every corner) and hd3_band_edge (2 MHz, stretch), THD
       printed beside HD3, ``make crossings-band`` and ``make hd3-frequency``
     - hd3_band met at the five corners: at most -71.1 dBc (fast_hot). It misses at three
       crossings, -65.40 dBc at slow_hot and -65.85 dBc at tt with 8 uA of ibias and -65.98 dBc
       at ff, 3.6 V, 85 C with wcs passives, which are open (crossings record, section 6).
       hd3_band_edge missed: -48.5 dBc at slow_hot, -51.6 dBc at tt (stretch). With ideal
       followers the OTA alone reads -85 dBc or better at 1 MHz at every corner, so the buffers
       set the 1 MHz figure
   * - RV10
     - The buffer's nulling resistors (2.1 kOhm) cancelled the 50 pF output pole and left the
       return ratio flat on 10 pF, with 5.5 dB of gain margin near 190 MHz at ff, 3.6 V, -40 C
       with wcs passives
     - serious
     - Rz 8.5 um (about 1.1 kOhm) with Cc 40 x 40 um (2.41 pF), which lowers the plateau of the
       return ratio above the zero
     - Project row gm_buffer (10 pF and 50 pF, every corner), the pm_buffer row, and
       ``make crossings-band``
     - gm_buffer met: at least 14.3 dB (slow_cold, 10 pF). pm_buffer at least 54.3 deg
       (fast_hot, 50 pF) against 65.2 deg before, of which about 6 deg go to the faster outer
       loops of RV9. The crossings are in the crossings record, section 6
   * - RV11
     - The model's input noise was 17 % above the transistors' with a noiseless source, the
       source made no noise, and the dynamic range was given at 27 C only
     - serious
     - R1's and R2's noise currents are placed across their own resistors (R1's was injected
       whole into the summing node, which ignores the share that returns through the 1 kOhm
       source), the source makes 4kTR at the run's temperature, and the noise runs are repeated
       at 85 C
     - Project row model_noise (noise_error_db at most 0.5 dB at tt), dr_27c_db and dr_85c_db,
       and the stretch row on the lower of the two
     - Fixed. noise_error_db 0.05 dB, dynamic range 73.2 dB at 27 C and 72.3 dB at 85 C
   * - RV12
     - The buffer's omega_u was read at the tone that agreed best and served every tone, and the
       agreement was judged only at 2.05 Vpp, where the buffers' share passes through a null
     - minor
     - The follower's complex error is read at each tone that the model runs, and the agreement
       is printed also at 1.3 Vpp
     - The model bench's hd3_error_1v3_db
     - Fixed. At 1.3 Vpp the model is within 0.21 dB and at 2.05 Vpp within 0.13 dB, after the
       second stages' output terms were added (section 2.6)
   * - RV13
     - The model does not follow the buffer's class-AB bias or its ringing
     - minor
     - Written in the model description and the datasheet, with the runs that show it
     - Channel model description, section on its limits
     - Fixed (document)
   * - RV14
     - The datasheet said every corner had typical passives
     - minor, document
     - Operating conditions corrected: wcs passives at the slow corners, bcs at the fast ones
     - The datasheet, section 3
     - Fixed
   * - RV15
     - The input pair's own well is not in the capacitance-only extraction
     - minor
     - A hand estimate and one run with it added at tt
     - The run of section 2.5
     - Recorded. About 0.24 pF at 0 V (125 fF at the bias) moves HD3 at 1 MHz by 0.01 dB and
       pm_common_mode by 0.4 deg at tt and 0.5 deg at fast_hot, and leaves pm_differential
       unchanged
   * - RV16
     - At slow_cold the buffer's output ramped at 3.1 V/us near the top of its swing, where
       2 Vpp at 2 MHz needs 6.3 V/us. MP8 cuts off in a slew and only the 14 uA to 16 uA of the
       floating source is left to charge both Miller capacitors
     - serious
     - The summing circuit and the class-AB control five times wider, so that the summing
       bias exceeds the largest tail, with its mirrors at nine units so that the output stage
       keeps its rest current
     - Project row slew (at least 9.4 V/us, every corner, channel and one buffer, rising and
       falling, near both ends of the swing)
     - slew met: at least 9.81 V/us (slow_hot, one buffer falling from the upper end). The
       buffer's supply current rises from 1.00 mA to 1.16 mA at tt
   * - RV17
     - At 2 MHz, 2.05 Vpp, 50 mV offset and 50 pF the channel read -51.6 dBc at tt and
       -48.5 dBc at slow_hot. Each buffer's Miller capacitors take 31 uA against input tails
       of 25 uA, and with ideal followers the OTA alone had 0.2 dB of margin at slow_hot
     - serious
     - Buffer tails 1.5 times (37.5 uA) with the pairs near weak inversion, so the in-place
       crossover rises about 30 %, moves of 1:1.6 on their own switch biases, Rz 9.5 um, output
       rest current 831 uA. OTA Miller capacitors 37 um with Rz about 2 kOhm
     - Project rows hd3_band_edge (2 MHz, gating) and thd_band (1 MHz and 2 MHz), every corner
     - hd3_band_edge met at the five corners, worst -69.9 dBc at tt. thd_band met except 2 MHz
       at slow_cold, -58.9 dBc, which stands pending with its attempts (section 2.7). The input
       gm departs up to 12.5 % over the swing (``make dr1``), above the 10 % aimed at, and stands
       pending (failure note 36)
   * - RV18
     - The slew row is read from steps and does not see the handover that a 2 MHz sine crosses
     - minor
     - The 2 MHz run prints the worst buffer's error and its third harmonic against the output
     - ``buffer_error_mv`` and ``buffer_error_h3_dbc`` of the hd3_band bench at every corner
     - Printed, with no row (section 2.7)
   * - RV19
     - The outputs' common mode sat 36.5 mV above vdd/2 at tt, up to 60 mV at slow_cold with
       the mixer 0.3 V high, 86 mV on one mismatch seed
     - minor
     - MNsense and MNref 26.5 um, a 1:1.51 mirror that steers what the tail leaves after the
       fixed loads at balance (failure note 30)
     - Project row cm_error (at most 20 mV, every corner, final value of a transient)
     - Met at the five corners without mismatch. With mismatch it exceeds 20 mV on many
       samples at tt, set by MPfix and MNfix, which stands open (section 2.7)
   * - RV20
     - The note beside MNsense gave a 1:2.4 mirror where the netlist has 1:1.6
     - minor
     - Note corrected to the new 1:1.51
     - Reading of the CMFB schematic
     - Fixed
   * - RV21
     - The model's description quotes a former 1 MHz figure and omits its band-edge miss
     - minor
     - The model's buffer from its input stage's large-signal curve, biased as in the channel
     - Project row model_band, in the later model work
     - Open
   * - RV22
     - A planted case that the model did not catch (class-AB bias slip) was dropped
     - minor
     - Kept as a patch with a listed miss
     - The fault list, in the later model work
     - Open
   * - RV23
     - Operating points at the mixer's common-mode crossing fall back to a transient one
     - minor
     - A stated start for each bench that falls back
     - The crossings record
     - Open. The three loop benches fall back at their zero-offset point with the mixer 0.3 V
       high, and three stated starts did not remove it (section 2.7)
   * - PD1
     - With en low the buffers' class-AB gates vabp and vabn floated, and MP10 conducted from
       the clamped gp into the clamped gn: 74 uA from vdd at tt
     - serious
     - Clamps hold vabp at vdd and vabn at vss with en low (failure note 38)
     - Project row pd_current (at most 1 uA, every corner)
     - Met, at most 22.6 nA (fast_hot), extracted core
   * - PD2
     - The long wake starts from the operating point with en low, which on the extracted core
       failed gmin and source stepping and fell back to a transient one at four corners
     - minor
     - A 1 TOhm shunt on every node of the wake bench gives the floating nodes a DC path
     - Project row wake_up, its run logs read for a transient operating point
     - Met, at most 1.56 us (slow_hot), with the operating point found by gmin stepping at
       every corner
   * - PD3
     - A slip in a power-down clamp leaves the channel's rows with en high as they were, so
       only a power-down bench can see it
     - minor
     - Planted fault: the bias block's mirror-gate clamp returned to ibias instead of vss
     - Fault bias_clamp_to_ibias on pd_current
     - 32.8 uA at tt on the schematics; caught in the sign-off run

2 Runs
======

2.1 DR1, buffer input transconductance
--------------------------------------

``make dr1`` runs ``benches/buffer_gm.sp`` on one buffer in unity gain with 50 pF. The loop is
closed for DC through an inductor, and gm is read from the open-loop gain at 1 MHz against the
typical Miller capacitance, at 31 input levels from 0.75 V to 2.25 V. The deviation is the
largest departure from the value at 1.5 V. The table gives the figures of the schematic run of
commit 75dddf9.

=========  ============  ==========  =============  =========
Corner     gm at 1.5 V   Least gm    Greatest gm    Deviation
=========  ============  ==========  =============  =========
tt         0.494 mS      0.489 mS    0.527 mS       6.6 %
slow_cold  0.538 mS      0.495 mS    0.569 mS       7.9 %
slow_hot   0.393 mS      0.378 mS    0.404 mS       3.9 %
fast_cold  0.681 mS      0.666 mS    0.724 mS       6.4 %
fast_hot   0.480 mS      0.477 mS    0.524 mS       9.2 %
=========  ============  ==========  =============  =========

The plan's 1:3 tail move assumes square-law pairs. The pairs run near weak inversion here, where
gm follows the tail current, so the moves are 1:1.4 into the NMOS tail and 1:2 into the PMOS
tail (failure note 4). The largest deviation, at fast_hot, comes from the PMOS switch starting to
act near 2.25 V at 3.6 V.

2.2 DR4, start-up at the mixer common-mode crossing
---------------------------------------------------

``make dr4`` runs the startup bench at slow_cold (ss, 3.0 V, -40 C) with the mixer common mode
at vdd/2 + 0.3 V and a 100 ns supply ramp. The first table gives each start of the schematic run
of commit 75dddf9, in which settling was counted from the start of the run and ibias reached the
late start 20 us after the supply, to within 5 mV of the final differential and common-mode
output.

=====================================  ==========  ===================  =========================  ==========
Start                                  Settled at  Final (outp - outn)  Final output common mode   Pin offset
=====================================  ==========  ===================  =========================  ==========
100 ns supply ramp                     0.68 us     0.501 V              1.514 V                    50.11 mV
outputs preset to vdd                  0.92 us     0.501 V              1.514 V                    50.11 mV
ibias applied 20 us after the supply   21.15 us    0.501 V              1.514 V                    50.11 mV
=====================================  ==========  ===================  =========================  ==========

No start holds a wrong state. The same bench with the plan's 10 us ramp and the mixer at vdd/2
is the startup row, met at every corner with at most 21.16 us in that run.

The second table gives the same target after the RV6 repair, run on the extracted core of
commit f2683d9 with the schematic bias, network and buffer, and with MPC of the buffer at 4/2 um
from the RV5 repair. Each start is now counted from the moment its last stimulus is complete,
and the late start's ibias rises from 10.1 us to 11.1 us.

=====================================  ==============  =================  ===================  =========================  ==========
Start                                  Last stimulus   Settled after it   Final (outp - outn)  Final output common mode   Pin offset
=====================================  ==============  =================  ===================  =========================  ==========
100 ns supply ramp                     0.1 us          0.562 us           0.501 V              1.510 V                    50.11 mV
outputs preset to vdd                  0               0.923 us           0.501 V              1.510 V                    50.11 mV
ibias applied 10 us after the ramp     11.1 us         0.127 us           0.501 V              1.510 V                    50.11 mV
=====================================  ==============  =================  ===================  =========================  ==========

No start holds a wrong state, and the row figure is 0.92 us. The startup row at tt, from the
same circuits, reads 0.91 us (outputs preset), with 0.052 us for the 10 us ramp and 0.031 us for
the late start.

2.3 RV3, phase and gain margins on 10 pF
----------------------------------------

The stb benches were run on 10 pF, the load with the least gain margin, with the stb post that
judges every unity crossing. The runs use the extracted core of commit f2683d9 with the
schematic bias, network and buffer, and MPC of the buffer at 4/2 um. Each figure is the worst of
the bench's three DC points and, for the buffer, of both sides. The table gives the figures.

================  =========  =========  ==========  =========
Bench             Corner     pm_deg     ugf_mhz     gm_db
================  =========  =========  ==========  =========
stb_differential  tt         78.11 deg  4.709 MHz   26.41 dB
stb_common_mode   tt         65.87 deg  2.364 MHz   19.57 dB
stb_buffer        tt         92.05 deg  20.35 MHz   9.96 dB
stb_buffer        fast_cold  92.61 deg  31.09 MHz   7.67 dB
stb_buffer        slow_cold  98.18 deg  22.20 MHz   7.61 dB
================  =========  =========  ==========  =========

Every return ratio crosses unity once. The least buffer gain margins lie at 189 MHz (slow_cold)
and 220 MHz (fast_cold). Layout capacitance at gp and gn is not in these figures, because the
buffer is not drawn yet.

2.4 RV7, late-ibias start after a 1 ms supply ramp
--------------------------------------------------

The run at fast_cold (ff, 3.6 V, -40 C) with a 1 ms supply ramp was made on the extracted core
of commit f2683d9 with the schematic bias, network and buffer, and MPC of the buffer at 4/2 um.
``signoff sim signoff/elbamp.toml startup --corner fast_cold --at ramp=1m`` stops at the
bench's 20-minute limit, so the deck that it writes was run directly with ngspice and the same
start-up file, and its raw files were read by the startup post. The table gives each start.

=====================================  ==============  =================  ===================  =========================  ==========
Start                                  Last stimulus   Settled after it   Final (outp - outn)  Final output common mode   Pin offset
=====================================  ==============  =================  ===================  =========================  ==========
1 ms supply ramp                       1000 us         0.000 us           0.500 V              1.804 V                    50.05 mV
outputs preset to vdd                  0               0.853 us           0.500 V              1.804 V                    50.05 mV
ibias applied 10 us after the ramp     1011 us         0.120 us           0.500 V              1.804 V                    50.05 mV
=====================================  ==============  =================  ===================  =========================  ==========

While the supply of the ramp start passes from about 1.37 V to 1.48 V, the channel runs in a
relaxation oscillation with a period near 4 us and 0.14 V to 0.65 V peak to peak at outp, and
it stops before the supply reaches 1.5 V. The oscillation lies below the 3.0 V supply range of
the channel. The same run with a 20 ns time step stops in it at 398 us with "timestep too
small". ngspice then names the first node of its list that fails to converge, and the ibias pin
of the ramp start is the first free node of the deck, so the ibias line is not the cause. Pin
capacitance from 0.5 pF to 10 pF, a Norton source (10 MOhm and 1 pF, with 1 kOhm to the pin)
and a 1 MOhm Thevenin source on that line stopped in the same way, while a 5 ns or 10 ns step,
or a reltol of 1e-5, carried the run through. Those comparisons were made in scratch decks of
one channel, at fixed supplies from 1.40 V to 1.48 V or on the 1 ms ramp, on the circuits of
commit bf2fa58, and are not kept.

2.5 RV9 and RV15, the OTA's first stage
----------------------------------------

The pair's open-loop HD3 for the current that it must deliver is about k (i / Iss)^2 / 4, with
k from 1/3 in weak inversion to 1/8 in strong inversion, and the loop divides it by about fc / f.
At 1 MHz the old pair (gm/Id 18, 80 uA tail, fc near 5.4 MHz) gave -65.2 dBc by hand against
-69.6 dBc with ideal followers in place of the buffers, and the 160 uA tail (gm/Id 13, fc near
8.3 MHz) gives -85.7 dBc by hand against -89.5 dBc. Pairs of 200/1 um and 100/1 um at the same
tail gave no more (-83.7 dBc at tt) or lost the loop's crossover (4.6 MHz), so the 400/1 um pair
was kept. A series degeneration resistor of about 1.4 kOhm (gm Rs = 1) fits in the 0.27 V of tail
margin left at slow_cold with the mixer 0.3 V high, but halves gm and brings the OTA's noise from
about 13 uV to about 20 uV, and split tails put two 0.5 mS tail sources into the differential
output, so neither was simulated. The Miller capacitors stay 41 x 41 um, because 36 x 36 um gained
2 dB at 2 MHz but left 60.4 deg of differential margin at fast_hot on 50 pF before the buffer was
changed. These runs were made on schematic copies of the core with the former buffer.

The input pair's n-well is 70 um by 28.2 um (1974 um2, 196 um of perimeter). The kit's n-well to
substrate figures (70.1 aF/um2 and 471 aF/um at 0 V) give 237 fF at 0 V and about 125 fF at the
tail's bias. One run at tt on the extracted core with 0.24 pF from the tail to vss gave the figures
below.

================  ==============  ===================
Figure            Without         With 0.24 pF
================  ==============  ===================
HD3 at 1 MHz      -84.84 dBc      -84.85 dBc
pm_differential   72.38 deg       72.38 deg
pm_common_mode    77.4 deg (tt)   77.0 deg (tt)
pm_common_mode    71.9 deg        71.4 deg (fast_hot)
================  ==============  ===================

The runs used the former buffer, and the differential loop does not see the tail node.

2.6 RV12, the model against the transistors near 2 Vpp
-------------------------------------------------------

With the first stage at 160 uA the model read -121.5 dBc at 2.05 Vpp at tt against -107.5 dBc from
the transistors, because two larger parts cancelled in the model and the transistors kept a part
that it lacked. Runs with ideal followers placed that part in the OTA, and a sweep of the second
stages' output current with their gates held found an output conductance that rises by about
10 % over the output swing. With that current and gm2 against the output level taken from a block
run, the model reads -107.40 dBc (0.13 dB), and -103.65 dBc against -103.86 dBc at 1.3 Vpp, in the
``model`` bench of ``signoff run signoff/elbamp.toml`` on commit 447e1de (channel model
description and failure note 21).

2.7 RV17 to RV19 and RV23, full power to 2 MHz
----------------------------------------------

For a pair that must deliver a peak current i against its tail Iss (x = i / Iss), the error at
its input carries a third harmonic of about e1 x^2 / 12 in weak inversion and e1 x^2 / 32 in
strong inversion, where e1 = Vpeak f / fu is the error's fundamental and fu the buffer's
crossover in place. With both pairs on, x = (gm/Id) (dV/dt) / (4 pi fu), so Cc and the tails drop
out and only gm/Id and fu remain. The former buffer (gm/Id near 20, fu near 16.5 MHz) gives
x = 0.62 and about 2.0 mV of third harmonic, against 1.9 mV to 2.8 mV read in a scratch deck of
one buffer. A lower gm/Id in stronger inversion makes gm follow the square root of the tail and
bends gm at the handover (failure note 25), so the pairs were kept near weak inversion and the
tails raised 1.5 times to 37.5 uA: the input gm rises from 535 uS to 708 uS, fu by about 30 %, e1
falls to 47 mV and x to 0.43. The output stage rests at 831 uA instead of 881 uA, and its bias
branches run at 5 uA, which pays for the tails. On the OTA side HD3 scales about as Cc^3, because
the pair's error grows with Cc and the loop's suppression falls with it, so Miller capacitors of
37 um instead of 41 um give about 5.4 dB by hand and 5.5 dB in the runs.

The table gives the channel at 2 MHz, 2.05 Vpp, 50 mV offset and 50 pF, from single
``hd3_band`` runs on commit 7d03e29 (extracted core, the other blocks schematic), beside the
former circuit (commit 423f116). The buffer error is that of the worse buffer, with its third
harmonic against the same buffer's output.

==========  ============  ============  ===========  ===============  =================
Corner      HD3 before    HD3           THD          Buffer error     Its third harmonic
==========  ============  ============  ===========  ===============  =================
tt          -51.6 dBc     -69.9 dBc     -60.8 dBc    47.9 mV          -54.7 dBc
slow_cold   -56.1 dBc     -73.6 dBc     -58.9 dBc    47.0 mV          -50.8 dBc
slow_hot    -48.5 dBc     -72.4 dBc     -61.7 dBc    64.0 mV          -48.6 dBc
fast_cold   -61.0 dBc     -74.3 dBc     -68.0 dBc    34.0 mV          -57.9 dBc
fast_hot    -51.2 dBc     -76.6 dBc     -62.0 dBc    46.9 mV          -55.4 dBc
==========  ============  ============  ===========  ===============  =================

With ideal followers in place of both buffers (a scratch copy of the band-edge deck, on the new
core and the former buffer) the OTA reads -74.9 dBc at tt, -71.6 dBc at slow_hot, -73.8 dBc at
slow_cold, -79.6 dBc at fast_cold and -76.8 dBc at fast_hot, against -69.4 dBc and -66.2 dBc
before at tt and slow_hot.

At slow_cold the second harmonic sets the THD. With the 50 mV offset one buffer swings about
vdd/2 + 0.25 V and the other about vdd/2 - 0.25 V, so each crosses a different pair's handover
and their even orders do not cancel. Four moves of the switch biases were run at slow_cold and
2 MHz on copies of the buffer: vsn lower and higher (MNW 1/5 um, 1/12 um) gave -56.0 dBc and
-56.7 dBc, vsp lower (MPW 3/3 um) -55.6 dBc, and vsp higher (MPW 5/2 um) -60.2 dBc but -59.7 dBc
at tt and HD3 -62.0 dBc at slow_hot, with MPW 7/2 um -59.7 dBc at slow_cold and -59.3 dBc at tt.
The buffer was kept at MPW 3/2 um, and THD at 2 MHz at slow_cold stands pending at -58.9 dBc.

For RV19 the common-mode error of the extracted core (``cm_error``, former buffer) was 36.5 mV,
41.0 mV and 34.1 mV at tt, slow_cold and fast_hot before, and is -0.3 mV, 4.3 mV, -6.6 mV, 7.0 mV
and -2.5 mV at tt, slow_cold, slow_hot, fast_cold and fast_hot after. With the mixer 0.3 V high at
slow_cold it falls from 60 mV to 24.5 mV. Operating-point decks with mismatch (seeds 1 to 30,
scratch) put most of the error on MPfix and MNfix. Larger fixed-load devices would cost about
10.6 uA, so the mismatch part is left open.

For RV23 the loop benches were run at tt, slow_cold and slow_hot with the mixer 0.3 V high and
their logs searched for "Transient op started". Each of the three falls back at its zero-offset
point and converges at plus and minus 150 mV. A ``.nodeset`` of the outputs, the OTA outputs and
the summing nodes at their expected voltages, the DC points in another order, and itl1 = 1000
with 50 gmin and source steps were tried on the buffer bench at tt. The first two left the four
fallbacks, and the third stopped the run with a transient operating point that failed.

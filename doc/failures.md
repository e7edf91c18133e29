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

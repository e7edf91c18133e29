* ---------------------------------------------------------------------------
* elbamp_iq.spice  I and Q channel pair
* ---------------------------------------------------------------------------

* vdd vss inip inin inqp inqn outip outin outqp outqn ibiasi ibiasq en
.subckt elbamp_iq vdd vss inip inin inqp inqn outip outin outqp outqn ibiasi ibiasq en
Xchannel_i vdd vss inip inin outip outin ibiasi en elbamp
Xchannel_q vdd vss inqp inqn outqp outqn ibiasq en elbamp
.ends elbamp_iq

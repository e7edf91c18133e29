* ---------------------------------------------------------------------------
* mixer.inc  mixer RC output filter as a bench source
* ---------------------------------------------------------------------------

* The 1 kOhm is an rppd of the R1 unit's width, so the division into R1
* tracks the corner and the pins carry 0.75 of the source offset.
.subckt mixer source pin vss
XRsource source pin vss rppd w=2e-6 l=7.47e-6 m=1 b=0
Cpin     pin    vss 10p
.ends mixer

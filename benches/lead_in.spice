* lead-in start of the control nodes

* Start each CMFB control node where its network holds it in steady state, the sensed common mode
* plus the difference of its two references, and each summing node at vcm. The 10 GOhm resistors
* set the first operating point, where every switch at these nodes is open, and move a node by less
* than 0.1 mV a period. Without them the first stage's output common mode starts at a rail, and
* the CMFB needs more than the lead-in to recover at the fast corners.
bstart_ctl1 start_ctl1 0 v = (v(xdut.o1p) + v(xdut.o1n)) / 2 + v(xdut.vbp) - v(xdut.vrep)
bstart_ctl2 start_ctl2 0 v = (v(outp) + v(outn)) / 2 + v(xdut.vbn2) - v(vcm)
rstart_ctl1 xdut.ctl1 start_ctl1 10g noisy=0
rstart_ctl2p xdut.ctl2p start_ctl2 10g noisy=0
rstart_ctl2n xdut.ctl2n start_ctl2 10g noisy=0
rstart_topp xdut.topp vcm 10g noisy=0
rstart_topn xdut.topn vcm 10g noisy=0

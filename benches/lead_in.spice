* lead-in start of the control nodes

* Start each CMFB control node at its nominal bias level. The 10 GOhm resistors set the first
* operating point, where the refresh switches are open, and move a node by less than 0.1 mV a period.
rstart_ctl1 xdut.ctl1 xdut.vbp 10g noisy=0
rstart_ctl2 xdut.ctl2 xdut.vbn2 10g noisy=0

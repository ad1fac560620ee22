* lead-in start of the control nodes

* Hold each CMFB control node at its replica level, each summing node and output at vcm, and each
* first-stage output at its replica level, through the first track phase, and release them at
* 45 ns. In steady state each network holds its control node at the sensed common mode plus the
* difference of its two references, the replica level. These levels also set the charge of the
* sense and push-pull capacitors, which the Castello refresh removes by only a third each period.
* Without them the operating point left the OTA railed, and 10 GOhm start resistors could not hold
* the nodes against the sharing switches' leakage at 125 C. The sources are buffered copies, so
* that no reference node is loaded.
bstart_vcm start_vcm 0 v = v(vcm)
bstart_vbp start_vbp 0 v = v(xdut.vbp)
bstart_vbn2 start_vbn2 0 v = v(xdut.vbn2)
bstart_vrep start_vrep 0 v = v(xdut.vrep)
vrelease release 0 pwl(0 1 44n 1 45n 0)
.model release_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
sstart_ctl1 xdut.ctl1 start_vbp release 0 release_switch
sstart_ctl2p xdut.ctl2p start_vbn2 release 0 release_switch
sstart_ctl2n xdut.ctl2n start_vbn2 release 0 release_switch
sstart_topp xdut.topp start_vcm release 0 release_switch
sstart_topn xdut.topn start_vcm release 0 release_switch
sstart_outp outp start_vcm release 0 release_switch
sstart_outn outn start_vcm release 0 release_switch
sstart_o1p xdut.o1p start_vrep release 0 release_switch
sstart_o1n xdut.o1n start_vrep release 0 release_switch

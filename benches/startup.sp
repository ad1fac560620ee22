startup bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include clocks.spice

* normal mode
.param track=1 zero=0
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th

* supply ramp in 1 us with the regulator ripple on top
vramp ramp 0 pwl(0 0 1u {vdd})
vsupply supply ramp sin(0 {0.01} 1meg)
rsupply supply vdd 1

* constant +0.25 V differential input
vinp inp_source 0 1.025
vinn inn_source 0 0.775

.save v(outp) v(outn) v(vcm) v(vdd) v(ramp) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Start every node at 0 V
tran 0.5n 6u uic
wrdata startup.dat v(outp) v(outn) v(vcm) v(vdd) v(ramp) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n)
.endc
.end

ota_step bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include clocks.spice

* normal mode, quiet supply
.param track=1 zero=0
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice
vsupply supply 0 {vdd}
rsupply supply vdd 1

* A 0.1 V differential input makes each hold a 0.1 V step from the shorted outputs.
vinp inp_source 0 0.95
vinn inn_source 0 0.85

.save v(outp) v(outn) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Run the lead-in and the measured hold
tran 0.1n 2.1u
wrdata ota_step.dat v(outp) v(outn) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n)
.endc
.end

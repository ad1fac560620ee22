sine bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include supply.spice
.include clocks.spice

* normal mode
.param track=1 zero=0
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice

* 1 Vpp differential sine, 7 cycles in 64 samples
* The input common mode is 0.9 V unless make input-cm sets it with --at input_cm.
.param frequency=1.09375meg input_cm=0.9
vinp inp_source 0 dc {input_cm} sin({input_cm} 0.25 {frequency})
vinn inn_source 0 dc {input_cm} sin({input_cm} -0.25 {frequency})

.save v(outp) v(outn) v(inp_source) v(inn_source) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n) v(supply) i(vsupply)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Run the 2 us lead-in and the 64-sample record
tran 0.5n 8.4u
wrdata sine.dat v(outp) v(outn) v(inp_source) v(inn_source) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n) v(supply) i(vsupply)
.endc
.end

offset bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include supply.spice
.include clocks.spice

* zero-input mode, with the levels that the controller's bench recorded
.include controller_levels.spice
.param track={zero_input_track} zero={zero_input_zero}
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice

* A live input shows that the input switches stay off.
vinp inp_source 0 1.025
vinn inn_source 0 0.775

.save v(outp) v(outn) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Run the lead-in and one ripple period of held samples
tran 1n 3u
wrdata offset.dat v(outp) v(outn) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n)
.endc
.end

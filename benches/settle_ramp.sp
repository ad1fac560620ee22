settle bench of lapwing-hold with the input ramping at the sampling edge
.include ../spice/lapwing_th.spice
.include harness.spice
.include supply.spice

* normal mode
.param track=1 zero=0
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice

* Stop the clocks after the measured track phase and hold it for one ripple period more.
vphi1_free phi1_free 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 45.8n 100n)
vphi1e_free phi1e_free 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 44.8n 100n)
vphi2_free phi2_free 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 47.8n 100n)
bphi1 phi1_source 0 v = time < 2.07u ? v(phi1_free) : 0
bphi1e phi1e_source 0 v = time < 2.07u ? v(phi1e_free) : 0
bphi2 phi2_source 0 v = time < 2.07u ? v(phi2_free) : {vdd}

* Ramp from -0.5 V to +0.5 V differential in 140 ns through the measured track phase
* The slope, 7.1 mV/ns differential, is twice the largest slope of the full-scale sine. Between
* phi1e and phi1 falling the input moves by 7 mV, so a sample taken at the wrong edge shows.
vinp inp_source 0 pwl(0 0.65 1.96u 0.65 2.1u 1.15)
vinn inn_source 0 pwl(0 1.15 1.96u 1.15 2.1u 0.65)

.save v(outp) v(outn) v(inp_source) v(inn_source) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Run the lead-in, the ramp and the stretched hold
tran 0.2n 3.1u
wrdata settle_ramp.dat v(outp) v(outn) v(inp_source) v(inn_source) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n)
.endc
.end

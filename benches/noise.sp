noise bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include clocks_hold.spice

* normal mode, quiet supply, inputs at the common mode
.param track=1 zero=0
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice
vsupply supply 0 {vdd}
rsupply supply vdd 1
vinp inp_source 0 dc 0.9 ac 0
vinn inn_source 0 0.9

.include hold_phase.spice

* differential drive for the feedback factor
iexcite outn outp dc 0 ac 0

* capacitance meter, one sampling capacitor
vmeter meter 0 dc 0 ac 0
xmeter meter 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
option numdgt=8

.include hold_check.spice

* Measure the feedback factor with a differential drive
alter iexcite acmag = 1u
ac lin 1 1meg 1meg
let beta = mag(v(xdut.topp) - v(xdut.topn)) / mag(v(xdut.botp) - v(xdut.botn))
set beta = "$&beta"
alter iexcite acmag = 0

* Measure one sampling capacitor at the corner
alter vmeter acmag = 1
ac lin 1 1meg 1meg
let cs = mag(i(vmeter)) / (2 * pi * 1meg)
set cs = "$&cs"
alter vmeter acmag = 0

* Integrate the output noise of the hold configuration
* The input source only names the transfer for ngspice, which needs an AC value on it.
alter vinp acmag = 1
noise v(outp, outn) vinp dec 20 10k 10g 1
let ota_noise_uvrms = onoise_total * 1e6
echo "ota_noise_uvrms = $&ota_noise_uvrms"
echo "beta = $beta"
let cs_pf = $cs * 1e12
echo "cs_pf = $&cs_pf"
print all

* Write the output noise spectrum for the datasheet
set wr_singlescale
set wr_vecnames
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
.endc
.end

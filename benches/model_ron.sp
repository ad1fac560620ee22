input switch resistance for the model
.include ../spice/bootstrap_switch.spice

* Supplies
vsupply vdd 0 {vdd}

* Clock high from 2 ns, so the boost capacitor starts charged from the operating point
vclock clock 0 pwl(0 0 2n 0 2.2n {vdd})

* Input switch, output held 5 mV above the input ramp
vinput in 0 pwl(0 0.65 10n 0.65 110n 1.15)
vinputout inout 0 pwl(0 0.655 10n 0.655 110n 1.155)
xinput in inout clock vdd 0 bootstrap_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save in i(vinputout)
tran 50p 112n

* Write the resistance over the ramp
* Add 1 pA to the current because the switch is off at t = 0.
let ron = 5m / (abs(i(vinputout)) + 1p)
let input = v(in)
wrdata model_ron.dat input ron
.endc
.end

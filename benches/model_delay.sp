hold-start delay for the model
.include ../spice/clock_driver.spice
.include ../spice/bootstrap_switch.spice
.include ../spice/gate_booster.spice

* Supplies and mode levels, normal mode
vsupply vdd 0 {vdd}
vcommon vcm 0 0.9
vtrack track_en 0 {vdd}
vzero zero_en 0 0

* Bench clocks through their source impedance
.include clocks.spice
rphi1 phi1_source phi1 100
rphi1e phi1e_source phi1e 100
rphi2 phi2_source phi2 100

* Clock driver with the loads of its hold-start outputs
xclocks phi1 phi1e phi2 track_en zero_en c_in c_zero c_top c_flip c_short c_cm1 c_cm2 vdd 0 clock_driver
xflip_p outp botp c_flip vdd 0 bootstrap_switch
xflip_n outn botn c_flip vdd 0 bootstrap_switch
xboost_short c_short vcm gshort vdd 0 gate_booster
vout_p outp 0 0.9
vout_n outn 0 0.9
cbot_p botp 0 1p
cbot_n botn 0 1p
cwire_c_flip c_flip 0 15f
cwire_c_short c_short 0 10f
cwire_gshort gshort 0 15f

.control
set num_threads=1
option numdgt=8
tran 10p 200n

* Time the second hold start from phi2 to the flip gate and the short gate
let flip_vgs = v(xflip_p.gate) - v(outp)
let short_level = v(gshort) - (0.9 + {vdd}) / 2
meas tran phi2_edge when v(phi2) = {vdd / 2} rise=2
meas tran flip_edge when flip_vgs = {vdd / 2} rise=2
meas tran short_edge when short_level = 0 fall=2
if phi2_edge = 0 | flip_edge = 0 | short_edge = 0
  echo "model_delay: a measure failed"
  quit 1
end
let delay_ns = (max(flip_edge, short_edge) - phi2_edge) * 1e9
echo "hold_delay_ns = $&delay_ns"
let flip_ns = (flip_edge - phi2_edge) * 1e9
let short_ns = (short_edge - phi2_edge) * 1e9
echo "flip_delay_ns = $&flip_ns"
echo "short_delay_ns = $&short_ns"
quit 0
.endc
.end

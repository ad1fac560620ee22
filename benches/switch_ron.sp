* switch on-resistance sweep
.include ../spice/bootstrap_switch.spice
.include ../spice/gate_booster.spice
.include ../spice/sampling_network.spice

* Supplies
vsupply vdd 0 {vdd}
vcommon vcm 0 0.9

* Clock high from 2 ns, so the boost capacitors start charged from the operating point
vclock clock 0 pwl(0 0 2n 0 2.2n {vdd})

* Input switch, output held 5 mV above the input ramp
vinput in 0 pwl(0 0.65 10n 0.65 110n 1.15)
vinputout inout 0 pwl(0 0.655 10n 0.655 110n 1.155)
xinput in inout clock vdd 0 bootstrap_switch

* Flip switch, bottom plate held 5 mV below the output ramp
vflip flip 0 pwl(0 0.65 10n 0.65 110n 1.15)
vflipout flipout 0 pwl(0 0.645 10n 0.645 110n 1.145)
xflip flip flipout clock vdd 0 bootstrap_switch

* Network driven differentially at vcm, first-stage outputs swept
xboosttop clock vcm gtop vdd 0 gate_booster
xboostshort clock vcm gshort vdd 0 gate_booster
xboostzero clock vcm gzero vdd 0 gate_booster
vtopp topp 0 0.905
vtopn topn 0 0.895
vbotp botp 0 0.905
vbotn botn 0 0.905
voutp outp 0 0.905
voutn outn 0 0.895
vfirstp o1p 0 pwl(0 0.855 10n 0.855 110n 1.405)
vfirstn o1n 0 pwl(0 0.845 10n 0.845 110n 1.395)
xnetwork botp botn topp topn outp outn o1p o1n vcm gtop gshort gzero 0 sampling_network

* Second network driven in common mode, for the vcm switches alone
xboostcommon clock vcm gcommon vdd 0 gate_booster
vcommontopp ctopp 0 0.905
vcommontopn ctopn 0 0.905
xcommon vcm vcm ctopp ctopn vcm vcm vcm vcm vcm gcommon 0 0 0 sampling_network

.control
set num_threads=1
save vdd vcm in flip o1p xinput.gate xflip.gate gtop gcommon gshort gzero
+ i(vinputout) i(vflipout) i(vtopp) i(vbotp) i(voutp) i(vfirstp) i(vcommontopp) i(vcommontopn)
tran 50p 112n

* Compute resistances from the 5 mV and 10 mV drops
* Add 1 pA to each current because the switches are off at t = 0.
let ron_input = 5m/(abs(i(vinputout))+1p)
let ron_flip = 5m/(abs(i(vflipout))+1p)
let vgs_input = v(xinput.gate)-v(in)
let vgs_flip = v(xflip.gate)-v(flip)
let ron_vcm = 5m/(abs(i(vcommontopp))+1p)
let i_join = abs(i(vtopp))-abs(i(vcommontopp))
let ron_join = 10m/(abs(i_join)+1p)
let rdm = 10m/(abs(i(vtopp))+1p)
let ron_zero = 5m/(abs(i(vbotp))+1p)
let ron_short_out = 10m/(abs(i(voutp))+1p)
let ron_short1 = 10m/(abs(i(vfirstp))+1p)

* Take each figure over the ramp
meas tran ron_input_max max ron_input from=11n to=110n
meas tran ron_flip_max max ron_flip from=11n to=110n
meas tran vgs_input_min min vgs_input from=11n to=110n
meas tran vgs_flip_min min vgs_flip from=11n to=110n
meas tran ron_vcm_max max ron_vcm from=11n to=110n
meas tran ron_join_max max ron_join from=11n to=110n
meas tran rdm_max max rdm from=11n to=110n
meas tran ron_zero_max max ron_zero from=11n to=110n
meas tran ron_short_out_max max ron_short_out from=11n to=110n
meas tran ron_short1_max max ron_short1 from=11n to=110n
meas tran gtop_min min v(gtop) from=11n to=110n
meas tran vcm_level avg v(vcm) from=11n to=110n

* Check that every measure ran
let ok = 1
if ron_input_max = 0 | ron_flip_max = 0 | vgs_input_min = 0 | vgs_flip_min = 0
  let ok = 0
end
if ron_vcm_max = 0 | ron_join_max = 0 | rdm_max = 0 | ron_short1_max = 0
  let ok = 0
end
if ok = 0
  echo "switch_ron: a measure failed"
  quit 1
end

let ron_top_max = max(ron_vcm_max, ron_join_max)
let vgs_boot_min = min(vgs_input_min, vgs_flip_min)
let gtop_over_vcm = gtop_min - vcm_level
echo "ron_input_max_ohm = $&ron_input_max"
echo "ron_flip_max_ohm = $&ron_flip_max"
echo "ron_top_max_ohm = $&ron_top_max"
echo "rdm_top_max_ohm = $&rdm_max"
echo "ron_short1_max_ohm = $&ron_short1_max"
echo "ron_short_out_max_ohm = $&ron_short_out_max"
echo "ron_zero_max_ohm = $&ron_zero_max"
echo "vgs_boot_min_v = $&vgs_boot_min"
echo "gtop_over_vcm_v = $&gtop_over_vcm"
quit 0
.endc
.end

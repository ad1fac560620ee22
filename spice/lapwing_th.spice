* lapwing-hold track-and-hold top

.include bootstrap_switch.spice
.include gate_booster.spice
.include sampling_network.spice
.include clock_driver.spice
.include ota_core.spice
.include cmfb.spice
.include cmfb_out.spice
.include bias.spice

.subckt lapwing_th inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd vss

* clocks and short latch
xclocks phi1 phi1e phi2 track_en zero_en c_in c_zero c_top c_flip c_short c_cm1 c_cm2 vdd vss clock_driver

* boosted gates for the switches at vcm
xboost_top c_top vcm gtop vdd vss gate_booster
xboost_short c_short vcm gshort vdd vss gate_booster
xboost_zero c_zero vcm gzero vdd vss gate_booster

* input switches
xinput_p inp botp c_in vdd vss bootstrap_switch
xinput_n inn botn c_in vdd vss bootstrap_switch

* flip switches
xflip_p outp botp c_flip vdd vss bootstrap_switch
xflip_n outn botn c_flip vdd vss bootstrap_switch

* sampling capacitors and switches at vcm
xsampling botp botn topp topn outp outn o1p o1n vcm gtop gshort gzero vss sampling_network

* amplifier
* The capacitor that samples inp sits on the inverting input, so outp follows inp.
xota topn topp outp outn o1p o1n ctl1 ctl2p ctl2n vtail vcasn vcasp vdd vss ota_core

* common-mode feedback
* Each sink's gate has its own output network, which senses both outputs.
xcmfb_out_p outp outn ctl2p o1p vcm vbn2 c_cm1 c_cm2 vdd vss cmfb_out
xcmfb_out_n outp outn ctl2n o1n vcm vbn2 c_cm1 c_cm2 vdd vss cmfb_out
xcmfb_first o1p o1n ctl1 vrep vbp c_cm1 c_cm2 vdd vss cmfb

* bias
xbias iref vcm vtail vcasn vcasp vbp vbn2 vrep vdd vss bias

* wire loads between cells
cwire_botp botp vss 20f ; wire estimate
cwire_botn botn vss 20f ; wire estimate
cwire_topp topp vss 10f ; wire estimate
cwire_topn topn vss 10f ; wire estimate
cwire_outp outp vss 40f ; wire estimate
cwire_outn outn vss 40f ; wire estimate
cwire_o1p o1p vss 5f ; wire estimate
cwire_o1n o1n vss 5f ; wire estimate
cwire_ctl1 ctl1 vss 5f ; wire estimate
cwire_ctl2p ctl2p vss 10f ; wire estimate
cwire_ctl2n ctl2n vss 10f ; wire estimate
cwire_c_in c_in vss 15f ; wire estimate
cwire_c_flip c_flip vss 15f ; wire estimate
cwire_c_top c_top vss 10f ; wire estimate
cwire_c_short c_short vss 10f ; wire estimate
cwire_c_zero c_zero vss 10f ; wire estimate
cwire_gtop gtop vss 15f ; wire estimate
cwire_gshort gshort vss 15f ; wire estimate
cwire_gzero gzero vss 15f ; wire estimate

.ends lapwing_th

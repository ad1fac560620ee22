* rippled supply

* Feed vdd through 1 Ohm with 20 mVpp at 1 MHz of regulator ripple.
.param ripple=0.02
vsupply supply 0 dc {vdd} sin({vdd} {ripple/2} 1meg)
rsupply supply vdd 1

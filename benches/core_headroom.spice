* OTA core headroom from labelled nets

* Check each device's drain-source voltage against its floor
* The caller sets the vectors node_tail, node_xp, node_xn, node_yp, node_yn, node_o1p, node_o1n,
* node_outp, node_outn and node_vdd from nets that the layout labels, since extraction renumbers
* the devices. A floor is the device's smallest VDSAT over the five corners of the lock, from the
* core_ac bench on the schematic, rounded to the mV. A device below its floor is in triode at any
* corner. The saturation bench checks each device's own VDSAT on the schematic.
let vds = vector(13)
let vds[0] = node_tail
let vds[1] = node_xp - node_tail
let vds[2] = node_xn - node_tail
let vds[3] = node_o1p - node_xp
let vds[4] = node_o1n - node_xn
let vds[5] = node_yp - node_o1p
let vds[6] = node_yn - node_o1n
let vds[7] = node_vdd - node_yp
let vds[8] = node_vdd - node_yn
let vds[9] = node_vdd - node_outp
let vds[10] = node_vdd - node_outn
let vds[11] = node_outp
let vds[12] = node_outn
* tail, pair, NMOS cascodes, PMOS cascodes, loads, drivers, sinks
compose floor values 0.097 0.113 0.113 0.052 0.052 0.119 0.119 0.252 0.252 0.298 0.298 0.208 0.208
let headroom_mv = vecmin(vds - floor) * 1000
echo "headroom_mv = $&headroom_mv"
if headroom_mv < 0
  echo "error: a device of the OTA core is in triode"
  quit 1
end

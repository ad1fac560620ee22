* OTA core headroom from labelled nets

* Check each device's drain-source voltage against its floor
* The caller sets the vectors node_tail, node_xp, node_xn, node_yp, node_yn, node_o1p, node_o1n,
* node_outp, node_outn and node_vdd from nets that the layout labels, since extraction renumbers
* the devices, and its netlist holds bench_temp at the temperature. A floor is the device's own
* VDSAT at the corner, from the saturation bench on the schematic (make saturation), rounded to
* the mV. The corner is told from the temperature and the supply: 27 C takes the tt floors, and
* -40 or 125 C the ss corner's at 1.62 V and the ff corner's otherwise, the higher set where the
* two differ, so a run at 125 C and 1.8 V is judged against ff_hot. A device below its floor is in
* triode, and headroom_mv is the smallest margin over the floors.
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

* Pick the corner's floors
* tail, pair, NMOS cascodes, PMOS cascodes, loads, drivers, sinks
let bench_temp_c = v(bench_temp)
compose floor values 0.124 0.147 0.147 0.070 0.070 0.143 0.143 0.319 0.319 0.392 0.392 0.267 0.267
if bench_temp_c < 0
  compose floor values 0.103 0.120 0.120 0.054 0.054 0.128 0.128 0.298 0.298 0.337 0.337 0.218 0.218
  if node_vdd < 1.71
    compose floor values 0.097 0.114 0.114 0.055 0.055 0.119 0.119 0.251 0.251 0.313 0.313 0.217 0.217
  end
end
if bench_temp_c > 75
  compose floor values 0.162 0.195 0.195 0.093 0.093 0.174 0.174 0.412 0.412 0.516 0.516 0.341 0.341
  if node_vdd < 1.71
    compose floor values 0.154 0.186 0.186 0.094 0.094 0.163 0.163 0.357 0.357 0.476 0.476 0.337 0.337
  end
end

* Report the smallest margin
let headroom_mv = vecmin(vds - floor) * 1000
echo "headroom_mv = $&headroom_mv"
if headroom_mv < 0
  echo "error: a device of the OTA core is in triode"
  quit 1
end

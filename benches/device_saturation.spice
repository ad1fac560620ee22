* OTA device saturation on the schematic

* Check that every OTA device is saturated
* Device names exist on the schematic only, so only the saturation bench, run with --schematic,
* includes this. The caller sets the variable ota to the core's instance path.
set devices = ( xtail.msky130_fd_pr__nfet_01v8
+ xinp.msky130_fd_pr__nfet_01v8_lvt
+ xinn.msky130_fd_pr__nfet_01v8_lvt
+ xcasnp.msky130_fd_pr__nfet_01v8_lvt
+ xcasnn.msky130_fd_pr__nfet_01v8_lvt
+ xcaspp.msky130_fd_pr__pfet_01v8
+ xcaspn.msky130_fd_pr__pfet_01v8
+ xloadp.msky130_fd_pr__pfet_01v8_lvt
+ xloadn.msky130_fd_pr__pfet_01v8_lvt
+ xdrivep.msky130_fd_pr__pfet_01v8_lvt
+ xdriven.msky130_fd_pr__pfet_01v8_lvt
+ xsinkp.msky130_fd_pr__nfet_01v8
+ xsinkn.msky130_fd_pr__nfet_01v8 )
let saturation_mv = 1e6
foreach device $devices
  let margin = abs(@m.{$ota}.{$device}[vds]) - abs(@m.{$ota}.{$device}[vdsat])
  let vdsat_mv = abs(@m.{$ota}.{$device}[vdsat]) * 1000
  let margin_mv = margin * 1000
  echo "device $device vdsat_mv $&vdsat_mv margin_mv $&margin_mv"
  let saturation_mv = min(saturation_mv, margin * 1000)
end
echo "saturation_margin_mv = $&saturation_mv"
if saturation_mv < 0
  echo "error: an OTA device is out of saturation"
  quit 1
end

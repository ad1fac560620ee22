* bench's DC equivalents scaled for the pole fit

* Scale each DC equivalent by pole_scale
* Each divider keeps its ratio and each buffered hold its level, so the operating point stays,
* which the check below confirms.
foreach name rdc_topp rdc_topn rhold_topp rhold_topn rdc_ctl2p rdc_ctl2n rdc_ctl1 rhold_flip_p rhold_flip_n rhold_next_p rhold_next_n
  let value = 0
  let value = @{$name}[resistance] * $pole_scale
  if value = 0
    echo "error: no bench resistor $name to scale"
    quit 1
  end
  alter $name = $&value
end

* Check the operating point and sweep
op
let error = abs(v(outp) - $pole_outp)
let error = max(error, abs(v(outn) - $pole_outn))
let error = max(error, abs(v(o1p) - $pole_o1p))
let error = max(error, abs(v(o1n) - $pole_o1n))
let error = max(error, abs(v(topp) - $pole_topp))
let error = max(error, abs(v(topn) - $pole_topn))
let error_mv = error * 1000
echo "scaled_op_error_mv_$pole_tag = $&error_mv"
if error_mv > 5
  echo "error: the operating point moved by $&error_mv mV with the bench's DC equivalents scaled"
  quit 1
end
.include pole_responses.spice

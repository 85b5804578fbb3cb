* Operating-point windows
* A failed operating point can leave the bias off, and an unbiased OTA makes no noise and little
* gain. Print the tail current and the output common mode, and stop before any figure is printed
* when either lies outside its window. One tail window serves every corner, from 50% below the
* least to 50% above the greatest design value over the corners (1.08 mA at ss_cold, 1.97 mA at
* ff_hot), in place of a table keyed by supply and temperature.
op
let tail_ma = i(vtail)*1e3
let cm_error_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3
echo "tail_ma = $&tail_ma"
echo "cm_error_mv = $&cm_error_mv"
if tail_ma < 0.54
  echo "ERROR: tail current below its window, no figure printed"
  quit 1
end
if tail_ma > 2.96
  echo "ERROR: tail current above its window, no figure printed"
  quit 1
end
if abs(cm_error_mv) > 30
  echo "ERROR: output common mode outside its window, no figure printed"
  quit 1
end

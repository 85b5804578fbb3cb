* Worst of several figures
* Before this file the deck sets the variables worst_values (the figures, separated by spaces) and
* worst_sign (1 for the greatest, -1 for the least). worst_value is that figure. An unset variable
* or a sign other than 1 or -1 stops the deck with no figure printed. Both variables are cleared
* after use, so a second call reads nothing stale.
unlet worst_value worst_vector
if $?worst_values = 0
  echo "ERROR: worst_values is not set, no figure printed"
  quit 1
end
if $?worst_sign = 0
  echo "ERROR: worst_sign is not set, no figure printed"
  quit 1
end
if abs(abs($worst_sign) - 1) > 0
  echo "ERROR: worst_sign must be 1 or -1, no figure printed"
  quit 1
end

* pick the greatest of the signed figures
compose worst_vector values $worst_values
let worst_value = $worst_sign*vecmax($worst_sign*worst_vector)
unset worst_values
unset worst_sign

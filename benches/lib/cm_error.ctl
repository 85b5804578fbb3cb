* Output common-mode error in a window
* Before this file the deck sets the vectors cm_pos, cm_neg and cm_ref of the transient and the
* variables window_start and window_stop. cm_err_mv is the largest distance of (cm_pos + cm_neg)/2
* from cm_ref over the window on either side, and cm_mean_mv the mean signed distance there. A
* window that is unset or not inside the run stops the deck with no figure printed. The inputs are
* cleared after use, so a second call reads no stale vectors and a missing input prints no figure.
unlet cm_distance cm_magnitude cm_peak cm_average cm_err_mv cm_mean_mv
if $?window_start = 0
  echo "ERROR: window_start is not set, no common-mode figure printed"
  quit 1
end
if $?window_stop = 0
  echo "ERROR: window_stop is not set, no common-mode figure printed"
  quit 1
end
let cm_run_end = time[length(time) - 1]
let cm_window_start = $window_start
let cm_window_stop = $window_stop
if cm_window_start < time[0]
  echo "ERROR: window starts before the run, no common-mode figure printed"
  quit 1
end
if cm_window_stop > cm_run_end
  echo "ERROR: window ends after the run, no common-mode figure printed"
  quit 1
end
if cm_window_stop <= cm_window_start
  echo "ERROR: window is empty, no common-mode figure printed"
  quit 1
end

* measure the distance from the reference, signed and absolute
let cm_distance = (cm_pos + cm_neg)/2 - cm_ref
let cm_magnitude = abs(cm_distance)
meas tran cm_peak max cm_magnitude from=$window_start to=$window_stop
meas tran cm_average avg cm_distance from=$window_start to=$window_stop
let cm_err_mv = cm_peak*1e3
let cm_mean_mv = cm_average*1e3
unlet cm_pos cm_neg cm_ref

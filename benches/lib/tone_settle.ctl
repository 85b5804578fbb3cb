* Settling of a tone after an event
* Before this file the deck sets the vector settle_tone on the transient's time axis and the
* variables tone_hz, event_time, fit_start and fit_stop (a whole number of periods after the
* event), band_fraction, and amplitude_low and amplitude_high (the window that a working circuit's
* tone must lie in). A sine at tone_hz with an offset is fitted over the fit window.
* settle_after_us is the last time after event_time that the signal lies further than
* band_fraction of the fitted amplitude from the fit, less event_time, and 0 where it never does.
* fit_residue is the largest distance from the fit inside the fit window (harmonics, for example).
* A fitted amplitude outside its window gives the time from the event to the end of the run, so
* a dead output cannot pass. A variable that is unset, or a window that is not inside the run,
* stops the deck with no figure printed.
unlet settle_after_us fit_amplitude fit_residue settle_band
if $?tone_hz = 0
  echo "ERROR: tone_hz is not set, no settling figure printed"
  quit 1
end
if $?event_time = 0
  echo "ERROR: event_time is not set, no settling figure printed"
  quit 1
end
if $?fit_start = 0
  echo "ERROR: fit_start is not set, no settling figure printed"
  quit 1
end
if $?fit_stop = 0
  echo "ERROR: fit_stop is not set, no settling figure printed"
  quit 1
end
if $?band_fraction = 0
  echo "ERROR: band_fraction is not set, no settling figure printed"
  quit 1
end
if $?amplitude_low = 0
  echo "ERROR: amplitude_low is not set, no settling figure printed"
  quit 1
end
if $?amplitude_high = 0
  echo "ERROR: amplitude_high is not set, no settling figure printed"
  quit 1
end
linearize settle_tone

* check the event and the fit window against the run
let settle_step = time[1] - time[0]
let settle_end = time[length(time) - 1]
let settle_event = $event_time
let settle_fit_start = $fit_start
let settle_fit_stop = $fit_stop
if settle_event < time[0]
  echo "ERROR: event before the run, no settling figure printed"
  quit 1
end
if settle_fit_start < settle_event
  echo "ERROR: fit window starts before the event, no settling figure printed"
  quit 1
end
if settle_fit_stop > settle_end + settle_step/2
  echo "ERROR: fit window ends after the run, no settling figure printed"
  quit 1
end
if settle_fit_stop <= settle_fit_start
  echo "ERROR: fit window is empty, no settling figure printed"
  quit 1
end

* fit sine, cosine and offset over whole periods
let first_index = floor($fit_start/settle_step + 0.5)
let last_index = floor($fit_stop/settle_step + 0.5) - 1
set first_index = "$&first_index"
set last_index = "$&last_index"
let fit_time = time[$first_index,$last_index]
let fit_signal = settle_tone[$first_index,$last_index]
let fit_phase = 2*pi*$tone_hz*fit_time
let fit_sine = 2*mean(fit_signal*sin(fit_phase))
let fit_cosine = 2*mean(fit_signal*cos(fit_phase))
let fit_offset = mean(fit_signal)
let fit_amplitude = sqrt(fit_sine^2 + fit_cosine^2)
let fit_residue = vecmax(abs(fit_signal - fit_sine*sin(fit_phase) - fit_cosine*cos(fit_phase) - fit_offset))

* find the last sample after the event outside the band
let settle_phase = 2*pi*$tone_hz*time
let settle_fit = fit_sine*sin(settle_phase) + fit_cosine*cos(settle_phase) + fit_offset
let settle_band = $band_fraction*fit_amplitude
let settle_outside = (abs(settle_tone - settle_fit) gt settle_band)*(time ge settle_event)
let last_outside = vecmax(settle_outside*(vector(length(time)) + 1)) - 1
set last_outside = "$&last_outside"
let settle_after_us = 0
if last_outside >= 0
  let settle_after_us = (time[$last_outside] - settle_event)*1e6
end
if fit_amplitude < $amplitude_low
  let settle_after_us = (settle_end - settle_event)*1e6
end
if fit_amplitude > $amplitude_high
  let settle_after_us = (settle_end - settle_event)*1e6
end

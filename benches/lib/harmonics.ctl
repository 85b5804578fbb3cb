* Second and third harmonics of a tone
* Before this file the deck has included tone.ctl, which leaves window_time, window_out and
* tone_out_amplitude over the window. Each harmonic is projected on sine and cosine like the
* fundamental and given in dB against it. A window that holds no whole number of periods stops
* the deck with no figure printed. The window is cleared after use, and every result before
* use, so a second call without tone.ctl prints no figure.
unlet harmonic_cycles harmonic_samples second_sine second_cosine third_sine third_cosine hd2_dbc hd3_dbc
let harmonic_cycles = length(window_out)*tone_step*$tone_hz
let harmonic_samples = 1/(tone_step*$tone_hz)
if abs(harmonic_cycles - floor(harmonic_cycles + 0.5)) > 1e-6
  echo "ERROR: window holds no whole number of periods, no harmonic printed"
  quit 1
end
if harmonic_cycles < 0.5
  echo "ERROR: window holds less than one period, no harmonic printed"
  quit 1
end
if harmonic_samples <= 6
  echo "ERROR: too few samples a period for the third harmonic, no harmonic printed"
  quit 1
end

* project on twice and three times the tone
let second_sine = 2*mean(window_out*sin(2*tone_phase))
let second_cosine = 2*mean(window_out*cos(2*tone_phase))
let third_sine = 2*mean(window_out*sin(3*tone_phase))
let third_cosine = 2*mean(window_out*cos(3*tone_phase))
let hd2_dbc = 20*log10(sqrt(second_sine^2 + second_cosine^2)/tone_out_amplitude)
let hd3_dbc = 20*log10(sqrt(third_sine^2 + third_cosine^2)/tone_out_amplitude)
unlet window_time window_in window_out tone_phase

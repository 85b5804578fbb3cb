* f0 and Q of a second-order low-pass stage
* Before this file the deck has run an AC sweep that starts deep in the passband and set the
* vector stage (the stage's complex transfer). stage_f0_mhz is where its phase has turned by 90
* degrees from the sweep's first point, stage_q its magnitude there over its magnitude at the first
* point, and stage_gain_db that first magnitude. A sweep whose phase never turns by 90 degrees
* stops the deck with no figure printed.
unlet stage_f0_hz stage_at_f0 stage_q stage_f0_mhz stage_gain_db
let stage_mag = mag(stage)
let stage_phase = cph(stage)*180/pi
let stage_turn = stage_phase[0] - stage_phase
if vecmax(stage_turn) < 90
  echo "ERROR: the stage's phase never turns by 90 degrees, no figure printed"
  quit 1
end
meas ac stage_f0_hz when stage_turn=90 rise=1
meas ac stage_at_f0 find stage_mag at=stage_f0_hz
let stage_q = stage_at_f0/stage_mag[0]
let stage_f0_mhz = stage_f0_hz/1e6
let stage_gain_db = 20*log10(stage_mag[0])
unlet stage

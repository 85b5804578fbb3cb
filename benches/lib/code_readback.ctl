* Code on the pins
* Before this file the deck sets the variables readback_time and pin_supply, and it can set
* readback_pins to read another bus than code5 to code0 (biquad_code for biquad_code5 to
* biquad_code0), which then stays set. code_read is the code that the pins show at readback_time,
* bit 5 the most significant. A pin counts as high above 80% of pin_supply and as low below 20%. A
* pin in between, or a time outside the run, gives code_read = -1, which no code can match.
unlet code_read pin_level
if $?readback_time = 0
  echo "ERROR: readback_time is not set, no code read back"
  quit 1
end
if $?pin_supply = 0
  echo "ERROR: pin_supply is not set, no code read back"
  quit 1
end
if $?readback_pins = 0
  set readback_pins = code
end
let code_read = -1
let readback_at = $readback_time
if readback_at >= time[0]
  if readback_at <= time[length(time) - 1]
    let code_read = 0
  end
end

* read the pins from the most significant bit down
if code_read = 0
  foreach bit 5 4 3 2 1 0
    meas tran pin_level find v($readback_pins$bit) at=$readback_time
    let pin_high = pin_level gt 0.8*$pin_supply
    let pin_low = pin_level lt 0.2*$pin_supply
    if pin_high + pin_low = 0
      let code_read = -1
    end
    if code_read >= 0
      let code_read = 2*code_read + pin_high
    end
    unlet pin_level
  end
end

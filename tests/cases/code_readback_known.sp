Code read back from known pin levels
* The pins show 26 from 0.5 us, 33 from 1.5 us, 1 from 2.5 us and then 1 with code3 at half the
* supply from 3.5 us.
vcode5 code5 0 pwl(0 0 1.5u 0 1.501u 1.2 2.5u 1.2 2.501u 0)
vcode4 code4 0 pwl(0 0 0.5u 0 0.501u 1.2 1.5u 1.2 1.501u 0)
vcode3 code3 0 pwl(0 0 0.5u 0 0.501u 1.2 1.5u 1.2 1.501u 0 3.5u 0 3.501u 0.6)
vcode2 code2 0 dc 0
vcode1 code1 0 pwl(0 0 0.5u 0 0.501u 1.2 1.5u 1.2 1.501u 0)
vcode0 code0 0 pwl(0 0 1.5u 0 1.501u 1.2)
.tran 10n 4u

.control
set num_threads=1
run
set pin_supply = 1.2

* read the pins at each code
foreach moment 1 2 3 4
  set readback_time = {$moment}e-6
  .include ../../benches/lib/code_readback.ctl
  echo "code_at_{$moment}us = $&code_read"
end

* read the pins after the run
set readback_time = 5e-6
.include ../../benches/lib/code_readback.ctl
echo "code_after_run = $&code_read"
.endc
.end

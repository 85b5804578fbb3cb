Worst of known figures
rload node 0 1k
vnode node 0 dc 1
.control
op
set worst_values = "FIRST 1.25 SECOND"
set worst_sign = SIGN
.include ../../benches/lib/worst.ctl
echo "worst_value = $&worst_value"
.endc
.end

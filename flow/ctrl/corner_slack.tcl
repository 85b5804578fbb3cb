# Corner bank and mode control, slack of each corner

# Record the worst slack of each corner in 6_report.json, because the stock metrics keep only the
# worse of the two. The hold figure includes the removal checks on the registers' reset.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [sta::worst_slack -corner $corner -min]
}

# record the time unit in seconds
utl::metric_float "timing__time_unit_s" [sta::time_ui_sta 1.0]

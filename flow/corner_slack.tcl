# CORNER SLACK
# The stock metrics give the worst slack over both corners together, so each
# corner's own worst setup and hold slack is added to the finish metrics.
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    puts "worst slack $check $corner [format %.3f $slack]"
  }
}

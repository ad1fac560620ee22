# Slack at each corner

source $::env(SCRIPTS_DIR)/open.tcl

# Print the worst slack of each corner
# This STA has scenes, not corners, and its internal worst_slack_scene returns seconds.
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts [format "setup_slack_ns_%s = %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene max]}]]
  puts [format "hold_slack_ns_%s = %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene min]}]]
}

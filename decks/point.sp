* {{tag}}: slew {{slew}}, load {{load}} on {{output}}
alterparam ramp={{ramp}}
alterparam win={{window}}
{{load_changes}}
reset
{{shifts}}option method={{method}}
stop after {{time_points}}
tran {{max_step}} {{stop}} 0 {{max_step}}
{{measures}}
delete all
destroy all

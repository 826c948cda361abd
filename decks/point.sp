* {{tag}}: slew {{slew}}, load {{load}} on {{output}}
alterparam ramp={{ramp}}
alterparam win={{window}}
{{load_changes}}
reset
{{shifts}}option method={{method}}
tran {{max_step}} {{stop}} 0 {{max_step}}
{{measures}}
destroy all

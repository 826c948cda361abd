* racorr arcs of {{cell}} at {{corner}}
.include {{model_file}}
.include {{netlist_file}}

.param vdd={{vdd}} ramp=10p win=1n {{load_parameters}}
.temp {{temperature}}

VDD VDD 0 {vdd}
VSS VSS 0 0
{{input_sources}}

X0 {{ports}} {{cell}}
{{loads}}

.control
set noaskquit
save {{saved}}
{{points}}
{{leakage}}
quit
.endc
.end

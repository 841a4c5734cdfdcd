* header of a signoff run, for the tracing tests
.option seed=1
.temp -40
.param vdd=1.62

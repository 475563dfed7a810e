* stand-in for the sign-off header in the runner tests: options, temperature and the rail, no kit models
.option reltol=1e-4
.temp 27
.param vdd=0.6

* typical
.temp 27
.param vdd=3.3
.param vref=1.2
.param rext=120120.0
.param cpin=5e-12

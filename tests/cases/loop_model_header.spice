* ss
.include /nokit/models/ss.pm
.option seed=1
.temp 125
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=1.2
.param cwire=1.5e-16

* tt
.include /opt/nokit/libs.tech/combined/continuous/models_fet.spice
.temp 27
.param vdd=1.8

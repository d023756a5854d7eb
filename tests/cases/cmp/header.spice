* header for the cmp bench's tests: no device models, the supply as a parameter
.param vdd=1.8
.temp 25

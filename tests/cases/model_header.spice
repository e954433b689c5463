* tt
.param corner_factor=1
.include tests/cases/parameters_cap_case.spice
.option seed=1
.temp 27
.param vdd=1.8

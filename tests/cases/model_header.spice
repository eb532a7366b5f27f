* tt with the supply and rail of a cold slow corner
.temp -40
.param vdd=1.62
.param vld=3.0

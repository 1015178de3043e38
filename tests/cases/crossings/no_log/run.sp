* run at ss, 1.62 V, -40 C
.param vdd=1.62

* run at ff, 1.98 V, 125 C
.param vdd=1.98

* run at ff, 1.98 V, 125 C
.param vdd=1.98
.control
set points = ( 3 8 40 )
foreach ua 5 34
end
.endc

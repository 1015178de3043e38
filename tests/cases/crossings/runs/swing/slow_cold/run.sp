* run at ss, 1.62 V, -40 C
.param vdd=1.62
.control
set points = ( 3 8 40 )
foreach ua $points
end
foreach ua 5 34
end
.endc

* run at ss, 1.62 V, -40 C
.param vdd=1.62
.control
foreach case 1 2
  if $case = 1
    set label = slow_large
  end
  if $case = 2
    set label = fast_large
  end
end
.endc

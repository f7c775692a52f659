* Supply of a composed deck
.param vdd=1.8 fclk=5e6

vvdd vdd 0 {vdd}
xload vdd 0 load

.control
op
print v(vdd)
.endc
.end

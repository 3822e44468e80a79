* resistor divider, 1.2 V over 1 kOhm and 2 kOhm
VDD vdd 0 1.2
R1 vdd mid 1k
R2 mid 0 2k
.control
op
let l_0 = -i(vdd)
print l_0
.endc
.end

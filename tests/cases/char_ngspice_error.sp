* deck with an element that has no model
VDD vdd 0 1.2
M1 vdd vdd 0 0 nomodel w=1u l=1u
.control
op
let l_0 = -i(vdd)
print l_0
.endc
.end

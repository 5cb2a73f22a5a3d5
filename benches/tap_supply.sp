TAP supply current between its rails

VDD vdd 0 {vdd}
XTAP vdd 0 TAP

.control
op
let idd_pa = abs(i(VDD)) * 1e12
print idd_pa
.endc

.end

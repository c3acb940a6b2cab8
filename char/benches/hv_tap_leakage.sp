* hv_tap: DC current from VDD to VSS through the tap
Vdd VDD 0 {vdd}
Vss VSS 0 0
Xtap VDD VSS hv_tap

.control
op
let leakage_pa = abs(i(vdd)) * 1e12
print leakage_pa
.endc
.end

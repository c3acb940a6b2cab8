* hv_fill_1 and hv_fill_2: DC current between the rails
Vdd VDD 0 {vdd}
Vss VSS 0 0
Xfill1 VDD VSS hv_fill_1
Xfill2 VDD VSS hv_fill_2

.control
op
let leakage_pa = abs(i(vdd)) * 1e12
print leakage_pa
.endc
.end

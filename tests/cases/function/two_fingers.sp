* two_fingers: drain current of two fingers over that of one
.lib cornerMOShv.lib mos_tt
.include two_fingers.spice

Vd1 D1 0 3.3
Vd2 D2 0 3.3
Vg G 0 3.3
Xpair D1 D2 G 0 two_fingers

.control
set num_threads=1
op
let ratio = i(vd2) / i(vd1)
print ratio
quit
.endc

.end

# hv_dfrbp_2 layout plan
nmos D MN2 a MN6 n2 MN5 VSS MN4 n1 MN3 b | cn MN0 VSS MN1 cp | b MN7 c MN9 n3 MN10 n4 MN11 VSS | dn MN8 VSS MN12 Q MN12 VSS | VSS MN13 Q_N MN13 VSS
pmos D MP2 a MP6 p2 MP5 VDD MP4 b MP3 VDD | cn MP0 VDD MP1 cp | b MP7 c MP9 p3 MP10 VDD MP11 p3 | dn MP8 VDD MP12 Q MP12 VDD | VDD MP13 Q_N MP13 VDD

# gate contacts, column by column
gate MN2 4
gate MP2 5.5
gate MN6 3
gate MN6 8
gate MN5 5
gate MP5 7
gate MN4 4
gate MN3 6
gate MN0 3
gate MN1 7
gate MN7 5
gate MP7 7
gate MN9 3
gate MP9 5
gate MN10 3
gate MN10 8
gate MN11 4
gate MN8 5.5
strap MN12 5.5
strap MN13 4.5

# poly under the bars that cross a gap
jumper a 0+ 3 6 8
jumper cn 1+ 4 7
jumper b 4+l 3 6
jumper cn 4+r 3 7 8
jumper cp 6+l 3 5 8
jumper b 6+r 3 6 8
jumper c 7+ 3 6 8
jumper cn 8+ 3 7
jumper Q 13+ 3.5 5.5

pin D 7 input
pin CLK 3
pin RESET_B 4
pin Q 3
pin Q_N 7

# Metal1
wire D 7 0< 0<
wire a 3 0+ 0+
wire a 8 0+ 0+
wire a 6 0+ 4
wire cn 4 0 1+
wire cn 7 1+ 8+
wire cn 3 4+r 5<
wire cn 8 4+r 5<
wire cn 3 8 8+
wire cp 5 0 8
wire cp 3 6> 6+l
wire cp 8 6> 6+l
wire b 3 1 4+l
wire b 8 1 3+
wire b 6 4+l 6+r
wire b 3 6+r 7<
wire b 8 6+r 7<
wire RESET_B 4 3 10
wire CLK 3 5 5
wire c 3 7+ 7+
wire c 8 7+ 7+
wire c 6 7+ 12
wire dn 3 9 11<
wire dn 8 9 11<
wire p3 9 8+ 10>
wire Q 3 12> 13+
wire Q 5.5 12> 13+
wire dn 4.5 11< 14
drop dn 11< 3 4.5
wire Q_N 7 14> 14>

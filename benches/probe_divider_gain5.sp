* Divider feedback taps with the centre tap at a rail
*
* Both outputs sit at VDD/2 while an ideal source holds the centre tap at VDD,
* then at VSS, the farthest an injector could pull it. The string has 200
* units of 5 kohm, with the gain-5 taps 80 units and the gain-100 taps 99
* units from the outputs.

.param runit = 5k

.subckt array4x4 a b
r11 a n1 {runit}
r12 n1 n2 {runit}
r13 n2 n3 {runit}
r14 n3 b {runit}
r21 a m1 {runit}
r22 m1 m2 {runit}
r23 m2 m3 {runit}
r24 m3 b {runit}
r31 a k1 {runit}
r32 k1 k2 {runit}
r33 k2 k3 {runit}
r34 k3 b {runit}
r41 a j1 {runit}
r42 j1 j2 {runit}
r43 j2 j3 {runit}
r44 j3 b {runit}
.ends array4x4

voutp outp 0 1.65
voutn outn 0 1.65
vct ct 0 3.3

* OUTP side
rp80 outp tap5p {80*runit}
rp19 tap5p tap100p {19*runit}
xap tap100p ct array4x4

* OUTN side
xan ct tap100n array4x4
rn19 tap100n tap5n {19*runit}
rn80 tap5n outn {80*runit}

.control
* Pull the centre tap to VDD
op
let ct_vdd_tap5p = v(tap5p)
let ct_vdd_tap5n = v(tap5n)
let ct_vdd_tap100p = v(tap100p)
let ct_vdd_tap100n = v(tap100n)
let ct_vdd_gap5 = 3.3 - v(tap5p)
let ct_vdd_gap100 = 3.3 - v(tap100p)
let ct_vdd_current = -i(vct)
print ct_vdd_tap5p ct_vdd_tap5n ct_vdd_tap100p ct_vdd_tap100n ct_vdd_gap5 ct_vdd_gap100 ct_vdd_current

* Pull the centre tap to VSS
alter vct dc = 0
op
let ct_vss_tap5p = v(tap5p)
let ct_vss_tap5n = v(tap5n)
let ct_vss_tap100p = v(tap100p)
let ct_vss_tap100n = v(tap100n)
let ct_vss_gap5 = v(tap5p)
let ct_vss_gap100 = v(tap100p)
let ct_vss_current = -i(vct)
print ct_vss_tap5p ct_vss_tap5n ct_vss_tap100p ct_vss_tap100n ct_vss_gap5 ct_vss_gap100 ct_vss_current
.endc
.end

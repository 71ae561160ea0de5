* Terminator legs at VDDQ/2 with code 13 on both legs

Vsupply vddq 0 {vdd}
Vground vss 0 0
Ven en 0 {vdd}
Vpad pad 0 {vdd/2}

* code 13: three weight-4 lines and one weight-1 line on each leg
Vpu_m0 pu_m0 0 {vdd}
Vpu_m1 pu_m1 0 {vdd}
Vpu_m2 pu_m2 0 {vdd}
Vpu_m3 pu_m3 0 0
Vpu_m4 pu_m4 0 0
Vpu_m5 pu_m5 0 0
Vpu_m6 pu_m6 0 0
Vpu_l0 pu_l0 0 {vdd}
Vpu_l1 pu_l1 0 0
Vpu_l2 pu_l2 0 0
Vpd_m0 pd_m0 0 {vdd}
Vpd_m1 pd_m1 0 {vdd}
Vpd_m2 pd_m2 0 {vdd}
Vpd_m3 pd_m3 0 0
Vpd_m4 pd_m4 0 0
Vpd_m5 pd_m5 0 0
Vpd_m6 pd_m6 0 0
Vpd_l0 pd_l0 0 {vdd}
Vpd_l1 pd_l1 0 0
Vpd_l2 pd_l2 0 0

Xterm pad en pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq vss terminator

.control
op
let pullup = (v(vddq) - v(pad)) / (-i(Vsupply))
let pulldown = v(pad) / i(Vground)
echo "leg_ohm = $&pullup"
echo "leg_ohm = $&pulldown"
.endc
.end

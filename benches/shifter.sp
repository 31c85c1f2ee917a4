shifter: level shifter delay
.include ../cells/ls_up.sp
vdd  vdd  0 {vdd}
vddd vddd 0 {vddd}
vin  a    0 pulse(0 {vddd} 1u 5n 5n 2u 4u)
rin  a    in 5k
x1   in out outb vdd vddd 0 ls_up
cl   out  0 20f
clb  outb 0 20f
.control
tran 1n 8u
meas tran trise when v(out)={vdd/2} rise=1
meas tran tfall when v(out)={vdd/2} fall=1
let delay_rise_ns = (trise - 1.0025u) * 1e9
let delay_fall_ns = (tfall - 3.0025u) * 1e9
print delay_rise_ns delay_fall_ns
.endc
.end

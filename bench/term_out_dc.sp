term_out_dc testbench, back-termination resistance at the largest line current

* supply at the vcc pin, each side sinking the largest current measured at code 15
vcc vcc 0 {vdd}
isp p 0 6.9m
isn n 0 6.9m
xdut p n vcc 0 term_out

.control
op
let r_p = (v(vcc) - v(p)) / 6.9e-3
let r_n = (v(vcc) - v(n)) / 6.9e-3
echo "r_side_ohm = $&r_p"
echo "r_side_ohm = $&r_n"
.endc
.end

term_in_dc testbench, line-end resistance to VTI with signal and common-mode current

* supply, switch closed as in a running bias, and the bias's 250 uA sink on VTI
vcc vcc 0 {vdd}
vrun run_n 0 0
isink vti 0 250u

* each line carries 2 mA of differential signal, 100 mV a side across 50 ohm, and each end
* 12.5 uA of common-mode current, a quarter of what a source 50 mV above nominal drives into VTI
imp 0 msb_p 2.0125m
imn msb_n 0 1.9875m
ilp 0 lsb_p 2.0125m
iln lsb_n 0 1.9875m
xdut msb_p msb_n lsb_p lsb_n vti run_n vcc 0 term_in

.control
op
let vti_drop = v(vcc) - v(vti)
if vti_drop > 0.5
  echo "VTI is not held by its generator, so no figure is given"
  quit 1
end
let r_mp = (v(msb_p) - v(vti)) / 2.0125e-3
let r_mn = (v(vti) - v(msb_n)) / 1.9875e-3
let r_lp = (v(lsb_p) - v(vti)) / 2.0125e-3
let r_ln = (v(vti) - v(lsb_n)) / 1.9875e-3
let r_msb = (v(msb_p) - v(msb_n)) / 2e-3
let r_lsb = (v(lsb_p) - v(lsb_n)) / 2e-3
echo "r_end_ohm = $&r_mp"
echo "r_end_ohm = $&r_mn"
echo "r_end_ohm = $&r_lp"
echo "r_end_ohm = $&r_ln"
echo "r_diff_msb_ohm = $&r_msb"
echo "r_diff_lsb_ohm = $&r_lsb"
echo "vti_drop_v = $&vti_drop"
.endc
.end

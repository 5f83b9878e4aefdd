core_ratio testbench, MSB-to-LSB tail current ratio at code 8

* supply, reference feed as the bias gives it
vcc vcc 0 {vdd}
iref vcc vb 0.7m

* pair bases at the input common mode, collectors at vcc, each through an ammeter
vcm cm vcc -0.25
vmbp cm mbp 0
vmbn cm mbn 0
vlbp cm lbp 0
vlbn cm lbn 0
vmcp vcc mcp 0
vmcn vcc mcn 0
vlcp vcc lcp 0
vlcn vcc lcn 0

* codes 8 and 8, power-down released
vpd pd 0 0
vm3 m3 0 {vdd}
vl3 l3 0 {vdd}
xcore mbp mbn lbp lbn mcp mcn lcp lcn vb pd 0 0 0 m3 0 0 0 l3 vcc 0 core

* each tail is the sum of its pair's base and collector currents
.control
op
let i_msb = i(vmbp) + i(vmbn) + i(vmcp) + i(vmcn)
let i_lsb = i(vlbp) + i(vlbn) + i(vlcp) + i(vlcn)
if i_lsb < 1e-4
  echo "the LSB tail carries no current, so no figure is given"
  quit 1
end
let i_msb_ma = 1e3*i_msb
let i_lsb_ma = 1e3*i_lsb
let tail_ratio = i_msb/(2*i_lsb)
let vb_v = v(vb)
echo "i_msb_ma = $&i_msb_ma"
echo "i_lsb_ma = $&i_lsb_ma"
echo "vb_v = $&vb_v"
echo "tail_ratio = $&tail_ratio"
.endc
.end

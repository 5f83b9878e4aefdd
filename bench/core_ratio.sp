core_ratio testbench, MSB-to-LSB tail current ratio and reference offset

* supply, reference feed as the bias gives it
vcc vcc 0 {vdd}
iref vcc vb 0.7m

* replica of one reference unit on the bench's own ground, fed its eighth of the feed
* Any rise of the core's ground or VB rail under the array shows as VB above the replica.
irep vcc vbrep 87.5u
xqrep vbrep vbrep erep 0 npn13G2 Nx=1
xrrep erep srep 0 rppd w=1u l=4u b=0
xmrep srep vcc 0 0 sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u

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

* codes 8 and 8 first, power-down released
vpd pd 0 0
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 {vdd}
vl0 l0 0 0
vl1 l1 0 0
vl2 l2 0 0
vl3 l3 0 {vdd}
xcore mbp mbn lbp lbn mcp mcn lcp lcn vb pd m0 m1 m2 m3 l0 l1 l2 l3 vcc 0 core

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
let vb_offset8_mv = 1e3*(v(vb) - v(vbrep))
echo "i_msb_ma = $&i_msb_ma"
echo "i_lsb_ma = $&i_lsb_ma"
echo "vb_v = $&vb_v"
echo "vb_offset8_mv = $&vb_offset8_mv"
echo "tail_ratio = $&tail_ratio"

* codes 15 and 15, the largest current in the rails
let supply = v(vcc)
alter vm0 dc = $&supply
alter vm1 dc = $&supply
alter vm2 dc = $&supply
alter vl0 dc = $&supply
alter vl1 dc = $&supply
alter vl2 dc = $&supply
op
let i_total15 = i(vmbp) + i(vmbn) + i(vmcp) + i(vmcn) + i(vlbp) + i(vlbn) + i(vlcp) + i(vlcn)
if i_total15 < 1e-3
  echo "the tails carry no current at code 15, so no figure is given"
  quit 1
end
let i_total15_ma = 1e3*i_total15
let vb_offset_mv = 1e3*(v(vb) - v(vbrep))
echo "i_total15_ma = $&i_total15_ma"
echo "vb_offset_mv = $&vb_offset_mv"
.endc
.end

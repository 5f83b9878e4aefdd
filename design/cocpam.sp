* cocpam PAM-4 line driver
.subckt cocpam vcc vss msb_p msb_n lsb_p lsb_n out_p out_n pd
+ msb_code0 msb_code1 msb_code2 msb_code3 lsb_code0 lsb_code1 lsb_code2 lsb_code3

* MSB input line, half a section to the tap and half to the termination
* Section C is 127 fF less the tap (40 fF from the gain cell's AC run) and 5 fF of wire.
xlmp msb_p mbp tmp vss line_section c=82f
xlmn msb_n mbn tmn vss line_section c=82f

* LSB input line, one extra section so both paths cross two
* The LSB tap (18 fF) is padded to load its line as the MSB tap does.
xlla lsb_p lxp lyp vss line_section c=127f
xllb lsb_n lxn lyn vss line_section c=127f
xllc lyp lbp tlp vss line_section c=104f
xlld lyn lbn tln vss line_section c=104f

* output line, MSB tap one and a half sections from the load, LSB tap half a section
* Collector taps are 13.5 fF (MSB) and 7 fF (LSB) at balance.
xlom top mcp oyp vss line_section c=108.5f
xlon ton mcn oyn vss line_section c=108.5f
xlop oyp lcp out_p vss line_section c=115f
xloq oyn lcn out_n vss line_section c=115f

* terminations
xtin tmp tmn tlp tln vti run_n vcc vss term_in
xtout top ton vcc vss term_out

* core, the drawn block
xcore mbp mbn lbp lbn mcp mcn lcp lcn vb pd
+ msb_code0 msb_code1 msb_code2 msb_code3 lsb_code0 lsb_code1 lsb_code2 lsb_code3 vcc vss core

* bias, 0.7 mA into VB and 250 uA out of VTI
xbias vcc vss pd vb vti run_n bias

* estimated loads of the routes between the blocks, which are not drawn
cwvti vti vss 20f
cwrun run_n vss 10f
.ends cocpam

* output back termination
.subckt term_out p n vcc vss

* far-end termination, 50 ohm per side to vcc
xrp p vcc vss rppd w=8u l=1.27u b=0 ; 8 um carries 9.6 mA at 1.2 mA/um, above the 6.45 to 7.47 mA of code 15 (vce_ramp iterm_max_ma, four corners at 1.89 V, extracted blocks, run K)
xrn n vcc vss rppd w=8u l=1.27u b=0

* local vcc bypass, 2.7 pF for the collector current steps
xcb1 vcc vss cap_cmim w=30u l=30u
xcb2 vcc vss cap_cmim w=30u l=30u
.ends term_out

* input line terminations
.subckt term_in msb_p msb_n lsb_p lsb_n vti run_n vcc vss

* line ends, 50 ohm per side to VTI
xrmp msb_p vti vss rppd w=8u l=1.27u b=0 ; 50 ohm, wide for 4 mA of common-mode fault current
xrmn msb_n vti vss rppd w=8u l=1.27u b=0
xrlp lsb_p vti vss rppd w=8u l=1.27u b=0
xrln lsb_n vti vss rppd w=8u l=1.27u b=0

* VTI generator, vcc - 0.25 V with the 250 uA sink of the bias
* The switch closes only once the bias runs, so VTI never rises to vcc while
* the sink is off. Its 0.11 kohm is taken out of the resistor.
xpsw vsw run_n vcc vcc sg13_hv_pmos w=80u l=0.45u ng=16 as=11.4p ad=11.4p ps=101u pd=101u ; 28 mV at 250 uA
xrvti vsw vti vss rppd w=2u l=6.6u b=0 ; 0.89 kohm

* keeper divider, 0.86 vcc at 1.6 uA, holds VTI in power-down
xrtop vcc vti vss rhigh w=0.5u l=28u b=1
xrbot vti vss vss rhigh w=0.5u l=36u b=9

* VTI bypass to vcc, 1.35 pF
* Tied to vcc, it carries VTI up with a fast supply ramp before the tails draw current.
xcvti vti vcc cap_cmim w=30u l=30u
.ends term_in

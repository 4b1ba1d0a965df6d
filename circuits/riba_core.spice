* riba_core, first stage with the dual active-capacitance compensation
.subckt riba_core VDD VSS INP INN OUT N1 N2 VBP VBPC VBNC VBN

* tail and input pair
XM0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ 31 uA, 6.4x the bias diode, sets the lowest unity-gain frequency
XM1 FA INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=3 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5 $ weak inversion, 900 um2 for offset
XM2 NB INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=3 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5

* fold sinks
XM3 FA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=8 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 $ 100 uA at 2.7 uA per square keeps vdsat low at ff_hot
XM4 NB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=8 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32

* cascodes, xm6 is the current buffer gmb
XM5 NM VBNC FA VSS sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74 $ 85 uA in weak inversion; short, for less gate capacitance on nb
XM6 N1 VBNC NB VSS sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74

* wide-swing load mirror
XM7A PA NM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=4 ad=18.56 as=27.84 pd=129.16 ps=193.74 $ 6 uA per square lowers its offset weight
XM7B PB NM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=4 ad=18.56 as=27.84 pd=129.16 ps=193.74
XM8A NM VBPC PA VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=2 nf=8 ad=52.2 as=65.25 pd=362.32 ps=452.9 $ long, so pb tracks pa although n1 sits 0.3 V below nm
XM8B N1 VBPC PB VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=2 nf=8 ad=52.2 as=65.25 pd=362.32 ps=452.9

* gma path
* ra is a resistor, not a diode: a diode on na turns off whenever cm2 pulls na up, and the
* ac-boosting gain then jumps, which kept a large step at 100 and 220 pF in a limit cycle
XM15 NA N1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.25 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 1.2x xm9, 37 uA at tt with its higher drain voltage
XRA NA VDD VSS sky130_fd_pr__res_high_po_1p41 l=13 $ 3.3 kohm with twice the gma current of a 6.5 kohm ra, so the na pole doubles at the same a_ac

* cm1, six units
XCM1A NB OUT sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM1B NB OUT sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM1C NB OUT sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM1D NB OUT sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM1E NB OUT sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM1F NB OUT sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6

* cm2, six units, bottom plate on na
* four and five units gave margin back in both loops but left a falling 400 mV step at g = 1 in a
* limit cycle at ss_rclow_110_1v62 and 500 pF
XCM2A N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM2B N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM2C N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM2D N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM2E N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCM2F N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6

.ends

* riba_core, first stage with the dual active-capacitance compensation
.subckt riba_core VDD VSS INP INN OUT N1 N2 VBP VBPC VBNC VBN

* tail and input pair
XM0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 30 uA, 6x the bias diode
XM1 FA INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=3 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5 $ weak inversion, 900 um2 for offset
XM2 NB INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=3 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5

* fold sinks
XM3 FA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=8 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5 $ 110 uA at 3 uA per square keeps vdsat low at ff_hot
XM4 NB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=8 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5

* cascodes, xm6 is the current buffer gmb
XM5 NM VBNC FA VSS sky130_fd_pr__nfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5 $ 90 uA in weak inversion, gmb near 9 gm1
XM6 N1 VBNC NB VSS sky130_fd_pr__nfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5

* wide-swing load mirror
XM7A PA NM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9 $ 6 uA per square lowers its offset weight
XM7B PB NM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
XM8A NM VBPC PA VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=2 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9 $ long, so pb tracks pa although n1 sits 0.3 V below nm
XM8B N1 VBPC PB VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=2 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9

* gma path
XM15 NA N1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 0.8x xm9, so 20 uA
XM16 NA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 uA
XM17 NA NA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the other 12 uA, sets ra for an a_ac near 4

* compensation
XCM1A NB OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ six units as drawn, the generator stops at 30 um
XCM1B NB OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM1C NB OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM1D NB OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM1E NB OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM1F NB OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM2A N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ bottom plate on na, the low-impedance node
XCM2B N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCM2C N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCM2D N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCM2E N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCM2F N2 NA sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
.ends

* riba_bias, beta multiplier with start-up and power-down
.subckt riba_bias VDD VSS EN ENB VBP VBPC VBNC VBN

* beta multiplier, k = 4
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference for every pmos source, 5 uA at 1 uA per square
XMP2 NX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA NX NX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 VBP NX NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 VBP NX NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 VBP NX NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 VBP NX NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=78

* vbn for the fold sinks
XMP3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=8 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ same density as xm3 and xm4

* vbnc, a dense diode sets the fold nodes about 0.25 V up
XMP4 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 uA per square

* vbpc, a dense lvt diode leaves about 0.5 V across xm7
XMN3 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=8 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMP5 PX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA per square
XR2 PX VBPC VSS sky130_fd_pr__res_high_po w=0.69 l=170

* start-up, off once vbn rises
XMS1 SX ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 SX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so a vbn of 0.55 V at ss_cold still beats xms1
XMS3 VBP SX NX VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 VDD SX VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the 40 pF of fold-sink gates, 5 uA alone took 40 us at ss_cold
XMS5 VBPC SX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbpc down with vbn, so n1 is not left low while xm8b is still off

* power-down
XMD1 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5 NX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6 SX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

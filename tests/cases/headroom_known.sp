* headroom case, riba cut down to the five devices of headroom_known.log
.subckt riba VDD VSS IN G0 G1 EN OUT
XAMP VDD VSS IN FB OUT EN ENB riba_amp
XDECODE VDD VSS G0 G1 EN S0 S1 S2 S3 ENB riba_decode
.ends

.subckt riba_amp VDD VSS INP INN OUT EN ENB
XCORE VDD VSS INP INN OUT N1 N2 VBP VBPC VBNC VBN riba_core
XOUTPUT VDD VSS N1 N2 OUT EN ENB riba_output
.ends

.subckt riba_core VDD VSS INP INN OUT N1 N2 VBP VBPC VBNC VBN
XM3 FA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=8 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5
XM8B N1 VBPC PB VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=2 nf=8
+ ad=26.1 as=32.62 pd=182.3 ps=227.9 $ continued line
XCM1 NB OUT sky130_fd_pr__cap_mim_m3_1 w=66 l=66
CW1 N1 VSS 20f
.ends

.subckt riba_output VDD VSS N1 N2 OUT EN ENB
XM14 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XMD1 NG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt riba_decode VDD VSS G0 G1 EN S0 S1 S2 S3 ENB
XMN10 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

VDD VDD 0 1.98
XDUT VDD 0 IN G0 G1 EN OUT riba

.control
op
show m : id vgs vds vdsat vth
.endc
.end

* riba_stage2, common-source second stage
.subckt riba_stage2 VDD VSS N1 N2 VBP ENB HOLD
XM9 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.3 uA per square, so n1 leaves room for xm8b at ss and 110 c; short, for less gate on n1
XM10 N2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 24 uA; short, so n2 carries less drain capacitance

* disable
XMD N2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH N2 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ also sinks xm10 and the cm2 current of a 1 us supply ramp

.ends

* riba_stage2, common-source second stage
.subckt riba_stage2 VDD VSS N1 N2 VBP ENB HOLD
XM9 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.3 uA per square, so n1 leaves room for xm8b at ss and 110 c; short, for less gate on n1
XM10 N2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 24 uA; short, so n2 carries less drain capacitance

* disable
XMD N2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH N2 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ also sinks xm10 and the cm2 current of a 1 us supply ramp

* n2 clamp: keeps n2 from falling so far after a small push on out at g = 1 that m11 and m13 cut off
* and the class-ab crossover holds the loop in a cycle. xmc starts to source into n2 about 0.1 V below
* its rest, at the gate voltage of m11 at a tenth of its density, and passes under 0.2 uA at rest.
XMRP VC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.1 to 1.8 uA
XMR VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ m11's length
XMRC VC VC VR VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt leaves xmrp headroom at ss_cold
XMC N2 VC VDD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the finger of xmrc; one finger keeps n2 light
XMCH VC HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while hold keeps n2 low, or it would fight xmh

.ends

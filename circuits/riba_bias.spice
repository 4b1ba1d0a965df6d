* riba_bias, beta multiplier with start-up and power-down
.subckt riba_bias VDD VSS EN ENB VBP VBPC VBNC VBN HOLD

* beta multiplier, k = 16, in weak inversion
* the current is near n ut ln(16) / r, so gm of the input pair follows 1/r and not the nmos mobility
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference for every pmos source, 5 uA at 1 uA per square
XMP2 NX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA NX NX VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.12 uA per square
XMB1 VBP NX NR VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ four units of xma each
XMB2 VBP NX NR VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XMB3 VBP NX NR VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XMB4 VBP NX NR VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XR1 NR VSS VSS sky130_fd_pr__res_high_po_1p41 l=82.2

* vbn for the fold sinks
XMP3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 uA pays for the gma path; at 5 uA vbn was still rising when hold let go, and out overshot 40% at ff_hot
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=28.5 l=8 nf=2 ad=4.133 as=8.265 pd=29.08 ps=58.16 $ 5% under the density of xm3 and xm4, so the sinks carry 100 uA

* vbnc, a dense diode sets the fold nodes about 0.25 V up
XMP4 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 uA per square

* vbpc, a dense lvt diode leaves about 0.5 V across xm7
XMN3 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=8 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 5 uA
XMP5 PX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA per square
XR2 PX VBPC VSS sky130_fd_pr__res_high_po_0p35 l=83.5 $ about twice the squares at half the current; splits the headroom between xm7 (cold, low r) and xm8a (hot, high r)

* start-up, off once vbn rises
XMS1 SX ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 SX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so a vbn of 0.55 V at ss_cold still beats xms1
XMS3 VBP SX NX VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 VDD SX VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the 40 pF of fold-sink gates, 5 uA alone took 40 us at ss_cold
XMS5 VBPC SX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbpc down with vbn, so n1 is not left low while xm8b is still off

* output hold, released about a microsecond after vbn has risen
* the second stage is held low until the whole bias has settled, or out runs up to the rail while n1 is still
* far from its operating point, and cm2 couples a fast supply ramp into n2
XRH0 EN xrh1 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ ten drawn segments, 0.9 mohm from en, so hold rises with the supply
XRH1 xrh1 xrh2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRH2 xrh2 xrh3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRH3 xrh3 xrh4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRH4 xrh4 xrh5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRH5 xrh5 xrh6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRH6 xrh6 xrh7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRH7 xrh7 xrh8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRH8 xrh8 xrh9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRH9 xrh9 HOLD VSS sky130_fd_pr__res_high_po_0p35 l=100
XMHD HOLD VBND VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so it pulls hold low against xrh soon after vbnd rises, at ss_cold too
XRD0 VBN xrd1 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ ten drawn segments, 0.9 mohm; 0.45 us left out 11% high after en at ss_rclow_110_1v62, as vbn was still rising
XRD1 xrd1 xrd2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD2 xrd2 xrd3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD3 xrd3 xrd4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD4 xrd4 xrd5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD5 xrd5 xrd6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD6 xrd6 xrd7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD7 xrd7 xrd8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD8 xrd8 xrd9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD9 xrd9 VBND VSS sky130_fd_pr__res_high_po_0p35 l=100
XCD VBND VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, with xrd a 0.9 us delay

* power-down
XMD1 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5 NX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6 SX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

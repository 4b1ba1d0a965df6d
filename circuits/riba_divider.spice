* riba_divider, feedback string and gain switches

.subckt riba_divider VSS OUT FB S0 S1 S2 S3

* end dummies for matching
XRD0 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=18.3

* string, tap 30 (OUT) down to tap 0 (VSS)
* about 1.1 kohm a unit at tt and 27 c, 33.2 kohm for the string, at a width the kit draws
XR30 OUT t29 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR29 t29 t28 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR28 t28 t27 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR27 t27 t26 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR26 t26 t25 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR25 t25 t24 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR24 t24 t23 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR23 t23 t22 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR22 t22 t21 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR21 t21 t20 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR20 t20 t19 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR19 t19 t18 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR18 t18 t17 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR17 t17 t16 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR16 t16 t15 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR15 t15 t14 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR14 t14 t13 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR13 t13 t12 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR12 t12 t11 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR11 t11 t10 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR10 t10 t9 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR9 t9 t8 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR8 t8 t7 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR7 t7 t6 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR6 t6 t5 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR5 t5 t4 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR4 t4 t3 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR3 t3 t2 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR2 t2 t1 VSS sky130_fd_pr__res_high_po_5p73 l=18.3
XR1 t1 VSS VSS sky130_fd_pr__res_high_po_5p73 l=18.3

* gain select switches, FB side on the drain
* w = 4 gives 0.90 kohm at ss, 1.62 V, -10 C with 0.6 V on both ends
* and is kept no wider because the four drains load FB
XM0 FB S0 OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ g = 1
XM1 FB S1 t24 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ g = 1.25
XM2 FB S2 t20 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ g = 1.5
XM3 FB S3 t15 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ g = 2

* lead capacitor
* the tap resistance against the input-pair gate on fb is a pole inside the loop at every gain above 1,
* so 4 pF across the upper string cancels it, and s0 shorts it out at gain 1
XCLA FB OUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCLB FB OUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCLC FB OUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26

.ends riba_divider

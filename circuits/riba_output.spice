* riba_output, class-ab output with feedforward pull-down
.subckt riba_output VDD VSS N1 N2 OUT EN ENB
XM11 NG N2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ wide for gm3 at the same current, and 14 um left a 100 uA load step cycling at ss_cold and 100 pF
XM12 NG NG VDD VDD sky130_fd_pr__pfet_01v8 w=7.56 l=0.18 nf=1 ad=2.192 as=2.192 pd=15.7 ps=15.7 $ short channel keeps the ng pole well above the inner loop
XM13 OUT NG VDD VDD sky130_fd_pr__pfet_01v8 w=37.8 l=0.18 nf=5 ad=6.577 as=6.577 pd=47.1 ps=47.1 $ five fingers of xm12, a larger ratio let a falling step start a limit cycle
XM14 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=67.5 l=1 nf=3 ad=13.05 as=13.05 pd=91.16 ps=91.16 $ 3.75x xm9 sets the 90 uA quiescent current

* disable
XMD1 NG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

CW1 NG VSS 20f
.ends

* riba_output, class-ab output with feedforward pull-down
.subckt riba_output VDD VSS N1 N2 OUT EN ENB
XM11 NG N2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm3 traded between the loops: 9 um costs about a degree of inner margin, 7 um one of outer margin at in 0.2 v
XM12 NG NG VDD VDD sky130_fd_pr__pfet_01v8 w=7.56 l=0.18 nf=1 ad=2.192 as=2.192 pd=15.7 ps=15.7 $ short channel keeps the ng pole well above the inner loop
XM13 OUT NG VDD VDD sky130_fd_pr__pfet_01v8 w=37.8 l=0.18 nf=5 ad=6.577 as=6.577 pd=47.1 ps=47.1 $ five fingers of xm12, a larger ratio let a falling step start a limit cycle
XM14 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=16.875 l=0.25 nf=3 ad=3.262 as=3.262 pd=23.66 ps=23.66 $ 3.75x xm9 at its length sets the quiescent current, 95 uA at tt

* disable
XMD1 NG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends

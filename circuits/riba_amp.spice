* riba_amp, three-stage amplifier
.subckt riba_amp VDD VSS INP INN OUT EN ENB
XBIAS VDD VSS EN ENB VBP VBPC VBNC VBN HOLD riba_bias
XCORE VDD VSS INP INN OUT N1 N2 VBP VBPC VBNC VBN riba_core
XSTAGE2 VDD VSS N1 N2 VBP ENB HOLD riba_stage2
XOUTPUT VDD VSS N1 N2 OUT EN ENB riba_output

* joins between the leaves until the top cell is drawn, from the floorplan in the layout notes
* bench/inner.sp cuts the loop inside this level and carries the same two values
CJN1 N1 VSS 10f
CJN2 N2 VSS 8f
.ends

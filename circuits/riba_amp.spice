* riba_amp, three-stage amplifier
.subckt riba_amp VDD VSS INP INN OUT EN ENB
XBIAS VDD VSS EN ENB VBP VBPC VBNC VBN HOLD riba_bias
XCORE VDD VSS INP INN OUT N1 N2 VBP VBPC VBNC VBN riba_core
XSTAGE2 VDD VSS N1 N2 VBP ENB HOLD riba_stage2
XOUTPUT VDD VSS N1 N2 OUT EN ENB riba_output

* the joins of N1 and N2 load the benches through bench/joins.inc
.ends

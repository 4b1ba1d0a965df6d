* wire loads of the joins of N1 and N2 between riba_amp's leaves, until the top cell is drawn
* floorplan in the layout notes: about 120 um of N1 and 100 um of N2 at the core's metal-3
* trunk density of about 0.08 fF per um. They stay out of riba_amp, since netgen refuses ideal
* elements in a subcircuit that LVS reads, and each deck hangs them on its own path to N1 and N2
.param cjn1=10f cjn2=8f

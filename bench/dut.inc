RIN SRC IN 1k
XDUT VDD 0 IN G0 G1 EN OUT riba
RL OUT 0 20k
CL OUT 0 {cload}

* joins of N1 and N2 between riba_amp's leaves
.include joins.inc
CJN1 xdut.xamp.n1 0 {cjn1}
CJN2 xdut.xamp.n2 0 {cjn2}

* holds the transient step near 0.45 ns from train_start on, where a deck that runs with a coarse maximum
* step begins to judge: a corner of vmark cuts the coarse step, and three 300 MHz sines 60 degrees apart
* on small capacitors then set the truncation-error step; one of them always has a steep third
* derivative, so the step stays even and is seldom rejected, in fewer steps than one sine or a train of
* breakpoints. The deck sets train_start and checks the steps with steps.inc.
VMARK MARK 0 pwl(0 0 {train_start} 0 {train_start + 1n} 1)
RMARK MARK 0 1k
VTRAIN1 TRAIN1 0 sin(0 1 300meg {train_start} 0 0)
RTRAIN1 TRAIN1 TC1 1k
CTRAIN1 TC1 0 1p
VTRAIN2 TRAIN2 0 sin(0 1 300meg {train_start} 0 60)
RTRAIN2 TRAIN2 TC2 1k
CTRAIN2 TC2 0 1p
VTRAIN3 TRAIN3 0 sin(0 1 300meg {train_start} 0 120)
RTRAIN3 TRAIN3 TC3 1k
CTRAIN3 TC3 0 1p

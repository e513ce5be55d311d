Bastrel summing nodes through input steps, slow mode
.param fs=256k
.param slow=1
.param tmax=40n
.include modulator.inc
.include sumnode.inc
.end

Bastrel summing nodes through input steps, fast mode
.param fs=1.024meg
.param slow=0
.param tmax=10n
.include modulator.inc
.include sumnode.inc
.end

Bastrel DC transfer, fast mode
.param xin=0
.param fs=1.024meg
.param slow=0
.param tmax=10n
.include modulator.inc
.include transfer.inc
.end

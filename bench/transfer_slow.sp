Bastrel DC transfer, slow mode
.param xin=0
.param fs=256k
.param slow=1
.param tmax=40n
.include modulator.inc
.include transfer.inc
.end

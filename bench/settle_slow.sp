Integrator 1 settling, slow mode, worst-case steps from the clear state and from a lifted state
.param tc=3.90625u slow=1
.param tstep=0.5n tmax=4n
.include settle.inc
.end

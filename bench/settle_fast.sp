Integrator 1 settling, fast mode, worst-case steps from the clear state and from a lifted state
.param tc=976.5625n slow=0
.param tstep=0.2n tmax=2n
.include settle.inc
.end

Integrator 1 settling, slow mode, worst-case step from the clear state
.param tc=3.90625u td=600n slow=1
.param tstep=0.5n tmax=1n
.include settle.inc
.end

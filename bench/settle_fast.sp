Integrator 1 settling, fast mode, worst-case step from the clear state
.param tc=976.5625n td=150n slow=0
.param tstep=0.2n tmax=0.5n
.include settle.inc
.end

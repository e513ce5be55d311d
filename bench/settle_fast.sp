Integrator 1 settling, fast mode, worst-case steps from the clear state and from a lifted state
* tclear is the latest release of clear over the corners (ready after 13.8 us at ss_cold, then two edges)
.param tc=976.5625n slow=0 tclear=17u
.param tstep=0.2n tmax=5n
.include settle.inc
.end

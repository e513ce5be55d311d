Integrator 1 settling, slow mode, worst-case steps from the clear state and from a lifted state
* tclear is the latest release of clear over the corners (ready after 13.8 us at ss_cold, then two edges)
.param tc=3.90625u slow=1 tclear=23u
.param tstep=0.5n tmax=10n
.include settle.inc
.end

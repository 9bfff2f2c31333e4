* supply, references and bias current as the chip gives them
vsupply vdd 0 pwl(0 {vstart*vdd} {tramp} {vdd})
vcmsrc vcm_src 0 0.6
rcm vcm_src vcm 1k
ccm vcm 0 10p
vicmsrc vicm_src 0 {vicm}
ricm vicm_src vicm 1k
cicm vicm 0 10p
ibsrc vdd ibias 10u
rbsrc vdd ibias 10meg
vslowsrc slow 0 {slow*vdd}
vfastsrc fast 0 {fast*vdd}

* Master period and samples. Hold starts at count khold of nper, and slow
* overrides fast as in the phase generator.
.param fast = 0
.param tmaster = 12.5n
.param nper = {slow > 0.5 ? 64 : (fast > 0.5 ? 8 : 16)}
.param khold = {slow > 0.5 ? 32 : (fast > 0.5 ? 3 : 8)}

* Samples ahead of the measured ones. The fast range's 25 ns refresh moves the
* CMFB levels less each sample, so it takes four to settle from the designed values.
.param nlead = {slow > 0.5 ? 2 : (fast > 0.5 ? 4 : 2)}
.csparam nlead = {nlead}
.param tsample = {nper*tmaster}
.param vicm = 0.3
.param vincm = 0.6

* supply ramp, flat unless startup sets it
.param vstart = 1
.param tramp = 1n

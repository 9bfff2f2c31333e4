* power: mean supply current over whole samples, the phase generator as kit transistors

.include sources.inc
.include clock.inc
.include phases_gates.inc
.param fin = {3/(16*tsample)}
vinpsrc inp_src 0 sin({vincm} 0.3 {fin} 0 0 30)
vinnsrc inn_src 0 sin({vincm} -0.3 {fin} 0 0 30)
.include core.inc
.include designed.inc
.csparam measured = {slow > 0.5 ? 1 : 2}

.control
save i(vsupply) v(vdd)

* Lead samples to settle, then two measured, or one in the slow range, whose
* 800 ns period makes this the longest run of the sign-off.
let input = @vinpsrc[sin]
let sample = 3/(16*input[2])
let start = nlead*sample
let stop = start + measured*sample
tran 0.5n $&stop
meas tran supply_a avg i(vsupply) from=$&start to=$&stop
let power_mw = -1e3*supply_a*v(vdd)[0]
print power_mw
.endc

* settle: settling of a full-scale step from the start of hold, clock stopped in the third hold

.include sources.inc
.include clock.inc
.include phases_cosim.inc

* +0.6 V and -0.6 V differential on alternate samples, switching in mid-hold
.param tflip = {2.5*tmaster + (khold - 1)*tmaster + tsample/4}
vinpsrc inp_src 0 pulse({vincm-0.3} {vincm+0.3} {tflip} 1n 1n {tsample-1n} {2*tsample})
vinnsrc inn_src 0 pulse({vincm+0.3} {vincm-0.3} {tflip} 1n 1n {tsample-1n} {2*tsample})
.include core.inc
.include designed.inc

* the hold after the lead samples starts at tlast; the clock stops one master period later
.param tlast = {2.5*tmaster + (khold - 1)*tmaster + nlead*tsample}
.param tclkstop = {tlast + tmaster}

.control
save v(outp) v(outn) v(xdut.p2)
* run until three quarters of a sample after tlast
let clock = @vclkstop[pulse]
let input = @vinpsrc[pulse]
let stop = clock[2] + 0.375*input[6]
tran 0.5n $&stop
let phi2 = v(xdut.p2)
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata settle.dat phi2 vod
.endc

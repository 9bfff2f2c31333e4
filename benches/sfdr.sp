* sfdr: 64-point coherent record at fbin/64 of the sample rate, read at the falling edge of HOLD

.include sources.inc
.include clock.inc
.include phases_cosim.inc

* 1.2 Vpp differential at fbin/64 fs, fbin odd so that the 64 samples take 64 different phases
.param fbin = 11
.param fin = {fbin/(64*tsample)}
vinpsrc inp_src 0 sin({vincm} 0.3 {fin} 0 0 30)
vinnsrc inn_src 0 sin({vincm} -0.3 {fin} 0 0 30)
.include core.inc
.include designed.inc

.csparam fbin = {fbin}
.csparam record_stop = {(nlead + 64)*tsample}

.control
save v(outp) v(outn) v(hold_adc)

* the post reads the bin from this line
print fbin

* lead samples to settle and 64 recorded
tran 0.5n $&record_stop
let hold = v(hold_adc)
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sfdr.dat hold vod
.endc

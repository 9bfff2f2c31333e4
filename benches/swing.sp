* swing: held output and OTA input over a staircase of dc inputs, for the open-loop gain over the swing

.include sources.inc
.include clock.inc
.include phases_cosim.inc

* lead samples at -0.6 V, then -0.6 to +0.6 V differential in 0.2 V steps, changed in mid-hold
.param tflip = {2.5*tmaster + (khold - 1)*tmaster + tsample/4 + (nlead - 2)*tsample}
vinpsrc inp_src 0 pwl(0 {vincm-0.3}
+ {tflip+2*tsample} {vincm-0.3} {tflip+2*tsample+1n} {vincm-0.2}
+ {tflip+3*tsample} {vincm-0.2} {tflip+3*tsample+1n} {vincm-0.1}
+ {tflip+4*tsample} {vincm-0.1} {tflip+4*tsample+1n} {vincm}
+ {tflip+5*tsample} {vincm} {tflip+5*tsample+1n} {vincm+0.1}
+ {tflip+6*tsample} {vincm+0.1} {tflip+6*tsample+1n} {vincm+0.2}
+ {tflip+7*tsample} {vincm+0.2} {tflip+7*tsample+1n} {vincm+0.3})
vinnsrc inn_src 0 pwl(0 {vincm+0.3}
+ {tflip+2*tsample} {vincm+0.3} {tflip+2*tsample+1n} {vincm+0.2}
+ {tflip+3*tsample} {vincm+0.2} {tflip+3*tsample+1n} {vincm+0.1}
+ {tflip+4*tsample} {vincm+0.1} {tflip+4*tsample+1n} {vincm}
+ {tflip+5*tsample} {vincm} {tflip+5*tsample+1n} {vincm-0.1}
+ {tflip+6*tsample} {vincm-0.1} {tflip+6*tsample+1n} {vincm-0.2}
+ {tflip+7*tsample} {vincm-0.2} {tflip+7*tsample+1n} {vincm-0.3})
.include core.inc
.include designed.inc

.csparam swing_stop = {tflip + 9*tsample}

.control
save v(outp) v(outn) v(hold_adc) v(xdut.ota_inp) v(xdut.ota_inn)
tran 0.5n $&swing_stop
let hold = v(hold_adc)
let vod = v(outp) - v(outn)
let vid = v(xdut.ota_inp) - v(xdut.ota_inn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata swing.dat hold vod vid
.endc

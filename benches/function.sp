* function: held samples of a full-scale sine at 3/16 of the sample rate against the input

.include sources.inc
.include clock.inc
.include phases_cosim.inc

* 1.2 Vpp differential at 3/16 fs
.param fin = {3/(16*tsample)}
vinpsrc inp_src 0 sin({vincm} 0.3 {fin} 0 0 30)
vinnsrc inn_src 0 sin({vincm} -0.3 {fin} 0 0 30)
.include core.inc
.include designed.inc

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1e) v(xdut.p2) v(hold_adc) v(xdut.ota_inp) v(xdut.ota_inn) v(vdd)
save v(xdut.xota.x1) v(xdut.xota.x2)

* lead samples to settle and eight measured, and half a sample more for the last phi2 falling edge
let input = @vinpsrc[sin]
let stop = (nlead + 8.5)*3/(16*input[2])
tran 0.5n $&stop
let phi1e = v(xdut.p1e)
let phi2 = v(xdut.p2)
let hold = v(hold_adc)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2
let vina = v(xdut.ota_inp)
let vinb = v(xdut.ota_inn)
let vx = v(xdut.xota.x1) - v(xdut.xota.x2)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata function.dat phi1e phi2 hold vid vod voc vina vinb vx
.endc

* designed values at time zero, so the lead samples reach steady state; the fast
* range's doubled stage widths need their own CMFB levels
.param ctrl1_designed = {slow > 0.5 ? 0.41 : (fast > 0.5 ? 0.45 : 0.41)}
.param ctrl2_designed = {slow > 0.5 ? 0.63 : (fast > 0.5 ? 0.59 : 0.63)}
.ic v(outp)=0.6 v(outn)=0.6 v(xdut.xota.ctrl1)={ctrl1_designed} v(xdut.xota.ctrl2)={ctrl2_designed} v(xdut.ota_inp)=0.3 v(xdut.ota_inn)=0.3

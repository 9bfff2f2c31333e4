* loops: stability of the differential, common-mode and servo loops in hold, switches frozen

.include sources.inc
.include phases_frozen.inc
* zero differential input, so hold rests at mid-swing
vinpsrc inp_src 0 {vincm}
vinnsrc inn_src 0 {vincm}
.include core.inc

.include frozen.inc

* injection at the node before each break
iexdp 0 xdut.ota_inp dc 0 ac 0
iexdn 0 xdut.ota_inn dc 0 ac 0
iex1p 0 xdut.xota.x1 dc 0 ac 0
iex1n 0 xdut.xota.x2 dc 0 ac 0
iex2p 0 outp dc 0 ac 0
iex2n 0 outn dc 0 ac 0
iexs1 0 xdut.xbias.d1 dc 0 ac 0
iexs2 0 xdut.xbias.d2 dc 0 ac 0

* ac forcing at each break, open until its capacitor grows
cfc1 xdut.xota.ctrl1 fc1 1e-21
cfc2 xdut.xota.ctrl2 fc2 1e-21
cfb1 xdut.vb1 fb1 1e-21
cfb2 xdut.vb2 fb2 1e-21
vfc1 fc1 0 dc 0 ac 0
vfc2 fc2 0 dc 0 ac 0
vfb1 fb1 0 dc 0 ac 0
vfb2 fb2 0 dc 0 ac 0

.control
save all

.include frozen.ctl

set wr_singlescale
set wr_vecnames

* closed loops, one excitation before each break
alter @iexdp[acmag] = 1
alter @iexdn[acmag] = 1
alter @iexdn[acphase] = 180
alter @iex1p[acmag] = 1
alter @iex1n[acmag] = 1
alter @iex2p[acmag] = 1
alter @iex2n[acmag] = 1
alter @iexs1[acmag] = 1
alter @iexs2[acmag] = 1
ac dec 20 10k 10g
wrdata loops_closed.dat v(xdut.ota_inp) v(xdut.ota_inn) v(outp) v(outn) v(xdut.xota.x1) v(xdut.xota.x2) v(xdut.xota.ctrl1) v(xdut.xota.ctrl2) v(xdut.xbias.d1) v(xdut.xbias.d2) v(xdut.vb1) v(xdut.vb2)
alter @iexdp[acmag] = 0
alter @iexdn[acmag] = 0
alter @iex1p[acmag] = 0
alter @iex1n[acmag] = 0
alter @iex2p[acmag] = 0
alter @iex2n[acmag] = 0
alter @iexs1[acmag] = 0
alter @iexs2[acmag] = 0

* differential loop, output difference forced
alter @vfdm[acmag] = 1
alter cfdm = 1
ac dec 20 10k 10g
wrdata loops_dm.dat v(xdut.ota_inp) v(xdut.ota_inn) v(outp) v(outn)
alter cfdm = 1e-21

* stage-1 common-mode loop, CTRL1 forced
alter @vfc1[acmag] = 1
alter cfc1 = 1
ac dec 20 10k 10g
wrdata loops_cm1.dat v(xdut.xota.x1) v(xdut.xota.x2) v(xdut.xota.ctrl1)
alter cfc1 = 1e-21

* stage-2 common-mode loop, CTRL2 forced
alter @vfc2[acmag] = 1
alter cfc2 = 1
ac dec 20 10k 10g
wrdata loops_cm2.dat v(outp) v(outn) v(xdut.xota.ctrl2)
alter cfc2 = 1e-21

* servo loops, each output forced
alter @vfb1[acmag] = 1
alter cfb1 = 1
ac dec 20 10k 10g
wrdata loops_servo1.dat v(xdut.xbias.d1) v(xdut.vb1)
alter cfb1 = 1e-21
alter @vfb2[acmag] = 1
alter cfb2 = 1
ac dec 20 10k 10g
wrdata loops_servo2.dat v(xdut.xbias.d2) v(xdut.vb2)
alter cfb2 = 1e-21
.endc
.end

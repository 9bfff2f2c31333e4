* frozen hold: charge keepers on the floating nodes (see frozen.ctl)

* Charge keepers, 1 Gohm each and noiseless (bench elements), so they carry no
* signal above 10 kHz and add nothing to .noise. The OTA inputs follow the
* differential voltage across the hold capacitors, and each CTRL node follows
* the common mode that its network senses. This closes the loops at dc as the
* switched capacitors do. The input common mode is pinned, since following the
* output there would close a loop that the circuit lacks.
ekeep1 keep1 off1 xdut.botn xdut.botp 0.5
voff1 off1 0 0.3
rkeep1 keep1 xdut.ota_inp 1G noisy=0
ekeep2 keep2 off2 xdut.botp xdut.botn 0.5
voff2 off2 0 0.3
rkeep2 keep2 xdut.ota_inn 1G noisy=0
ekeep3a keep3a off3 xdut.xota.x1 0 0.5
ekeep3 keep3 keep3a xdut.xota.x2 0 0.5
voff3 off3 0 -0.04
rkeep3 keep3 xdut.xota.ctrl1 1G noisy=0
ekeep4a keep4a off4 outp 0 0.5
ekeep4 keep4 keep4a outn 0 0.5
voff4 off4 0 0.03
rkeep4 keep4 xdut.xota.ctrl2 1G noisy=0

* Differential output forcing, open until its capacitor grows. It is ac only,
* so every forced run keeps the frozen operating point.
cfdm outp fdm 1e-21
vfdm fdm outn dc 0 ac 0

* The frozen .op starts from the designed hold state, since from zero it
* finds no solution at the corners without ngspice's transient fallback.
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.xota.ctrl1)=0.41 v(xdut.xota.ctrl2)=0.63 v(xdut.ota_inp)=0.3 v(xdut.ota_inn)=0.3

* noise: differential output noise in hold, a .noise estimate of the frozen hold plus kT/C

.include sources.inc
.include phases_frozen.inc
vinpsrc inp_src 0 {vincm} ac 1
vinnsrc inn_src 0 {vincm}
.include core.inc
.include frozen.inc

* a hold capacitor of the same size, for CH at this corner
xcref cref 0 cap_cmim w=18.205u l=18.205u
vcref cref 0 dc 0 ac 0

.control
.include frozen.ctl

* output noise of the frozen hold; .noise gives no sampled noise, so kT/C is added after
echo "noise: a .noise estimate of the frozen hold, plus kT/C in the post script"
noise v(outp,outn) vinpsrc dec 20 1k 10g
let onoise_uv = 1e6*onoise_total
print onoise_uv

* Cp from the feedback factor CH/(CH + Cp), with the outputs forced differentially
alter @vfdm[acmag] = 1
alter cfdm = 1
alter @vcref[acmag] = 1
ac lin 1 1meg 1meg
let beta = real((v(xdut.ota_inn) - v(xdut.ota_inp))/(v(outp) - v(outn)))
let ch = abs(imag(i(vcref)))/(2*pi*1e6)
let cp_ff = 1e15*ch*(1/beta - 1)
print cp_ff
.endc

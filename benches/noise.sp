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

* While phi1 is high the input switches hold the bottom plates at the source, an
* ac ground. An operating point leaves the bootstrapped switches without their
* boost, so these capacitors stand in for them while Cp is measured.
cbotp xdut.botp 0 1e-21
cbotn xdut.botn 0 1e-21

* differential current into the OTA inputs, for their capacitance
iexdp 0 xdut.ota_inp dc 0 ac 0
iexdn 0 xdut.ota_inn dc 0 ac 0

.control
* The OTA inputs float from the fall of phi1e, when the top plates leave
* VICM, to the fall of HOLD, when the ADC samples.
let early = @vphi1e[pulse]
let strobe = @vhold[pulse]
let float_ns = 1e9*((strobe[2] + strobe[3] + strobe[5]) - (early[2] + early[3]))
print float_ns

.include frozen.ctl
let value = v(vdd)
set high_level = $&value
set wr_singlescale
set wr_vecnames

* output noise of the frozen hold, each contribution integrated from 1 kHz
echo "noise: a .noise estimate of the frozen hold, plus kT/C in the post script"
noise v(outp,outn) vinpsrc dec 20 1k 10g 1
let onoise_uv = 1e6*onoise_total
print onoise_uv
print all > noise_split.txt

* Gate and junction leakage into the floating OTA inputs makes a 1/f^2 output
* spectrum, so its .noise integral grows as the lower bound falls. The post
* script replaces it by the charge that the leakage puts on the node over the
* floating time, and reads its level here, well above the keepers' corner.
noise v(outp,outn) vinpsrc dec 1 10k 100k 1
setplot previous
wrdata noise_leakage.dat all

* The OTA input capacitance Cp of the kT/C term is the one at the sampling
* instant, just after phi1e falls, when both shorts still hold the OTA. In hold
* the input pair's Cgd follows the stage-1 gain, which depends on frequency, so
* the hold figure (cp_hold_ff) only stands for the record.
alter @vinpsrc[acmag] = 0
alter cfdm = 1
alter @vcref[acmag] = 1
alter @iexdp[acmag] = 1
alter @iexdn[acmag] = 1
alter @iexdn[acphase] = 180
ac lin 1 1meg 1meg
let ch = abs(imag(i(vcref)))/(2*pi*1e6)
let ch_ff = 1e15*ch
set ch_level = $&ch
let side = 2/(v(xdut.ota_inp) - v(xdut.ota_inn))
let cp_hold_ff = 1e15*(imag(side)/(2*pi*1e6) - ch)
print ch_ff cp_hold_ff

* sampling instant: phi1 high, phi1e and phi2 low, output forcing open
alter @vphi1[pulse] = [ $high_level $high_level 0 1n 1n 1 2 ]
alter @vphi1b[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vphi2[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vphi2b[pulse] = [ $high_level $high_level 0 1n 1n 1 2 ]
alter @vhold[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter cfdm = 1e-21
alter @vcref[acmag] = 0
alter cbotp = 1
alter cbotn = 1
op
ac lin 1 1meg 1meg
let side = 2/(v(xdut.ota_inp) - v(xdut.ota_inn))
let cp_ff = 1e15*(imag(side)/(2*pi*1e6) - $ch_level)
print cp_ff
.endc

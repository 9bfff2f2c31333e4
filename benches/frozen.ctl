* frozen hold: run to a hold, keep its charges, freeze the switches

* the lead samples and three quarters of the next, so the run stops in hold
let shape = @vphi1[pulse]
let stop = (nlead + 0.75)*shape[6]
tran 0.5n $&stop

* capacitor voltages at the end of the run
let last = length(time) - 1
let value = v(xdut.ota_inp)[last] - (v(xdut.botn)[last] - v(xdut.botp)[last])/2
alter voff1 dc = $&value
let value = v(xdut.ota_inn)[last] - (v(xdut.botp)[last] - v(xdut.botn)[last])/2
alter voff2 dc = $&value
let value = v(xdut.xota.ctrl1)[last] - (v(xdut.xota.x1)[last] + v(xdut.xota.x2)[last])/2
alter voff3 dc = $&value
let value = v(xdut.xota.ctrl2)[last] - (v(outp)[last] + v(outn)[last])/2
alter voff4 dc = $&value
let value = v(outp)[last] - v(outn)[last]
set held_vod = $&value
let value = (v(xdut.ota_inp)[last] + v(xdut.ota_inn)[last])/2
set held_vic = $&value
let value = (v(xdut.xota.x1)[last] + v(xdut.xota.x2)[last])/2
set held_vxc = $&value
let value = (v(outp)[last] + v(outn)[last])/2
set held_voc = $&value

* Switches frozen: .ac takes its operating point from the pulses at time
* zero, so every phase source is turned into its hold level.
let high = v(vdd)[last]
alter @vphi1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vphi1b[pulse] = [ $&high $&high 0 1n 1n 1 2 ]
alter @vphi1e[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vphi1eb[pulse] = [ $&high $&high 0 1n 1n 1 2 ]
alter @vphi2[pulse] = [ $&high $&high 0 1n 1n 1 2 ]
alter @vphi2b[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vhold[pulse] = [ $&high $&high 0 1n 1n 1 2 ]

* Gate leakage drops up to a few hundred mV across each keeper at ff_hot, and
* the loops turn that into an offset of what they sense. Each offset is trimmed
* until the sensed voltages of the frozen state meet the transient's within
* 10 uV. The stage-1 and stage-2 common modes pull on each other, so this takes
* up to about 15 steps.
set trim_steps = 0
repeat 40
  op
  let miss_vod = v(outp) - v(outn) - $held_vod
  let miss_vic = (v(xdut.ota_inp) + v(xdut.ota_inn))/2 - $held_vic
  let miss_vxc = (v(xdut.xota.x1) + v(xdut.xota.x2))/2 - $held_vxc
  let miss_voc = (v(outp) + v(outn))/2 - $held_voc
  if abs(miss_vod) < 1e-5 & abs(miss_vic) < 1e-5 & abs(miss_vxc) < 1e-5 & abs(miss_voc) < 1e-5
    break
  end
  let value = $trim_steps + 1
  set trim_steps = $&value
  let value = @voff1[dc] - miss_vod/2 - miss_vic
  alter voff1 dc = $&value
  let value = @voff2[dc] + miss_vod/2 - miss_vic
  alter voff2 dc = $&value
  let value = @voff3[dc] + miss_vxc
  alter voff3 dc = $&value
  let value = @voff4[dc] + miss_voc
  alter voff4 dc = $&value
end
op

* the frozen state against the transient
let frozen_vod_mv = 1e3*(v(outp) - v(outn) - $held_vod)
let frozen_voc_mv = 1e3*((v(outp) + v(outn))/2 - $held_voc)
echo "trim_steps = $trim_steps"
print frozen_vod_mv frozen_voc_mv


* common-mode levels of the frozen hold, for the model's loops
let held_voc_v = (v(outp) + v(outn))/2
let held_vxc_v = (v(xdut.xota.x1) + v(xdut.xota.x2))/2
let vcm_v = v(vcm)
let vcm1_v = v(xdut.vcm1)
print held_voc_v held_vxc_v vcm_v vcm1_v

* diag_devices: operating point of the OTA devices in the frozen hold, schematic only

.include sources.inc
.include phases_frozen.inc
vinpsrc inp_src 0 {vincm}
vinnsrc inn_src 0 {vincm}
.include core.inc
.include designed.inc
.include frozen.inc

.control
save all
.include frozen.ctl

* Device parameters are read by name, so this deck needs the schematic
* (signoff sim ... --schematic) and never runs in CI.
echo "device ids_ua gm_us gm_id gds_us vds_mv vdss_mv margin_mv cgg_ff"
let headroom_mv = 1e3
set worst = none
foreach side 1 2
 if $side = 1
  set model = nsg13_lv_pmos
  set devices = ( xmt xm1a xm1b xm2a xm2b xm7 xm8 )
 else
  set model = nsg13_lv_nmos
  set devices = ( xm3 xm4 xm5 xm6 xmz1 xmz2 )
 end
 foreach device $devices
  let ids = 1e6*abs(@n.xdut.xota.{$device}.{$model}[ids])
  let gm = 1e6*@n.xdut.xota.{$device}.{$model}[gm]
  let gm_id = gm/ids
  let gds = 1e6*@n.xdut.xota.{$device}.{$model}[gds]
  let vds = 1e3*abs(@n.xdut.xota.{$device}.{$model}[vds])
  let vdss = 1e3*abs(@n.xdut.xota.{$device}.{$model}[vdss])
  let margin = vds - vdss
  let cgg = 1e15*@n.xdut.xota.{$device}.{$model}[cgg]
  echo "$device $&ids $&gm $&gm_id $&gds $&vds $&vdss $&margin $&cgg"

  * Rz runs in triode by design, so it sets no headroom
  if gm > 1
   if margin < headroom_mv
    let headroom_mv = margin
    set worst = $device
   end
  end
 end
end
print headroom_mv
echo "headroom set by $worst"

* net leakage that each keeper supplies to an OTA input
let keeper_inp_pa = 1e12*(v(keep1) - v(xdut.ota_inp))/1e9
let keeper_inn_pa = 1e12*(v(keep2) - v(xdut.ota_inn))/1e9
print keeper_inp_pa keeper_inn_pa
let gate_inp_pa = 1e12*(@n.xdut.xota.xm2a.nsg13_lv_pmos[ige] + @n.xdut.xota.xm2b.nsg13_lv_pmos[ige])
print gate_inp_pa
.endc
.end

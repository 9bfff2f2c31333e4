* diag_devices: OTA devices in the frozen hold, with their noise, on the schematic only

.param slow = 0
.include sources.inc
.include phases_frozen.inc
vinpsrc inp_src 0 {vincm} ac 1
vinnsrc inn_src 0 {vincm}
.include core.inc
.include frozen.inc

.control
save all
.include frozen.ctl

* Device parameters are read by instance name, which the extracted core does
* not keep, so this deck runs with --schematic and never in CI.
echo "device ids_ua gm_us gm_id gds_us vds_mv vdsat_mv margin_mv cgg_ff"
let headroom_mv = 1e3
set worst = none
foreach side 1 2
  if $side = 1
    set model = nsg13_lv_pmos
    set devices = ( xmt xmtf xm1a xm1b xm2a xm2b xm7 xm8 )
  else
    set model = nsg13_lv_nmos
    set devices = ( xm3 xm4 xm3f xm4f xm5 xm6 xm5f xm6f xmz1 xmz2 )
  end
  foreach device $devices
    let ids = 1e6*abs(@n.xdut.xota.{$device}.{$model}[ids])
    let gm = 1e6*@n.xdut.xota.{$device}.{$model}[gm]
    let gm_id = gm/ids
    let gds = 1e6*@n.xdut.xota.{$device}.{$model}[gds]
    let vds = 1e3*abs(@n.xdut.xota.{$device}.{$model}[vds])
    let vdsat = 1e3*abs(@n.xdut.xota.{$device}.{$model}[vdss])
    let margin = vds - vdsat
    let cgg = 1e15*@n.xdut.xota.{$device}.{$model}[cgg]
    echo "$device $&ids $&gm $&gm_id $&gds $&vds $&vdsat $&margin $&cgg"

    * Rz is in triode by design and carries no dc current
    if ids > 1
      if margin < headroom_mv
        let headroom_mv = margin
        set worst = $device
      end
    end
  end
end
print headroom_mv
echo "headroom set by $worst"

* Stage-2 gap: the NMOS current against what the PMOS load would carry with
* its gate at VB2 rather than at CTRL2, from the load's own gm.
let gm7 = @n.xdut.xota.xm7.nsg13_lv_pmos[gm]
let id7 = abs(@n.xdut.xota.xm7.nsg13_lv_pmos[ids])
let ctrl2_vb2_mv = 1e3*(v(xdut.xota.ctrl2) - v(xdut.vb2))
let stage2_gap_pct = 100*gm7*(v(xdut.xota.ctrl2) - v(xdut.vb2))/id7
print ctrl2_vb2_mv stage2_gap_pct

* noise of every source, integrated from 1 kHz, for the post script
noise v(outp,outn) vinpsrc dec 20 1k 10g 1
let onoise_uv = 1e6*onoise_total
print onoise_uv
print all > noise_split.txt
.endc
.end

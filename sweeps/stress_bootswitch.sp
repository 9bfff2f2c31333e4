Terminal voltages of every device of the bootstrapped input switch at ff_hot
* Run from the repository root or from sweeps/ (ngspice -b sweeps/stress_bootswitch.sp).

.control
set num_threads=1
setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models circuit ../circuit )
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
setcs moslib = cornerMOSlv.lib
setcs caplib = cornerCAP.lib

circbyline stress ff_hot
circbyline .lib $moslib mos_ff
circbyline .lib $caplib cap_bcs
circbyline .temp 85
circbyline .include bootswitch.spice
circbyline vdd vdd 0 1.26

* one track phase from 10 ns to 97 ns, then hold, into 0.5 pF as the hold capacitor
circbyline vclk clk 0 pulse(0 1.26 10n 200p 200p 87n 200n)
circbyline vclkb clkb 0 pulse(1.26 0 10n 200p 200p 87n 200n)
circbyline vin in 0 0.9
circbyline cload out 0 0.5p
circbyline xswitch in out clk clkb vdd 0 bootswitch
circbyline .end

* Each device's largest gate-source, gate-drain and drain-source voltage over
* a whole cycle, with the input at the top of the swing, where the boost is highest.
foreach level 0.3 0.9
  alter vin dc=$level
  tran 0.05n 200n
  echo
  echo input $level V, largest terminal voltages in V
  echo device vgs vgd vds
  let vg = v(xswitch.gate)
  let top = v(xswitch.top)
  let bottom = v(xswitch.bottom)
  let steer = v(xswitch.steer)
  let pull = v(xswitch.pull)
  let vgs = maximum(abs(vg - v(in)))
  let vgd = maximum(abs(vg - v(out)))
  let vds = maximum(abs(v(out) - v(in)))
  echo XMS $&vgs $&vgd $&vds
  let vgs = maximum(abs(vg - v(vdd)))
  let vgd = maximum(abs(vg - top))
  let vds = maximum(abs(top - v(vdd)))
  echo XMPC $&vgs $&vgd $&vds
  let vgs = maximum(abs(v(clkb)))
  let vgd = maximum(abs(v(clkb) - bottom))
  let vds = maximum(abs(bottom))
  echo XMNC $&vgs $&vgd $&vds
  let vgs = maximum(abs(v(vdd) - pull))
  let vgd = maximum(abs(v(vdd) - vg))
  let vds = maximum(abs(vg - pull))
  echo XMNP $&vgs $&vgd $&vds
  let vgs = maximum(abs(v(clkb)))
  let vgd = maximum(abs(v(clkb) - pull))
  let vds = maximum(abs(pull))
  echo XMNO $&vgs $&vgd $&vds
  let vgs = maximum(abs(vg - v(in)))
  let vgd = maximum(abs(vg - bottom))
  let vds = maximum(abs(bottom - v(in)))
  echo XMNB $&vgs $&vgd $&vds
  let vgs = maximum(abs(steer - top))
  let vgd = maximum(abs(steer - vg))
  let vds = maximum(abs(vg - top))
  echo XMPT $&vgs $&vgd $&vds
  let vgs = maximum(abs(v(clk) - v(vdd)))
  let vgd = maximum(abs(v(clk) - steer))
  let vds = maximum(abs(steer - v(vdd)))
  echo XMPX $&vgs $&vgd $&vds
  let vgs = maximum(abs(v(clk) - bottom))
  let vgd = maximum(abs(v(clk) - steer))
  let vds = maximum(abs(steer - bottom))
  echo XMNX $&vgs $&vgd $&vds
  let vgs = maximum(abs(vg - bottom))
  let vgd = maximum(abs(vg - steer))
  let vds = maximum(abs(steer - bottom))
  echo XMNG $&vgs $&vgd $&vds
  let wells = maximum(top)
  echo highest well, top plate $&wells
end
.endc

.end

Ron and gate boost of the bootstrapped input switch at ss_cold, tt and ff_hot
* Run from the repository root or from sweeps/ (ngspice -b sweeps/ron_bootswitch.sp).

.control
set num_threads=1
setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models circuit ../circuit )
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
setcs moslib = cornerMOSlv.lib
setcs caplib = cornerCAP.lib
setcs diolib = cornerDIO.lib

* The log is rewritten by this very run, so it is left out of the dirty check.
echo tree `git describe --always``git --no-optional-locks diff --quiet HEAD -- ':/' ':(exclude,top)sweeps/ron_bootswitch.log' || echo -dirty`

set names = ( ss_cold tt ff_hot )
set libs = ( mos_ss mos_tt mos_ff )
set caps = ( cap_wcs cap_typ cap_bcs )
set dios = ( dio_ss dio_tt dio_ff )
set vdds = ( 1.14 1.2 1.26 )
set temps = ( -40 27 85 )

foreach k 1 2 3
  circbyline ron $names[$k]
  circbyline .lib $moslib $libs[$k]
  circbyline .lib $caplib $caps[$k]
  circbyline .lib $diolib $dios[$k]
  circbyline .temp $temps[$k]
  circbyline .include bootswitch.spice
  circbyline vdd vdd 0 $vdds[$k]

  * the switch closes at 10 ns and is read at 80 ns, as late in track as phi1e
  circbyline vclk clk 0 pulse(0 $vdds[$k] 10n 200p 200p 87n 200n)
  circbyline vclkb clkb 0 pulse($vdds[$k] 0 10n 200p 200p 87n 200n)
  circbyline vin in 0 0.6
  circbyline vout outsrc 0 0.599
  circbyline vsense out outsrc 0
  circbyline xswitch in out clk clkb vdd 0 bootswitch
  circbyline .end

  echo
  echo corner $names[$k] vdd $vdds[$k] temp $temps[$k]
  echo level ron_ohm vgs_v
  foreach level 0.3 0.45 0.6 0.75 0.9
    let lower = $level - 1m
    alter vin dc=$level
    alter vout dc=$&lower
    tran 0.05n 90n
    meas tran current find i(vsense) at=80n
    meas tran vgate find v(xswitch.gate) at=80n
    let ron = 1m/current
    let vgs = vgate - $level
    echo switch $level $&ron $&vgs
  end

  destroy all
  remcirc
end
.endc

.end

Voltage stress on every device of the bootstrapped input switch, all corners and ranges
* Run from the repository root or from sweeps/ (ngspice -b sweeps/stress_bootswitch.sp).

.control
set num_threads=1
setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models circuit ../circuit )
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
setcs moslib = cornerMOSlv.lib
setcs caplib = cornerCAP.lib
setcs diolib = cornerDIO.lib

* The log is rewritten by this very run, so it is left out of the dirty check.
echo tree `git describe --always``git --no-optional-locks diff --quiet HEAD -- ':/' ':(exclude,top)sweeps/stress_bootswitch.log' || echo -dirty`

* corners
set corners = ( tt ss_cold ss_hot ff_hot )
set libs = ( mos_tt mos_ss mos_ss mos_ff )
set caps = ( cap_typ cap_wcs cap_wcs cap_bcs )
set dios = ( dio_tt dio_ss dio_ss dio_ff )
set temps = ( 27 -40 85 85 )
set vdds = ( 1.2 1.14 1.14 1.26 )

* ranges, track is the time CLK is high
setcs ranges = ( "5MS/s" "1.25MS/s" "10MS/s" )
set periods = ( 200e-9 800e-9 100e-9 )
set tracks = ( 87.5e-9 387.5e-9 25e-9 )

* input levels, then a full-scale sine at either end of the common mode
setcs inputs = ( 0.25 0.3 0.9 0.95 sine_0.25-0.85 sine_0.35-0.95 )
set offsets = ( 0.25 0.3 0.9 0.95 0.55 0.65 )
set amplitudes = ( 0 0 0 0 0.3 0.3 )
set cycles = 8

* devices of the subcircuit, terminals d g s b
setcs devices = ( XMS XMPC XMNC XMNP XMNO XMNB XMPT XMPX XMNX XMNG )
set drains = ( out xswitch.top xswitch.bottom xswitch.gate xswitch.pull xswitch.bottom xswitch.gate xswitch.steer xswitch.steer xswitch.steer )
set gates = ( xswitch.gate xswitch.gate clkb vdd clkb xswitch.gate xswitch.steer clk clk xswitch.gate )
set sources = ( in vdd vss xswitch.pull vss in xswitch.top vdd xswitch.bottom xswitch.bottom )
set bulks = ( xswitch.bottom xswitch.top vss xswitch.pull vss xswitch.bottom xswitch.top vdd vss xswitch.bottom )
set pairs = ( gate-source gate-drain gate-bulk drain-source drain-bulk source-bulk )

* devices in isolated p-wells
set isolated = ( 1 0 0 1 0 1 0 0 0 1 )

let worst = vector(6)*0
let worst_device = vector(6)*0
let worst_corner = vector(6)*0
let worst_range = vector(6)*0
let worst_input = vector(6)*0
let well = 0
let forward = 0
let forward_device = 1
let forward_corner = 1
let forward_range = 1
let forward_input = 1
let room = 10
let runs = 0
let failed = 0

echo
echo largest magnitude over the whole run in V
echo corner range input device vgs vgd vgb vds vdb vsb

foreach c 1 2 3 4
  foreach r 1 2 3
    foreach i 1 2 3 4 5 6
      let period = $periods[$r]
      let width = $tracks[$r] - 200e-12
      let tstop = $cycles * period
      let frequency = 3 / tstop

      * hold capacitor as drawn, its top plate on VICM
      circbyline stress $corners[$c] $ranges[$r] $inputs[$i]
      circbyline .lib $moslib $libs[$c]
      circbyline .lib $caplib $caps[$c]
      circbyline .lib $diolib $dios[$c]
      circbyline .temp $temps[$c]
      circbyline .option noinit
      circbyline .include bootswitch.spice
      circbyline vdd vdd 0 $vdds[$c]
      circbyline vss vss 0 0
      circbyline vclk clk 0 pulse(0 $vdds[$c] 0 200p 200p $&width $&period)
      circbyline vclkb clkb 0 pulse($vdds[$c] 0 0 200p 200p $&width $&period)
      circbyline vin in 0 sin($offsets[$i] $amplitudes[$i] $&frequency)
      circbyline vicm vicm 0 0.3
      circbyline xhold vicm out cap_cmim w=18.205u l=18.205u
      circbyline xswitch in out clk clkb vdd vss bootswitch
      circbyline .end

      * Eight whole cycles, track first. The operating point holds the boost
      * capacitor fully charged, so the first track is the one after a long hold.
      let tend = 0
      tran 50p $&tstop
      let tend = time[length(time) - 1]
      let runs = runs + 1
      if tend < tstop * 0.999
        let failed = failed + 1
        echo $corners[$c] $ranges[$r] $inputs[$i] transient stopped at $&tend s
      end

      foreach d 1 2 3 4 5 6 7 8 9 10
        let vd = v($drains[$d])
        let vg = v($gates[$d])
        let vs = v($sources[$d])
        let vb = v($bulks[$d])
        let stress = vector(6)*0
        let stress[0] = maximum(abs(vg - vs))
        let stress[1] = maximum(abs(vg - vd))
        let stress[2] = maximum(abs(vg - vb))
        let stress[3] = maximum(abs(vd - vs))
        let stress[4] = maximum(abs(vd - vb))
        let stress[5] = maximum(abs(vs - vb))
        let shown = floor(stress * 1000 + 0.5) / 1000
        echo $corners[$c] $ranges[$r] $inputs[$i] $devices[$d] $&shown

        let p = 0
        while p < 6
          if stress[p] > worst[p]
            let worst[p] = stress[p]
            let worst_device[p] = $d
            let worst_corner[p] = $c
            let worst_range[p] = $r
            let worst_input[p] = $i
          end
          let p = p + 1
        end

        * forward bias of source and drain against an isolated well
        let inwell = $isolated[$d]
        if inwell > 0
          let bias = maximum(vb - vs)
          let drain_bias = maximum(vb - vd)
          if drain_bias > bias
            let bias = drain_bias
          end
          if bias > forward
            let forward = bias
            let forward_device = $d
            let forward_corner = $c
            let forward_range = $r
            let forward_input = $i
          end
        end
      end

      let top = maximum(v(xswitch.top))
      if top > well
        let well = top
      end
      let below = minimum(v(vdd) - v(xswitch.bottom))
      let pull_below = minimum(v(vdd) - v(xswitch.pull))
      if pull_below < below
        let below = pull_below
      end
      if below < room
        let room = below
      end

      destroy all
      remcirc
    end
  end
end

* worst case against the rating
echo
echo worst of each terminal pair over every corner and range and input
let over = 0
let p = 0
while p < 6
  let index = p + 1
  set n = "$&index"
  let found = worst_device[p]
  set d = "$&found"
  let found = worst_corner[p]
  set c = "$&found"
  let found = worst_range[p]
  set r = "$&found"
  let found = worst_input[p]
  set i = "$&found"
  let shown = floor(worst[p] * 1000 + 0.5) / 1000
  let margin = floor((1.6 - worst[p]) * 1000 + 0.5) / 1000
  if worst[p] < 1.6
    set verdict = within
  else
    set verdict = exceeds
    let over = over + 1
  end
  echo $pairs[$n] $&shown V at $devices[$d] $corners[$c] $ranges[$r] input $inputs[$i] $verdict the 1.6 V bound with margin $&margin V
  let p = p + 1
end

let margin = floor((1.5 - worst[3]) * 1000 + 0.5) / 1000
if worst[3] < 1.5
  set verdict = within
else
  set verdict = exceeds
  let over = over + 1
end
echo drain-source $verdict the 1.5 V maximum drain-source voltage with margin $&margin V

* Not MOS terminal pairs, so not judged here.
let shown = floor(well * 1000 + 0.5) / 1000
echo top plate and n-well of XMPC and XMPT at most $&shown V above the substrate
let found = forward_device
set d = "$&found"
let found = forward_corner
set c = "$&found"
let found = forward_range
set r = "$&found"
let found = forward_input
set i = "$&found"
let shown = floor(forward * 1000 + 0.5) / 1000
echo source and drain junctions in the isolated wells forward biased by at most $&shown V at $devices[$d] $corners[$c] $ranges[$r] input $inputs[$i]
let shown = floor(room * 1000 + 0.5) / 1000
echo least reverse bias of the isolated wells against their n-well rings on VDD $&shown V

if over > 0
  echo $&over of the 7 comparisons exceed the rating
else
  echo every terminal pair within the rating
end

let passed = runs - failed
echo $&runs runs with $&passed reaching the end and $&failed stopped early
if failed > 0
  quit 1
end
.endc

.end

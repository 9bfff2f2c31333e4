* ron: on-resistance of the bootstrapped input switch over the input range

.include ../circuit/bootswitch.spice

.param tmaster = 12.5n
.param tsample = 200n
.param ttrack = 87.5n
.param itest = 50u
vsupply vdd 0 {vdd}

* one input level a sample, 0.3 to 0.9 V, changed while the switch is open
vlevel level 0 pwl(0 0.3 {tsample} 0.3 {tsample+1n} 0.4 {2*tsample} 0.4 {2*tsample+1n} 0.5
+ {3*tsample} 0.5 {3*tsample+1n} 0.6 {4*tsample} 0.6 {4*tsample+1n} 0.7
+ {5*tsample} 0.7 {5*tsample+1n} 0.8 {6*tsample} 0.8 {6*tsample+1n} 0.9)
rsource level in 50

* track for the last 87.5 ns of each sample, as at 5 MS/s
vclk clk 0 pulse(0 {vdd} {tsample-ttrack} 100p 100p {ttrack-100p} {tsample})
vclkb clkb 0 pulse({vdd} 0 {tsample-ttrack} 100p 100p {ttrack-100p} {tsample})
xswitch in out clk clkb vdd 0 bootswitch

* hold capacitor to VICM
xch out top cap_cmim w=18.205u l=18.205u
vicm top 0 0.3

* test current out of the switch while it is on, from 5 ns into track
itest out 0 pulse(0 {itest} {tsample-ttrack+5n} 1n 1n {ttrack-7n} {tsample})

.csparam itest = {itest}

.control
save v(clk) v(in) v(out)
tran 0.1n 1.45u
let clock = v(clk)
let vin = v(in)
let vout = v(out)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ron.dat clock vin vout
print itest
.endc

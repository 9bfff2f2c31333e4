* 80 MHz master clock through 50 ohm; reset is released at 22 ns, since the co-simulation misses an earlier release
vclksrc clk_run 0 pulse(0 {vdd} {tmaster/2} 100p 100p {tmaster/2-100p} {tmaster})
* an equal and opposite train from tclkstop on holds the clock low
vclkstop clk_src clk_run pulse(0 {-vdd} {tclkstop} 100p 100p {tmaster/2-100p} {tmaster})
rclk clk_src clk 50
vrstsrc rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
.param trst = 22n

* the first clock edge after reset is at 2.5 tmaster, so sample k (k = 0, 1, ...) enters hold at
* 2.5 tmaster + (khold - 1) tmaster + k tsample
.param tclkstop = 1

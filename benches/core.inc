* the IP with its next stage
.include ../circuit/tgate.spice
.include ../circuit/bootswitch.spice
.include ../circuit/sccmfb.spice
.include ../circuit/ota.spice
.include ../circuit/bias.spice
.include ../circuit/load.spice
.include ../circuit/sampler_core.spice
rinp inp_src inp 50
rinn inn_src inn 50
xdut vdd 0 inp inn outp outn vcm vicm ibias slow fast phi1 phi1_b phi1e phi1e_b phi2 phi2_b hold hold_adc sampler_core
xload outp outn 0 load

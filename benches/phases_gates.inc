* Phase generator synthesised by Yosys onto sg13g2_stdcell (build/phase_gen_gates.spice),
* simulated as kit transistors. Inputs clk rst_n slow fast, supply vdd and ground 0; outputs
* phi1 phi1_b phi1e phi1e_b phi2 phi2_b hold swing 0 to vdd.
.include $ROOT/build/phase_gen_gates.spice
xpg clk rst_n slow fast phi1 phi1_b phi1e phi1e_b phi2 phi2_b hold vdd 0 phase_gen_gates

* Phase generator rtl/phase_gen.sv run by Icarus in d_cosim (build/phase_gen.vvp).
* Inputs clk rst_n slow fast, supply vdd and ground 0; outputs phi1 phi1_b phi1e phi1e_b
* phi2 phi2_b hold swing 0 to vdd with 100 ps edges. The bench sets .param vdd.
.model pg_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model pg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model pg_cosim d_cosim simulation="ivlng" delay=150p sim_args=["$ROOT/build/phase_gen.vvp"]
apg_in [clk rst_n slow fast] [pg_clk pg_rst_n pg_slow pg_fast] pg_adc
apg [pg_clk pg_rst_n pg_slow pg_fast] [pg_phi1 pg_phi1_b pg_phi1e pg_phi1e_b pg_phi2 pg_phi2_b pg_hold] pg_cosim
apg_out [pg_phi1 pg_phi1_b pg_phi1e pg_phi1e_b pg_phi2 pg_phi2_b pg_hold] [phi1 phi1_b phi1e phi1e_b phi2 phi2_b hold] pg_dac

* Bootstrapped NMOS input switch, on while CLK is high

.subckt bootswitch IN OUT CLK CLKB VDD VSS

* main switch, 46 to 56 ohm over 0.3 to 0.9 V at ss_cold; 20u keeps its turn-off charge small
XMS OUT gate IN VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* boost capacitor, 1 pF, several times the gate node, so the gate sits 1.05 V above IN at ss_cold
XCB top bottom cap_cmim w=25.75u l=25.75u

* precharge while CLK is low: top to VDD, bottom to VSS
XMPC top gate VDD top sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNC bottom CLKB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate pull-down, split so that no device sees more than VDD
XMNP gate VDD pull VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO pull CLKB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boost: the bottom plate follows IN and the top plate drives the gate
XMNB bottom gate IN VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMPT gate steer top top sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* steering node of XMPT: VDD while CLK is low, the bottom plate while it is high
XMPX steer CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNX steer CLK bottom VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG steer gate bottom VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bootswitch

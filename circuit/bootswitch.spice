* Bootstrapped NMOS input switch, on while CLK is high

.subckt bootswitch IN OUT CLK CLKB VDD VSS

* main switch, 36 to 40 ohm over 0.3 to 0.9 V at ss_cold; 20u keeps its turn-off charge small
* Its well is the bottom plate, which is IN in track and VSS in hold, so the
* boosted gate never sees more than the boost against the bulk.
XMS OUT gate IN bottom sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* boost capacitor, 1 pF, several times the gate node, so the gate sits 1.03 to 1.04 V above IN at ss_cold
XCB top bottom cap_cmim w=25.75u l=25.75u

* precharge while CLK is low: top to VDD, bottom to VSS
XMPC top gate VDD top sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNC bottom CLKB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Gate pull-down, split so that neither device carries the boosted gate alone.
* XMNP sits in its own well on pull. At 4u, XMNO emptied pull before XMNP had
* emptied the gate, which put 1.59 V drain to source on XMNP at ss_cold. A wider
* XMNP and its well take more charge from the gate at the start of track, which
* pulls the bottom plate and the steering node below VSS and stresses XMPX. 12u
* against 2u keeps both under 1.4 V, and the gate turns off 70 ps later.
XMNP gate VDD pull pull sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNO pull CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost: the bottom plate follows IN and the top plate drives the gate
XMNB bottom gate IN bottom sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMPT gate steer top top sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* steering node of XMPT: VDD while CLK is low, the bottom plate while it is high
XMPX steer CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNX steer CLK bottom VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG steer gate bottom bottom sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* isolated p-wells, n-well ring and buried layer on VDD
* bottom: XMS, XMNB and XMNG in one row, 5.9 by 6.9 um inside the ring
XIB bottom VDD VSS isolbox w=9u l=8u
* pull: XMNP's two 6u fingers with a butted tap, 2.4 by 7.4 um inside the ring, kept
* narrow because its junction loads the gate at the start of track
XIP pull VDD VSS isolbox w=9.5u l=4.5u

* Without a guess ngspice starts the isolbox diodes at their critical voltage,
* tens of volts for the n = 30 and n = 100 leakage diodes, and the operating point
* lands in breakdown of the well diode with currents that break KCL. The guess
* is the hold state.
.nodeset v(bottom)=0 v(pull)=0

.ends bootswitch

* Bias: IBIAS mirror, stage-2 and stage-1 replicas with their servos, and the Rz gate

.subckt bias VDD VSS IBIAS SLOW FAST VCM BP VB1 VCM1 VB2 VRZ FASTON FASTONB

* IBIAS input diode and its four legs; SLOW turns legs 1 to 3 off
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XML0 leg0 IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML1 leg1 IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2 leg2 IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML3 leg3 IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* leg 0 switch always on, so every leg sees the same drop
XMS0 BP VDD leg0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1 BP wide leg1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 BP wide leg2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 BP wide leg3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINV wide SLOW VDD VSS sg13g2_inv_1

* Fast range enable, FAST unless SLOW. The fast range keeps these currents and
* switches in extra width in the OTA's stages and in both replicas.
XFON FASTON SLOW FAST VDD VSS sg13g2_nor2b_1
XFONB FASTONB FASTON VDD VSS sg13g2_inv_1

* PMOS bias diode, 10 uA, or 2.5 uA slow
XMBP BP BP VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XCBP BP VDD cap_cmim w=18.26u l=18.26u

* VCM1: a diode at the stage-2 NMOS current density, 20 uA into W/L 5.5 for
* 109 uA a side in stage 2 (W/L 30). The density splits the headroom at ff_hot
* between the stage-1 loads (slow range) and the input pair (VICM 0.25 V).
XMV1 VCM1 BP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMV2 VCM1 VCM1 VSS VSS sg13_lv_nmos w=5.5u l=1u as=1.87p ad=1.87p ps=11.68u pd=11.68u
XCV1 VCM1 VSS cap_cmim w=18.26u l=18.26u

* stage-2 half replica at half size; its drain d2 is held at VCM
* The fast range doubles stage 2 at the same density while M7 and M8 stay, so
* the PMOS half of the replica is split and one part is turned off there. A
* switched NMOS part on d2 instead cost servo 2 about 5 deg in the slow range.
XMR2P d2 VB2 VDD VDD sg13_lv_pmos w=9.65u l=0.3u ng=5 as=2.123p ad=2.123p ps=15.71u pd=15.71u
XMR2Q d2 VB2 s2q VDD sg13_lv_pmos w=9.65u l=0.3u ng=5 as=2.123p ad=2.123p ps=15.71u pd=15.71u
XMR2S s2q FASTON VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMR2N d2 VCM1 VSS VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* servo 2: NMOS pair, output VB2; d2 on the diode side so a high d2 raises VB2
XMA2T s2t IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA21 m2 d2 s2t VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA22 VB2 VCM s2t VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA23 m2 m2 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA24 VB2 m2 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCB2 VB2 VDD cap_cmim w=36.5u l=36.5u

* stage-1 load replica at half size; its drain d1 is held at VCM1
XMR1P d1 BP VDD VDD sg13_lv_pmos w=12.5u l=1u ng=3 as=3p ad=3p ps=18.1u pd=18.1u
* Fast-range part. The OTA's loads double and carry 2.2 times the current, so
* the replica needs only a tenth more; a small part keeps d1 light for servo 1.
XMR1F d1 g1f VDD VDD sg13_lv_pmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XGR1 BP g1f FASTON FASTONB VDD VSS tgate wn=1u wp=1u
XMR1O g1f FASTON VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR1N d1 VB1 VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* servo 1: PMOS pair, output VB1; d1 on the diode side so a high d1 raises VB1
XMA1T s1t BP VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA11 m1 d1 s1t s1t sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA12 VB1 VCM1 s1t s1t sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA13 m1 m1 VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA14 VB1 m1 VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB1 VB1 VSS cap_cmim w=36.5u l=36.5u

* Rz gate: a diode at the Rz density over a diode at the stage-2 density
XMZP VRZ BP VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMZ1 VRZ VRZ zs VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ2 zs zs VSS VSS sg13_lv_nmos w=2.75u l=1u as=0.935p ad=0.935p ps=6.18u pd=6.18u

.ends bias

* Two-stage Miller fully differential OTA with an SC-CMFB network per stage

.subckt ota VDD VSS INP INN OUTP OUTN BP VB1 VCM1 VB2 VRZ VCM PHI1 PHI1B PHI2 PHI2B

* tail, 5 x the 10 uA bias diode
XMT tail BP VDD VDD sg13_lv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* input pair, split in two for a common-centroid quad; gm/Id near 16 keeps Cgs at 40 fF a side
XM1A x1 INP tail tail sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM1B x1 INP tail tail sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2A x2 INN tail tail sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2B x2 INN tail tail sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* stage-1 loads, long for gain, gates on the stage-1 CMFB
XM3 x1 ctrl1 VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM4 x2 ctrl1 VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* stage-2 common source, 150 uA at gm/Id near 10
XM5 OUTP x1 VSS VSS sg13_lv_nmos w=18u l=0.5u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u
XM6 OUTN x2 VSS VSS sg13_lv_nmos w=18u l=0.5u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u

* stage-2 loads, short so their gates leave the CMFB divider above 0.7
XM7 OUTP ctrl2 VDD VDD sg13_lv_pmos w=45u l=0.35u ng=10 as=9.9p ad=8.55p ps=58.4u pd=48.8u
XM8 OUTN ctrl2 VDD VDD sg13_lv_pmos w=45u l=0.35u ng=10 as=9.9p ad=8.55p ps=58.4u pd=48.8u

* Miller compensation, 1.6 pF for a loop UGF near 40 MHz, triode Rz near 1.3/gm2 from VRZ
XMZ1 x1 VRZ zp VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMZ2 x2 VRZ zn VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XCCP zp OUTP cap_cmim w=32.66u l=32.66u
XCCN zn OUTN cap_cmim w=32.66u l=32.66u

* Stage-1 output short, on whenever phi2 is low. Held through the gap, it keeps
* the open-loop OTA from drifting before the flip. After phi1e the floating
* inputs carry the input's last movement, so 20u is needed to keep x1 - x2
* under 10 mV at ss_cold, where the short sits near threshold at VCM1.
XS1 x1 x2 PHI2B PHI2 VDD VSS tgate wn=20u wp=20u ng=4

* common-mode feedback, stage 1 to VCM1 and stage 2 to VCM
XCM1 VDD VSS x1 x2 ctrl1 VCM1 VB1 PHI1 PHI1B PHI2 PHI2B sccmfb
XCM2 VDD VSS OUTP OUTN ctrl2 VCM VB2 PHI1 PHI1B PHI2 PHI2B sccmfb

.ends ota

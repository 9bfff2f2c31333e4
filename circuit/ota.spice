* Two-stage Miller fully differential OTA with an SC-CMFB network per stage

.subckt ota VDD VSS INP INN OUTP OUTN BP VB1 VCM1 VB2 VRZ VCM PHI1 PHI1B PHI2 PHI2B FASTON FASTONB

* tail, 5 x the 10 uA bias diode
XMT tail BP VDD VDD sg13_lv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* Fast-range tail, 1.2 times XMT with its gate switched to BP, so the tail carries
* 2.2 times its current at the same density. More would speed settling, but the
* input pair's larger Vsg then takes the tail's headroom at ss_cold with VICM 0.32 V.
XMTF tail gtf VDD VDD sg13_lv_pmos w=60u l=1u ng=12 as=13.2p ad=11.4p ps=76.8u pd=64.5u
XGT BP gtf FASTON FASTONB VDD VSS tgate wn=1u wp=1u
XMTO gtf FASTON VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, split in two for a common-centroid quad; gm/Id near 16 keeps Cgs at 40 fF a side
XM1A x1 INP tail tail sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM1B x1 INP tail tail sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2A x2 INN tail tail sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2B x2 INN tail tail sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* stage-1 loads, long for gain, gates on the stage-1 CMFB
XM3 x1 ctrl1 VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM4 x2 ctrl1 VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* fast-range load halves, gates switched to CTRL1, so the loads run at 1.1
* times their 5 MS/s density under 2.2 times the tail
XM3F x1 g3f VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM4F x2 g3f VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XG3 ctrl1 g3f FASTON FASTONB VDD VSS tgate wn=1u wp=1u
XM3O g3f FASTONB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage-2 common source at 1 um, since gds5 sets the stage-2 gain and with it
* the CM2 loop gain. Its density sets VCM1, which must leave 50 mV of headroom
* to the stage-1 loads at ff_hot in the slow range and to the input pair at
* ff_hot with VICM at 0.25 V and the input common mode at 0.65 V.
XM5 OUTP x1 VSS VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XM6 OUTN x2 VSS VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* Fast-range stage-2 halves, gates switched to x1 and x2. Twice the current at
* the 5 MS/s density keeps VCM1, and with it the input pair's drains, where they
* are. 6u gates keep the switch pole above 1 GHz with the 0.2 pF of each half.
XM5F OUTP g5f VSS VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XM6F OUTN g6f VSS VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XG5 x1 g5f FASTON FASTONB VDD VSS tgate wn=6u wp=6u ng=2
XG6 x2 g6f FASTON FASTONB VDD VSS tgate wn=6u wp=6u ng=2
XM5O g5f FASTONB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6O g6f FASTONB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage-2 loads at 0.3 um, where the CM2 loop gain peaks between their gate
* load on CTRL2 and their gds.
XM7 OUTP ctrl2 VDD VDD sg13_lv_pmos w=38.6u l=0.3u ng=10 as=8.492p ad=7.334p ps=50.72u pd=42.4u
XM8 OUTN ctrl2 VDD VDD sg13_lv_pmos w=38.6u l=0.3u ng=10 as=8.492p ad=7.334p ps=50.72u pd=42.4u

* Miller compensation. Cc of 1.8 pF trades stage-1 noise bandwidth against
* settling. The triode Rz sits near 1/gm2 from VRZ, since more Rz only adds noise.
XMZ1 x1 VRZ zp VSS sg13_lv_nmos w=11u l=0.5u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
XMZ2 x2 VRZ zn VSS sg13_lv_nmos w=11u l=0.5u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
XCCP zp OUTP cap_cmim w=34.64u l=34.64u
XCCN zn OUTN cap_cmim w=34.64u l=34.64u

* Differential output cap, 2 x 125 fF, which cuts the stage-2 noise bandwidth
* beyond the loop's UGF. It is split with the plates swapped so that each output
* sees one bottom plate, and it leaves the CM loop untouched.
XCDA OUTP OUTN cap_cmim w=9.13u l=9.13u
XCDB OUTN OUTP cap_cmim w=9.13u l=9.13u

* Stage-1 output short, on whenever phi2 is low. Held through the gap, it keeps
* the open-loop OTA from drifting before the flip. After phi1e the floating
* inputs carry the input's last movement, so 20u is needed to keep x1 - x2
* under 10 mV at ss_cold, where the short sits near threshold at VCM1.
XS1 x1 x2 PHI2B PHI2 VDD VSS tgate wn=20u wp=20u ng=4

* common-mode feedback, stage 1 to VCM1 and stage 2 to VCM
XCM1 VDD VSS x1 x2 ctrl1 VCM1 VB1 PHI1 PHI1B PHI2 PHI2B sccmfb
XCM2 VDD VSS OUTP OUTN ctrl2 VCM VB2 PHI1 PHI1B PHI2 PHI2B sccmfb

.ends ota

* richold_sampler core: flip-around sample-and-hold with its switches, buffers and bias

.subckt sampler_core VDD VSS INP INN OUTP OUTN VCM VICM IBIAS SLOW FAST PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B HOLDD HOLD

* switch drivers, edges of 100 to 300 ps at ss_cold
XB1 p1 PHI1 VDD VSS sg13g2_buf_16
XB2 p1b PHI1B VDD VSS sg13g2_buf_16
XB3 p1e PHI1E VDD VSS sg13g2_buf_4
XB4 p1eb PHI1EB VDD VSS sg13g2_buf_4
XB5 p2 PHI2 VDD VSS sg13g2_buf_16
XB6 p2b PHI2B VDD VSS sg13g2_buf_16
XB7 HOLD HOLDD VDD VSS sg13g2_buf_4

* bottom-plate sampling through bootstrapped NMOS switches, whose Ron stays flat over the swing
XSIP INP botp p1 p1b VDD VSS bootswitch
XSIN INN botn p1 p1b VDD VSS bootswitch

* hold capacitors, 0.5 pF at cap_typ, top plate on the OTA input
XCHP ota_inn botp cap_cmim w=18.205u l=18.205u
XCHN ota_inp botn cap_cmim w=18.205u l=18.205u

* top plates to VICM, opened first by phi1e; small, since their Ron does not move with the signal
XMTP ota_inn p1e VICM VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTN ota_inp p1e VICM VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* flip to the outputs in phi2; about 1.1 kohm at ss_cold keeps its pole near 300 MHz with CH
XSFP botp OUTP p2 p2b VDD VSS tgate wn=40u wp=40u ng=8
XSFN botn OUTN p2 p2b VDD VSS tgate wn=40u wp=40u ng=8

* Output short, on whenever phi2 is low, so the outputs also stay at their
* common mode through the gap before hold. It takes the stage-2 current that
* the residue on x1 - x2 drives, so 30u keeps OUTP - OUTN under 20 mV at ss_cold.
XSO OUTP OUTN p2b p2 VDD VSS tgate wn=30u wp=30u ng=6

XOTA VDD VSS ota_inp ota_inn OUTP OUTN bp vb1 vcm1 vb2 vrz VCM p1 p1b p2 p2b faston fastonb ota
XBIAS VDD VSS IBIAS SLOW FAST VCM bp vb1 vcm1 vb2 vrz faston fastonb bias

.ends sampler_core

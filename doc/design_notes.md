# Design notes

These notes keep every design failure met so far, with its cause and fix, and every size tried against a limit. Figures come from single-bench runs (`signoff sim signoff/sampler.toml BENCH --corner C`) of the first cut on the schematic, unless a line names another run.

## Operating point of the first cut

| Block | Device | Size | Current (fast) | Reason |
|---|---|---|---|---|
| stage 1 | input pair, two devices a side | 12u/0.3u each | 25 uA a side | gm/Id near 16, Cgs about 40 fF a side |
| stage 1 | tail | 50u/1u | 50 uA | five times the 10 uA bias diode |
| stage 1 | NMOS loads | 6u/1u | 25 uA | long for gain, gates on CTRL1 |
| stage 2 | NMOS common source | 18u/0.5u | 150 uA | gm/Id near 10, gm2 about 1.6 mS |
| stage 2 | PMOS loads | 45u/0.35u | 150 uA | short, so the CMFB divider stays near 0.78 in hold |
| compensation | Cc, Rz | 1.6 pF, 10u/0.5u triode | | loop UGF near 40 MHz at tt |
| bias | stage-2 half replica | 22.5u/0.35u over 9u/0.5u | 75 uA | half size, so its mismatch stays small against the CM budget |

In the slow range every current is a quarter, except the servo 2 tail and the IBIAS input diode.

VCM1 comes from a diode at the stage-2 NMOS current density, and the servo drives VB2 until the half replica (a PMOS at VB2 over an NMOS at VCM1) has its drain at VCM. The stage-2 current then is whatever that NMOS carries at 0.6 V, and the PMOS loads at VB2 carry exactly that, which is what the output common mode needs. The stage-1 load replica works the same way: a second servo drives VB1 until a PMOS at BP over an NMOS load at VB1 has its drain at VCM1. Both servos put their output next to the level of their own mirror, so a plain five-transistor stage serves each (an NMOS pair for VB2, a PMOS pair for VB1).

## Failures and fixes

### Frozen hold lost its operating point
- Failure: the first loops runs gave no differential loop gain. `.ac` takes the operating point of a pulse source from its value at time zero, so the switches were in track during every `.ac`.
- Fix: after the transient the phase sources are altered to constant hold levels (benches/frozen.ctl).

### Pins on floating nodes fought gate leakage
- Failure: 1 Tohm pins on the OTA inputs could not hold them; the inputs sat at 0.79 V against 0.30 V wanted, because gate leakage of the input pair is comparable with 6 Gohm. Pins of 1 Gohm with secant trimming converged at tt, but at ss_cold in the fast range the output common mode of the frozen state came out at 0.97 V against about 0.6 V in the transient, and the CM2 gain read 11.9 dB.
- Cause: with the CTRL nodes pinned, the common-mode loops are open at dc, so 0.1 mV on CTRL1 moves the output common mode by about 100 mV.
- Fix: charge keepers close every loop at dc as the switched capacitors do. The OTA inputs follow the differential voltage across the hold capacitors and the CTRL nodes follow the sensed common mode, each through 1 Gohm, and each keeper offset is trimmed until the frozen state meets the transient. An earlier version of this note said the frozen state lay within 0.03 mV of the transient. That held at tt only, and the output difference missed by 17.9 mV at ff_hot in the slow range (see the next entry). A first keeper on each OTA input that followed the whole output made a loop through the input common mode that the circuit lacks, and turned the CM1 loop gain negative; the keepers now follow only the differential part.

### Frozen hold missed the transient
- Failure: the fixed number of trim steps left the frozen output difference 17.9 mV off the transient at ff_hot in the slow range, and at ss_cold in the fast range every operating-point method failed, so ngspice fell back to its transient op.
- Cause: the stage-1 and stage-2 common modes pull on each other, so a fixed count of secant steps ends short at the hot corners. The .ic of the hold state applied at time zero, where the phases are in track, and at ss_cold no operating point satisfies both.
- Fix: the trim repeats an operating point, at most 40 times, until the output difference and the three sensed common modes each lie within 10 uV of the transient, and prints the count (``trim_steps``). The forcing elements of loops and noise are capacitors of 1e-21 F that grow to 1 F only during the forced `.ac`, so the trimmed state is the one analysed. The phase sources start in track and loops and noise carry no .ic, so the transient starts from the circuit at rest in track. The post refuses a run whose ``frozen_vod_mv`` or ``frozen_voc_mv`` misses by more than 1 mV.

| Corner | Range | trim_steps | frozen_vod_mv | frozen_voc_mv |
|---|---|---|---|---|
| tt | fast | 4 | -0.00002 | -0.0021 |
| tt | slow | 5 | -0.0010 | -0.0056 |
| ss_cold | fast | 4 | -0.0005 | 0.0012 |
| ss_cold | slow | 3 | -0.000002 | -0.0032 |
| ss_hot | fast | 5 | 0.0004 | -0.0013 |
| ss_hot | slow | 5 | -0.000007 | -0.0049 |
| ff_hot | fast | 9 | -0.0005 | -0.0081 |
| ff_hot | slow | 9 | 0.0010 | -0.0042 |

Figures from loops at commit b909093 (`signoff sim signoff/sampler.toml loops --corner C --at slow=S`, schematic), with no transient-op fallback in any run log.

### Co-simulation missed an early reset release
- Failure: with rst_n released at 3 ns, before the first clock edge, every co-simulated phase stayed at 0 for the whole run.
- Fix: rst_n is released at 22 ns. The cause inside the co-simulation was not found; the transistor-level phase generator is not affected.

### Servo 1 phase margin
| Attempt | Servo tails (servo 1, servo 2) | servo 1 PM, tt fast | worst over corners |
|---|---|---|---|
| 1 | 5 uA, 5 uA | 35.8 deg | not run |
| 2 | 2 uA, 2.5 uA | 47.2 deg | 46.4 deg at ss_cold fast |
| 3 | 1 uA, 2.5 uA | 56.3 deg | see the README table |

### Frozen hold forced both outputs
- Failure: at ss_cold the `.ac` that forces the outputs found no operating point (loops and noise).
- Cause: forcing each output to ground also fixed the output common mode against the CM2 loop.
- Fix: one source between OUTP and OUTN forces the difference alone, and the common mode stays free.

### Run lengths of sfdr and function
- Failure: the first whole run took over 20 minutes and had not finished sfdr.
- Cause: the stop time was written with the sample period inverted, so sfdr simulated about 2,200 samples and function about 280 instead of 66 and 10.
- Fix: the stop time is now the sample count times 11/(64 fin) or 3/(16 fin).

### SFDR at ff_hot
| Attempt | Change | SFDR ff_hot | lowest OTA input, first 10 ns of hold, ff_hot |
|---|---|---|---|
| 1 | first cut, output and stage-1 shorts on phi1 | 61.2 dBc | -141 mV |
| 2 | both shorts on whenever phi2 is low, so they also cover the gap before hold | 85.4 dBc | +18 mV |

In attempt 1 the OTA ran open loop through the 12.5 ns gap between phi1 and phi2, its outputs drifted, and the flip then pushed an OTA input to -141 mV. The top-plate NMOS switch conducts from VICM at that point at ff_hot, which puts a signal-dependent charge on CH. Holding both shorts until phi2 rises starts every hold from the same state.

### Noise at the hot corners
| Attempt | Change | noise ff_hot | noise ss_hot |
|---|---|---|---|
| 1 | Cc 1.2 pF | 316.3 uV | 304.5 uV |
| 2 | Cc 1.6 pF, so less noise bandwidth | 298.5 uV | see the README table |

Attempt 2 meets the 300 uV row with little margin. Cp is read from the feedback factor of the frozen hold, which includes the Miller gain of the input pair's Cgd, so it reads 100 to 250 fF over the corners against the 88 fF of the node budget, and the kT/C term reads high (138 to 168 uV). When phi1e opens the stage-1 outputs are shorted and that Miller gain is absent, so the figure is on the safe side. Lower load gm in stage 1 is the next step for noise.

### Cases that the first cut still misses
Figures from the whole run of commit 287ce04 on a clean clone. None of these cases has a row of the specification, and each is listed in signoff/pending.

| Case | Wanted | tt fast | tt slow | ss_cold fast | ss_hot fast | ff_hot fast |
|---|---|---|---|---|---|---|
| DR9 output common mode at the end of track | within 20 mV | 16.6 mV | 27.1 mV | 14.9 mV | 14.5 mV | 34.1 mV |
| DR9 lowest OTA input, first 10 ns of hold | above 50 mV | 17.2 mV | 6.0 mV | -22.4 mV | 21.6 mV | 18.4 mV |
| DR3 stage-2 NMOS against the PMOS load at VB2 | within 3% | -4.8% | -12.3% | -2.3% | -2.5% | -7.8% |
| DR6 open-loop gain at mid-swing | 60 dB at tt | 51.3 dB | 53.1 dB | 52.1 dB | 50.1 dB | 50.1 dB |

- DR3: CTRL2 sits 5 to 15 mV under VB2, more than the output common-mode error of 2 to 5 mV, so most of the gap is charge injected onto CTRL2 rather than replica error. The figure is read from the transient, so it includes that injection.
- DR9: the flip of a full-scale sample still moves an OTA input by about 0.28 V. The end-of-track common mode is read 0.5 ns before phi2 rises, where the outputs are now shorted but CMFB2 holds only C2.
- The held-sample error over the ten mismatch seeds at tt (no row judges it) reaches 6.1 mV at seed 3, against 3.6 mV without mismatch; the offset of the input pair adds to it.
- The open-loop gain has no row, and the held-sample error and SFDR rows are met with it.

## Drawn core

The OTA with both SC-CMFB networks is drawn by layout/ota.py, a klayout.db script that places IHP's PCells (library SG13_dev) one at a time at coordinates computed from the size table at its top, and wires them on Metal1 to Metal4. `make layout` writes build/gds/ota.gds, and `make picture` draws doc/ota_layout.png from it with scripts/layout_png.py.

![Drawn OTA core](ota_layout.png)

### Floorplan

The cell is 69.0 um wide and 135.2 um tall (9331.5 um2) and is mirror-symmetric about x = 0. From the bottom up:

| Region | y (um) | Contents |
|---|---|---|
| input well | -2.0 to 15.3 | input quad in two rows, its own NWell and ntap ring |
| VDD well | 19.3 to 34.6 | tail MT, then the stage-2 loads M7 and M8 interdigitated (ABBA), ntap ring |
| NMOS block | 36.1 to 63.9 | ptap ring around M5 and M6 interdigitated, then MZ1, M3 and M4 interdigitated, MZ2, then the CMFB switches (NMOS row, PMOS row in an NWell strip tied to VDD) with the stage-1 short on the axis |
| MIM field | 66.4 to 132.7 | C2 and C1 of the stage-1 network, the same for stage 2, then Cc, each pair mirror-placed |

The quad rows are XM1A XM2A XM2B XM1B over XM2B XM1B XM1A XM2A, so both sides share one centroid, with a dummy finger at each row end whose gate, source and drain sit on tail. The schematic ties the input pair's bulk to tail, so the quad has an NWell of its own rather than sharing the VDD well, and the two wells keep enough PWell between them for the kit's nBuLay rule (NBL.c).

Each row carries its nets on Metal2 tracks over the active, and each net rises on a Metal4 column to the switch block's Metal3 tracks and the capacitor tabs. The MIM bottom plates are on Metal5 and the top plates on TopMetal1, both brought down to Metal4 on tabs. The phase nets come in on four columns at the left of the switch rows, and the two halves of PHI1 and PHI1B meet on Metal3 straps. The OTA inputs are 8.3 um columns that reach only the quad. CTRL1 is two 17.7 um columns from the M3 and M4 gates to the stage-1 C2 tabs, joined by a 19 um Metal3 track through the switches. CTRL2 is longer, because the stage-2 loads sit in the VDD well below the NMOS block: two 48.8 um columns from the M7 and M8 gates to the stage-2 C2 tabs and a 31 um Metal3 track. Swapping the two network rows of the MIM field would take about 17 um off each CTRL2 column at the cost of CTRL1, which we have not tried, since the CM2 loop gain keeps its margin (see below).

Every port is labelled on metal in the top cell with the schematic's name. x1, x2, ctrl1 and ctrl2 are labelled too, so that a bench probe such as xdut.xota.x1 still finds its net when LVS fails and the extracted names come from the labels.

### Sizes

| Device | Schematic | Drawn as |
|---|---|---|
| MT | 50u/1u, ng 10 | one PCell of 10 fingers |
| XM1A, XM1B, XM2A, XM2B | 12u/0.3u, ng 2 each | two single-finger PCells each, one in each quad row |
| M3, M4 | 6u/1u, ng 2 | two single-finger PCells each, interdigitated |
| M5, M6 | 18u/0.5u, ng 4 | two PCells of 2 fingers each, interdigitated |
| M7, M8 | 45u/0.35u, ng 10 | five PCells of 2 fingers each, interdigitated |
| MZ1, MZ2 | 10u/0.5u, ng 2 | one PCell each |
| CMFB switches | 2u and 2u at 0.13u | one NMOS and one PMOS PCell each |
| stage-1 short | 4u and 4u at 0.13u | one NMOS and one PMOS PCell on the axis |
| Cc | 32.66u x 32.66u | one cmim a side |
| C1, C2 | 12.65u and 5.66u square | one cmim each, four of each |

The estimated wire loads are gone from circuit/ota.spice, because extraction now gives them.

### Checks

| Check | Result | Run |
|---|---|---|
| DRC, the kit's KLayout deck | zero errors | `signoff run signoff/ota.toml --only drc,lvs,pex`, commit dcd7fff |
| LVS, Magic and netgen | circuits match uniquely, 71 devices and 31 nets | same run |
| PEX, capacitance only | 314 capacitors | same run, and `signoff extract signoff/ota.toml ota` |
| LU.b and wide-line spacing | zero violations | `make rules`, commit dcd7fff |

Antenna rules are not run by the deck, and density rules run only on cells with density set, which the core is not.

### Extracted capacitance

Each figure is the sum of every extracted capacitor on the net, coupling included, read from build/extracted/ota.spice of `signoff extract signoff/ota.toml ota` at commit 61946aa. Device capacitance is not in it.

| Net | Wiring | Largest parts |
|---|---|---|
| ctrl1 | 25.2 fF | ctrl2 6.1, VSS 5.6 |
| ctrl2 | 43.3 fF | VDD 10.2, ctrl1 6.1, OUTN 5.6, OUTP 3.9 |
| x1 | 36.7 fF | VSS 7.9, OUTP 6.1, tail 5.4 |
| x2 | 34.7 fF | VSS 6.2, OUTN 5.4, tail 5.2 |
| INP | 6.2 fF | tail 3.1, INN 1.4 |
| INN | 6.5 fF | tail 3.7, INP 1.4 |
| OUTP | 42.7 fF | VSS 14.1, x1 6.1, VDD 4.9 |
| OUTN | 42.6 fF | VSS 14.2, ctrl2 5.6, x2 5.4 |

The schematic's estimates were 5 fF on each CTRL net and each input, 10 fF on x1 and x2 and 20 fF on each output. CTRL2 carries 43 fF beside the 96 fF of its two C2, and where its columns run next to those of CTRL1 the two networks are coupled by 6 fF.

### Schematic against extracted

Figures from `signoff sim signoff/sampler.toml BENCH --corner C` (extracted, ota's layout key set) and the same with `--schematic`, all at commit 61946aa, one ngspice run at a time. The schematic here is circuit/ota.spice without its former wire loads. The function figures at tt on the extracted core come from commit f33fd65, whose layout and function bench are the same.

| Figure | Corner, range | Schematic | Extracted |
|---|---|---|---|
| dm_pm_deg | tt, 5 MS/s | 80.46 | 79.48 |
| dm_pm_deg | tt, 1.25 MS/s | 82.10 | 81.35 |
| dm_pm_deg | ss_cold, 5 MS/s | 84.84 | 83.99 |
| dm_pm_deg | ss_cold, 1.25 MS/s | 81.89 | 81.23 |
| dm_pm_deg | ss_hot, 5 MS/s | 82.94 | 81.94 |
| dm_pm_deg | ss_hot, 1.25 MS/s | 81.57 | 80.85 |
| dm_pm_deg | ff_hot, 5 MS/s | 79.75 | 78.62 |
| dm_pm_deg | ff_hot, 1.25 MS/s | 82.15 | 81.34 |
| cm2_gain_db | tt, 5 MS/s | 23.63 | 24.92 |
| cm2_gain_db | tt, 1.25 MS/s | 24.11 | 25.26 |
| cm2_gain_db | ss_cold, 5 MS/s | 24.87 | 26.36 |
| cm2_gain_db | ss_cold, 1.25 MS/s | 25.02 | 26.26 |
| cm2_gain_db | ss_hot, 5 MS/s | 23.96 | 25.07 |
| cm2_gain_db | ss_hot, 1.25 MS/s | 23.90 | 24.76 |
| cm2_gain_db | ff_hot, 5 MS/s | 23.11 | 24.38 |
| cm2_gain_db | ff_hot, 1.25 MS/s | 23.76 | 24.94 |
| cm1_pm_deg, worst | ss_cold, 5 MS/s | 92.01 | 91.33 |
| cm2_pm_deg, worst | ss_cold, 5 MS/s | 114.71 | 114.30 |
| servo_pm_deg, worst | ss_cold, 5 MS/s | 55.44 | 55.53 |
| ol_gain_db | tt, 5 MS/s | 51.32 | 51.38 |
| noise_uv | tt | 268.6 | 263.5 |
| noise_uv | ss_cold | 248.4 | 243.1 |
| noise_uv | ss_hot | 291.8 | 286.6 |
| noise_uv | ff_hot | 301.9 | 295.1 |
| cp_ff | ff_hot | 237.0 | 214.9 |
| error_mv | tt, 5 MS/s | 3.58 | 3.49 |
| error_mv | ff_hot, 5 MS/s | 4.13 | 4.00 |
| vocm_err_mv | tt, 5 MS/s | 2.64 | 4.14 |
| vocm_err_mv | ss_cold, 5 MS/s | 4.84 | 5.32 |
| vocm_err_mv | ff_hot, 5 MS/s | 2.08 | 3.67 |
| vocm_err_mv, ten seeds | tt, 5 MS/s | not run | 8.17 (seed 6) |
| cm_track_mv | ff_hot, 1.25 MS/s | 46.4 | 43.3 |
| ota_in_min_mv | ss_cold, 5 MS/s | -27.0 | -3.0 |

Every loops and noise run trimmed its frozen state to within 0.01 mV of the transient, and no run was voided by an ngspice error. The differential phase margin loses about 1 deg after extraction. The CM2 loop gain reads 0.9 to 1.5 dB higher on the extracted core, although CTRL2 gained 38 fF over the old estimate, and noise and Cp read lower. The extracted devices are single PCell fingers with the junction areas that Magic measures, while the schematic gives each device its fingers and estimated areas, so we expect the difference in the device models and junctions rather than in the wiring. That cause was not isolated by a run. The schematic misses the noise row at ff_hot by 1.9 uV once its wire loads are gone, while the extracted core, which the row judges, meets it with 4.9 uV to spare.

The signoff/ota.toml configuration gives ota_dm_phase_margin on the extracted core, with tgate, bias and load as the deck's own subcircuits: 78.61 deg at ff_hot, 5 MS/s, the worst of the four corners and both ranges (`signoff sim signoff/ota.toml loops --corner C --at slow=S`, commit 61946aa).

### Other rows on the extracted core

The faults check of `signoff run -j 2 signoff/sampler.toml --only faults` at commit 61946aa also simulates every row on a clean copy, here with the extracted core. Its worst figures:

| Row | Limit | Worst, extracted | Where |
|---|---|---|---|
| Settling to 0.05%, 5 MS/s | at most 70 ns | 49.2 ns | ss_hot |
| Settling to 0.05%, 1.25 MS/s | at most 300 ns | 144.6 ns | ss_hot |
| SFDR at 11/64 fs | at least 62 dBc | 64.8 dBc | ss_cold |
| Output common mode, ten mismatch seeds | within 20 mV | 8.2 mV | tt, seed 6 |
| Supply power at 5 MS/s | at most 1.4 mW | 0.85 mW | tt |
| Supply power at 1.25 MS/s (stretch) | below 0.4 mW | 0.27 mW | tt |
| Start-up | at most 20 periods | 5 periods | ss_cold, 5 MS/s |

No row judges the held-sample error over the mismatch seeds, which reaches 7.97 mV at seed 2 on the extracted core (3.49 mV without mismatch).

### Planted faults

The stage-2 reference fault (XCM2 takes VCM1 as its reference) patches circuit/ota.spice and layout/ota.py alike and rebuilds the GDS, so LVS stays clean on the patched copy and its extracted core carries the slip, with VCM left as a bare stub. The same faults check caught it on output_cm with the extracted core, at 78.6 to 187.4 mV over the four corners (worst at ff_hot). The layout fault names the last finger of the upper quad row XM2B instead of XM1B, which straps it to INN and x2. LVS finds the input pair at 18 um against 30 um (`signoff run signoff/ota.toml --only faults`, commit 9ec19cb, caught by lvs).

## Sampling switch and shorts

Each input now samples through a bootstrapped NMOS switch (circuit/bootswitch.spice) in place of the 60u transmission gate. While phi1 is low, the boost capacitor charges to VDD and the switch gate is held at VSS. When phi1 rises, the bottom plate of the boost capacitor is connected to the input and its top plate to the gate, so the gate rides a fixed step above the input and Ron hardly moves with the signal. The sampling instant is still the falling edge of phi1e at the top plates, and the input switch opens one master period later, as before.

| Device | Size | Reason |
|---|---|---|
| XMS, main switch | 20u/0.13u, four fingers | flat Ron over the swing; 60u gave the same SFDR within 0.4 dB at bin 27 and three times the turn-off charge on the OTA inputs |
| XCB, boost capacitor | cap_cmim 25.75u square, 1 pF | several times the gate node, so the gate sits about one supply above the input |
| XMPC, precharge of the top plate | PMOS 4u, well on the top plate | recharges 1 pF in the 100 ns off phase; its well follows the top plate above VDD |
| XMNC, precharge of the bottom plate | NMOS 4u | the same |
| XMNP and XMNO, gate pull-down | NMOS 4u each, XMNP gate at VDD | split, so that neither sees more than VDD while the gate is boosted |
| XMNB, bottom plate to the input | NMOS 10u, gate boosted | carries the charge that lifts the bottom plate to the input at the start of track |
| XMPT, top plate to the gate | PMOS 10u, well on the top plate | drives the gate node at the start of track, wide since it carries the whole gate charge |
| XMPX, XMNX and XMNG, steering node of XMPT | 2u each | hold XMPT off in the off phase and at the bottom-plate level in track |

The Ron and the gate boost of the switch over the input range at three corners are in sweeps/ron_bootswitch.log, written by sweeps/ron_bootswitch.sp.

Note that the switch gate reaches VDD plus the input, about 2.0 V at the top of the swing, so the gate-to-bulk voltage of XMS and XMNB exceeds VDD while the channel is on. The other devices are arranged so that none should see more than VDD, which was not checked in simulation. The nwells of XMPC and XMPT sit on the boost capacitor's top plate and must be drawn apart from every other well.

### Split of the SFDR loss at ss_cold
The loss was split by changing one cause at a time and by running each variant at two input frequencies, since a tracking error grows with frequency while charge injection and the OTA do not. Every run below is sfdr at ss_cold, 5 MS/s, on the schematic.

| Variant | Commit | bin 11 | bin 27 | bin 31 |
|---|---|---|---|---|
| 60u TG, PMOS well on VDD (first cut) | 07e2aeb | 64.6 dBc (whole run of 287ce04) | 56.9 dBc | not run |
| 60u TG, each PMOS well on its input | 5164679 | 70.9 dBc | 63.8 dBc | not run |
| bootstrapped NMOS, 60u | 3e67e8b | not run | 81.7 dBc | not run |
| bootstrapped NMOS, 20u, wider shorts | 50e8515 | 82.6 dBc | 81.4 dBc | 83.7 dBc |

The first cut loses 7.7 dB from bin 11 to bin 27, which is the 7.8 dB that a spur growing with frequency would lose. Nearly all of its loss is therefore the tracking lag, whose time constant Ron CH moves with the signal because the TG at ss_cold rises from 14 ohm at 0.3 V to 381 ohm at 0.6 V (120u, sweeps/ron_tgate.log). Tying each PMOS well to its input removes the PMOS body effect and gains 6 to 7 dB at both frequencies, so the body effect carries about half of the mid-scale Ron. It still falls 7 dB short of the design target of 68 dBc near fs/2, because the NMOS body effect and the low gate drive at mid-scale remain. Its nwell would also hang on the input and would have to be drawn as two separate wells. A wider TG was not simulated. Doubling it halves the mid-scale Ron (381 ohm for 120u against about 760 ohm for 60u at 0.6 V), which is worth about 6 dB at best, would leave about 1 dB over the 62 dBc target at bin 27 and doubles the junctions on the input and the bottom plates. The bootstrapped switch removes the gate drive from the problem and gains 25 dB at bin 27.

With the bootstrapped switch the SFDR no longer falls with frequency (82.1 dBc at bin 3, 81.4 dBc at bin 27), so what is left comes from charge injection, the phi1e edge and the OTA, together near 81 dBc. The split of one record between the sampling and the hold is below. sweeps/sfdr_split.py reruns the deck of an sfdr run with the hold-capacitor nodes saved, and reads the same 64 samples at four points. Both rows are sfdr at ss_cold, bin 27, 5 MS/s.

| Point of the record | First cut (07e2aeb) | Bootstrapped switch (50e8515) |
|---|---|---|
| input pins at the phi1e fall | 68.5 dBc | 97.3 dBc |
| across the hold capacitors 1 ns after the phi1e fall | 57.9 dBc | 97.3 dBc |
| across the hold capacitors 1 ns before the phi2 rise | 59.3 dBc | 72.3 dBc |
| held output at the HOLD fall | 56.9 dBc | 81.4 dBc |

In the first cut the loss is already complete at the sampling instant, and even the input pins carry a 68.5 dBc spur, because the TG draws a distorted current through the 50 ohm source. With the bootstrapped switch the sample is clean to 97 dBc, so the signal-dependent phi1e edge and the tracking are out of the picture. The capacitor voltage before the flip reads 72.3 dBc because the input switch's turn-off charge moves the bottom plates. The hold transfers the charge on the top plates, which that step does not change, and the held output reads 81.4 dBc. What limits the SFDR now lies in the hold, in the OTA and the flip, and was not split further.

### SFDR against input frequency

`make sfdr-sweep` runs sfdr at bins 3, 7, 11, 19, 23, 27 and 31 of the 64-point record at 5 MS/s (fin from 0.23 to 2.42 MHz) and writes sweeps/sfdr_sweep.log. It runs tt and ss_cold unless SFDR_CORNERS names others. The table is from `make sfdr-sweep SFDR_CORNERS="tt ss_cold ss_hot ff_hot"` on commit 50e8515, on the schematic. The design targets are 68 dBc at bin 11 and 62 dBc at every bin.

| Corner | bin 3 | bin 7 | bin 11 | bin 19 | bin 23 | bin 27 | bin 31 |
|---|---|---|---|---|---|---|---|
| tt | 84.6 | 90.3 | 89.1 | 84.0 | 82.2 | 82.8 | 85.1 |
| ss_cold | 82.1 | 83.6 | 82.6 | 81.4 | 80.7 | 81.4 | 83.7 |
| ss_hot | 77.8 | 80.0 | 78.7 | 76.6 | 75.9 | 76.1 | 77.2 |
| ff_hot | 80.4 | 80.7 | 82.0 | 81.7 | 80.7 | 81.1 | 83.3 |

All figures are in dBc. The worst is 75.9 dBc at ss_hot, bin 23, which leaves 13.9 dB over the 62 dBc target near fs/2 and 10.7 dB over the 68 dBc target at bin 11. The curves are flat, so what remains is no longer tracking. The remainder at ss_hot, about 5 dB under the other corners, was not split by cause.

### Shorts at the end of track

The output short (XSO) and the stage-1 short (XS1) are on whenever phi2 is low, so every hold should start with OUTP - OUTN and x1 - x2 near zero. function prints both differences 0.5 ns before phi2 rises (``track_vod_mv`` and ``track_vx_mv``), and each must stay within 20 mV at every corner and in both ranges.

After phi2 falls the outputs decay from the last sample within about 60 ns, even with the first-cut shorts. The residue at the end of track builds up later. Once phi1e opens, the OTA inputs float on the top plates and follow the input through CH for the 12.5 ns until phi1 opens, and the input switch adds its own turn-off step. Stage 1 then sees a differential input for the rest of the gap and drives a current into XS1, and the stage-2 current that x1 - x2 sets flows through XSO. At ss_cold both shorts sit near threshold (XS1 at VCM1 and XSO at 0.6 V), so the first-cut 4u and 10u TGs let the residue grow.

| Attempt | Commit | XS1, XSO | track_vod_mv, ss_cold fast | track_vx_mv, ss_cold fast | worst elsewhere (vod, vx) |
|---|---|---|---|---|---|
| 1 | 3e67e8b | 4u, 10u TG | 73.9 | 25.0 | 11.0, 6.2 at ss_cold slow; other corners not run |
| 2 | 8b60fe1 | 20u, 30u TG | 13.0 | 8.8 | 1.1, 3.4 at ss_hot fast |
| 3 | 50e8515 | 20u, 30u TG, 20u input switch | 13.4 | 9.0 | see below |

Attempts 1 and 2 used the 60u bootstrapped switch. Every figure is from function with mismatch off, on the schematic. Attempt 3 is the design, and the table below gives its figures at every corner and in both ranges (function, commit 50e8515).

| Figure | Wanted | tt fast | tt slow | ss_cold fast | ss_cold slow | ss_hot fast | ss_hot slow | ff_hot fast | ff_hot slow |
|---|---|---|---|---|---|---|---|---|---|
| ``track_vod_mv`` | within 20 mV | 0.3 | 0.0 | 13.4 | 0.9 | 1.0 | 0.1 | 0.1 | 0.0 |
| ``track_vx_mv`` | within 20 mV | 1.8 | 0.4 | 9.0 | 1.2 | 3.0 | 0.5 | 0.9 | 0.3 |
| ``error_mv`` | at most 6 mV | 2.8 | 2.2 | 2.7 | 1.9 | 3.2 | 2.4 | 3.3 | 2.6 |
| ``cm_track_mv`` (DR9) | within 20 mV | 22.7 | 31.0 | 17.3 | 17.8 | 19.0 | 20.0 | 37.8 | 50.7 |
| ``ota_in_min_mv`` (DR9) | above 50 mV | 8.4 | -7.3 | 21.7 | -1.4 | 19.6 | 1.6 | 3.0 | -15.4 |

The shorts now meet the 20 mV case at every corner, with the least margin at ss_cold in the fast range.

### Effect on the other rows

The wider shorts add their junctions to x1, x2 and the outputs, and the bootstrapped switch changes the load on the bottom plates, so loops and noise were run again on the netlist of commit 50e8515, on the schematic.

| Run | Figure | This design | Before |
|---|---|---|---|
| loops tt, both ranges | dm_pm_deg, cm2_gain_db | 80.5 deg, 23.6 dB | |
| loops ss_cold, both ranges | dm_pm_deg, cm2_gain_db | 82.2 deg, 24.8 dB | |
| loops ff_hot, both ranges | dm_pm_deg, cm2_gain_db | 79.7 deg, 23.1 dB | 78.6 deg, 23.1 dB (whole run of 287ce04) |
| noise ff_hot, 5 MS/s | noise_uv | 302.9 uV | 301.9 uV (main at 3fa7ba5, schematic) |
| noise ss_hot, 5 MS/s | noise_uv | 291.3 uV | |

The noise row of 300 uV is missed at ff_hot on the schematic with or without this change. The change adds about 4 fF to the Cp that the noise bench reads (240.7 against 237.0 fF) and costs 1.0 uV, which was not traced to a device. startup at ss_cold reads 5 and 4 periods in the two ranges, so the boost capacitors charge within the first periods. The noise at tt and ss_cold, power, settle and the sfdr bench in the slow range were not run again.

The two DR9 cases moved. With the 60u bootstrapped switch its turn-off charge pulled the OTA inputs to -55 mV at tt and -81 mV at tt in the slow range, which is why the switch is now 20u (8.4 and -7.3 mV, and 21.7 mV at ss_cold against -22.4 mV in the first cut). The common mode at the end of track reads higher than in the first cut at tt (22.7 against 16.6 mV) and at ff_hot (37.8 and 50.7 against 34.1 mV), which we have not traced yet. Neither case is a row of the specification, and both stay listed.

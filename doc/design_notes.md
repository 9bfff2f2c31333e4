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

### Cp lost its bottom plates with the bootstrapped switch
- Failure: with the bootstrapped input switch in place, noise read Cp = -136 fF at ss_cold and gave no figure. The Cp of the other corners came out 2 to 5 fF off.
- Cause: Cp is measured in an operating point at the sampling instant, with phi1 high. An operating point holds no charge on the boost capacitor, so the switch gate sat at 1.04 V instead of about 1.65 V and the switch was nearly off at ss_cold. The bottom plates then floated and CH was seen in series with their junctions.
- Fix: two capacitors from the bottom plates to ground grow from 1e-21 F to 1 F for that measurement only, standing in for the closed switch and the source. Cp now reads 59.8 to 63.4 fF over the four corners, and noise_uv 197.3 uV at ss_cold, 225.5 uV at tt, 239.1 uV at ss_hot and 259.2 uV at ff_hot, with the core extracted (noise at 5 MS/s, commit 63df859, `signoff sim -j 1 signoff/sampler.toml noise --corner C`).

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
Figures from the whole run of commit 287ce04 on a clean clone, kept as the record of the first cut. None of these cases has a row of the specification. Those still open are listed in signoff/pending with the figures of the present design, from the crossings, the seeds and the device diagnostic.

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

The cell is 73.0 um wide and 154.8 um tall (11299 um2) and is mirror-symmetric about x = 0. From the bottom up:

| Region | y (um) | Contents |
|---|---|---|
| input well | -2.0 to 15.3 | input quad in two rows, its own NWell and ntap ring |
| VDD well | 19.3 to 34.0 | tail MT, then the stage-2 loads M7 and M8 interdigitated (ABBA), ntap ring |
| NMOS block | 35.5 to 66.3 | ptap ring around M5 and M6 interdigitated (ABBA), then MZ1, M3 and M4 interdigitated, MZ2, then the CMFB switches (NMOS row, PMOS row in an NWell strip tied to VDD) with the stage-1 short on the axis |
| MIM field | 68.8 to 152.6 | C2 and C1 of the stage-2 network, the same for stage 1, then Cc, then the output pair XCDA and XCDB, each pair mirror-placed |

The quad rows are XM1A XM2A XM2B XM1B over XM2B XM1B XM1A XM2A, so both sides share one centroid, with a dummy finger at each row end whose gate, source and drain sit on tail. The schematic ties the input pair's bulk to tail, so the quad has an NWell of its own rather than sharing the VDD well, and the two wells keep enough PWell between them for the kit's nBuLay rule (NBL.c).

Each row carries its nets on Metal2 tracks over the active, and each net rises on a Metal4 column to the switch block's Metal3 tracks and the capacitor tabs. The MIM bottom plates are on Metal5 and the top plates on TopMetal1, both brought down to Metal4 on tabs. The phase nets come in on four columns at the left of the switch rows, and the two halves of PHI1 and PHI1B meet on Metal3 straps.

The stage-2 network sits in the MIM row next to the NMOS block and the stage-1 network above it, so that CTRL2, whose gates are in the VDD well, climbs as little as it can. CTRL2 is two 35.2 um columns from the M7 and M8 gates to the stage-2 C2 tabs and a 31 um Metal3 track through the switches. CTRL1 is two 36.8 um columns from the M3 and M4 gates to the stage-1 C2 tabs and a 19 um Metal3 track. The stage-1 bottom tabs sit further in than the stage-2 ones, so the CTRL1 columns run 1.35 um from those of CTRL2 where they pass each other. The OTA inputs are 8.3 um columns that reach only the quad.

The output pair sits at the top, beside the axis. Each top plate drops to its own output's column, which runs up under Cc, whose bottom plate is on the same output. The bottom plates cross the axis above the row on Metal5 to the other output's column, the left strap higher than the right, so that neither strap meets the other's stub.

Note that the layout can't choose which plate of a MIM capacitor goes where, because LVS checks the plates (it reports a bottom plate missing on a port when they are swapped). circuit/sccmfb.spice puts the bottom plate of C2 on CTRL and that of C1 on botp, which joins CTRL in phi2, so the stage-2 C2 and C1 bottom plates load CTRL2 and the drawn core follows.

Every port is labelled on metal in the top cell with the schematic's name. x1, x2, ctrl1 and ctrl2 are labelled too, so that a bench probe such as xdut.xota.x1 still finds its net when LVS fails and the extracted names come from the labels.

### Sizes

| Device | Schematic | Drawn as |
|---|---|---|
| MT | 50u/1u, ng 10 | one PCell of 10 fingers |
| XM1A, XM1B, XM2A, XM2B | 12u/0.3u, ng 2 each | two single-finger PCells each, one in each quad row |
| M3, M4 | 6u/1u, ng 2 | two single-finger PCells each, interdigitated |
| M5, M6 | 30u/1u, ng 6 | two PCells of 3 fingers each, interdigitated |
| M7, M8 | 38.6u/0.3u, ng 10 | two PCells of 5 fingers each, interdigitated |
| MZ1, MZ2 | 11u/0.5u, ng 2 | one PCell each |
| CMFB switches | 2u and 2u at 0.13u | one NMOS and one PMOS PCell each |
| stage-1 short XS1 | 20u and 20u at 0.13u, ng 4 | one NMOS and one PMOS PCell of 4 fingers on the axis, x1 on the three outer strips and x2 on the two inner ones |
| Cc | 34.64u x 34.64u | one cmim a side |
| XCDA, XCDB | 9.13u x 9.13u, plates swapped | one cmim a side, mirror-placed |
| C1, C2 | 12.65u and 5.66u square | one cmim each, four of each |

M5 and M7 are drawn as two PCells a side in ABBA order, so both sides of each pair share one centroid. The earlier M7 of five 2-finger PCells a side came out as ABBAABBAAB, whose centroids sat a fifth of a PCell pitch apart.

### Checks

| Check | Result | Run |
|---|---|---|
| DRC, the kit's KLayout deck | zero errors | `signoff run -j 2 signoff/ota.toml --only drc,lvs,pex`, commit bd29c7a |
| LVS, Magic and netgen | circuits match | same run |
| PEX, capacitance only | 319 capacitors | same run, and `signoff extract signoff/ota.toml ota` |
| LU.b and wide-line spacing | zero violations | `make rules`, commit bd29c7a |

Antenna rules are not run by the deck, and density rules run only on cells with density set, which the core is not.

### Extracted capacitance

Each figure is the sum of every extracted capacitor on the net, coupling included, read from build/extracted/ota.spice of `signoff extract signoff/ota.toml ota` at commit bd29c7a. Device capacitance is not in it.

| Net | Wiring | Largest parts |
|---|---|---|
| ctrl1 | 27.2 fF | VSS 6.3, ctrl2 3.5, x2 3.1, stage-1 botn 3.1 |
| ctrl2 | 34.7 fF | VDD 8.0, ctrl1 3.5, x2 3.1, stage-2 botn 3.1 |
| x1 | 60.7 fF | x2 14.8, VSS 12.4, OUTP 10.1, tail 6.1 |
| x2 | 55.5 fF | x1 14.8, VSS 9.0, OUTN 8.7, tail 5.8 |
| INP | 6.2 fF | tail 3.1, INN 1.4, x1 1.2 |
| INN | 6.5 fF | tail 3.7, INP 1.4, x2 1.1 |
| OUTP | 59.2 fF | VSS 21.0, x1 10.1, OUTN 8.6, VDD 5.0 |
| OUTN | 57.7 fF | VSS 21.4, x2 8.7, OUTP 8.6, zn 4.6 |

CTRL2 came down in two steps, each extracted the same way:

| Floorplan | CTRL2 | CTRL1 | Between them | Script |
|---|---|---|---|---|
| stage-1 network next to the NMOS block, as in the earlier floorplan | 40.1 fF | 26.5 fF | 6.7 fF | commit 605ecd6 with the network rows swapped back |
| stage-2 network next to the NMOS block | 37.8 fF | 29.1 fF | 6.7 fF | commit 605ecd6 |
| stage-1 bottom tabs moved 1.35 um inward | 34.7 fF | 27.2 fF | 3.5 fF | commit bd29c7a |

Swapping the rows took 16.6 um off each CTRL2 column, and moving the CTRL1 columns away halved the coupling between the two networks. The largest part left on CTRL2 is 8.0 fF to VDD, around the loads' gate bar in the VDD well. The coupling between x1 and x2 grew from under 5.4 fF to 14.8 fF with the four-finger stage-1 short, whose x1 and x2 jumpers alternate at the finger pitch over 11.5 um.

### Fast-range devices

The fast-range parts of the OTA (section "The 10 MS/s range") were added to the same outline, which stays 73.0 um by 154.8 um. MTF is drawn as two halves, one each side of MT in the VDD well, with its gate bar on its own net gtf. M5F and M6F take the ends of the M5 and M6 row, and M3F and M4F sit on either side of the M3 and M4 group. The pull devices sit beside MZ1 and MZ2 on the VSS track, and the transmission gates XG5, XG6 and XG3 in the gaps beside the stage-1 short. FASTON and FASTONB run as columns between the CMFB switch columns, clear of the input quad. LVS matches 92 devices, 37 nets and 18 ports, DRC has no error, `make rules` finds no violation, and quad_finger_input is still caught by LVS (`signoff run signoff/ota.toml`, commit e9a36b7).

| Net | Wiring before | Wiring after | Main addition |
|---|---|---|---|
| x1 | 60.7 fF | 67.6 fF | 3.2 fF to g5f inside XG5, 1.0 fF to VSS at the M3F drain |
| x2 | 55.5 fF | 62.0 fF | 3.1 fF to g6f, 1.2 fF to VSS |
| ctrl1 | 27.2 fF | 30.1 fF | 2.0 fF to g3f, where the two strips of XG3 run side by side |
| ctrl2 | 34.7 fF | 35.6 fF | 0.3 fF each to g5f and g6f |
| INP, INN | 6.2, 6.5 fF | 6.2, 6.5 fF | none |
| g5f, g6f | | 14.5, 14.9 fF | |

The figures are sums of the extracted capacitors on each net, from `signoff extract signoff/ota.toml ota` on commit 65b4bc3 (before) and e9a36b7 (after). The whole core's wiring went from 397.6 to 486.5 fF.

### Schematic against extracted

Figures from `signoff sim -j 1 signoff/sampler.toml BENCH --corner C` (extracted, ota's layout key set) at commit bd29c7a and the same with `--schematic` at commit 605ecd6, whose circuit files are those of bd29c7a. The noise and Cp rows were run again after the bench's fix for the bootstrapped switch (section "Cp lost its bottom plates with the bootstrapped switch"): extracted in the whole run of b44dea0, and on the schematic at commit 60e87cc. The power, start-up and ss_hot sfdr rows are from the whole run of b44dea0 (extracted) and from `signoff sim -j 1 --schematic` at commit b44dea0. Each run is one bench at one corner, with `--at slow=S` for loops and settle, `--at slow=0` for noise and `--samples 0` for function, which runs both ranges.

| Figure | Corner, range | Schematic | Extracted |
|---|---|---|---|
| dm_pm_deg | tt, 5 MS/s | 66.80 | 65.18 |
| dm_pm_deg | tt, 1.25 MS/s | 68.77 | 67.43 |
| dm_pm_deg | ss_cold, 5 MS/s | 68.56 | 67.08 |
| dm_pm_deg | ss_cold, 1.25 MS/s | 68.61 | 67.39 |
| dm_pm_deg | ss_hot, 5 MS/s | 66.80 | 65.21 |
| dm_pm_deg | ss_hot, 1.25 MS/s | 67.92 | 66.62 |
| dm_pm_deg | ff_hot, 5 MS/s | 65.59 | 63.80 |
| dm_pm_deg | ff_hot, 1.25 MS/s | 68.75 | 67.36 |
| cm2_gain_db | tt, 5 MS/s | 26.09 | 26.76 |
| cm2_gain_db | tt, 1.25 MS/s | 26.62 | 27.17 |
| cm2_gain_db | ss_cold, 5 MS/s | 27.24 | 28.09 |
| cm2_gain_db | ss_cold, 1.25 MS/s | 27.53 | 28.18 |
| cm2_gain_db | ss_hot, 5 MS/s | 26.55 | 27.14 |
| cm2_gain_db | ss_hot, 1.25 MS/s | 26.37 | 26.76 |
| cm2_gain_db | ff_hot, 5 MS/s | 25.72 | 26.35 |
| cm2_gain_db | ff_hot, 1.25 MS/s | 26.30 | 26.85 |
| cm1_pm_deg, worst | ss_cold, 5 MS/s | 92.94 | 92.55 |
| cm2_pm_deg, worst | ss_cold, 5 MS/s | 117.03 | 116.84 |
| servo_pm_deg, worst | ff_hot, 1.25 MS/s | 51.76 | 51.90 |
| ol_gain_db | tt, 5 MS/s | 52.84 | 52.89 |
| noise_uv | tt | 227.4 | 225.5 |
| noise_uv | ss_cold | 198.7 | 197.3 |
| noise_uv | ss_hot | 240.9 | 239.1 |
| noise_uv | ff_hot | 261.5 | 259.2 |
| cp_ff | tt | 63.2 | 61.9 |
| cp_ff | ss_cold | 63.4 | 62.1 |
| cp_ff | ss_hot | 60.5 | 59.7 |
| cp_ff | ff_hot | 65.1 | 63.4 |
| settle_ns | ss_cold, 5 MS/s | 48.9 | 49.6 |
| settle_ns | ss_cold, 1.25 MS/s | 138.0 | 141.4 |
| settle_ns | ss_hot, 5 MS/s | 49.7 | 50.9 |
| settle_ns | ss_hot, 1.25 MS/s | 144.3 | 150.7 |
| sfdr_dbc | ss_cold, 5 MS/s | 86.3 | 85.2 |
| error_mv | tt, 5 MS/s | 2.43 | 2.36 |
| error_mv | tt, 1.25 MS/s | 1.89 | 1.83 |
| error_mv | ss_cold, 5 MS/s | 2.44 | 2.32 |
| error_mv | ss_cold, 1.25 MS/s | 1.61 | 1.56 |
| error_mv | ff_hot, 5 MS/s | 2.81 | 2.72 |
| error_mv | ff_hot, 1.25 MS/s | 2.38 | 2.29 |
| vocm_err_mv | tt, 5 MS/s | 2.68 | 3.56 |
| vocm_err_mv | tt, 1.25 MS/s | 1.90 | 2.20 |
| vocm_err_mv | ss_cold, 5 MS/s | 5.30 | 5.74 |
| vocm_err_mv | ss_cold, 1.25 MS/s | 2.11 | 2.69 |
| vocm_err_mv | ff_hot, 5 MS/s | 3.75 | 3.99 |
| vocm_err_mv | ff_hot, 1.25 MS/s | 5.10 | 5.21 |
| cm_track_mv | tt, 5 MS/s | 17.24 | 12.83 |
| cm_track_mv | tt, 1.25 MS/s | 22.51 | 27.60 |
| cm_track_mv | ss_cold, 5 MS/s | 13.46 | 16.27 |
| cm_track_mv | ss_cold, 1.25 MS/s | 26.83 | 19.60 |
| cm_track_mv | ff_hot, 5 MS/s | 29.66 | 20.65 |
| cm_track_mv | ff_hot, 1.25 MS/s | 40.05 | 45.59 |
| ota_in_min_mv | tt, 5 MS/s | -1.55 | 20.27 |
| ota_in_min_mv | tt, 1.25 MS/s | -12.20 | 15.01 |
| ota_in_min_mv | ss_cold, 5 MS/s | 4.91 | 24.39 |
| ota_in_min_mv | ss_cold, 1.25 MS/s | -9.39 | 15.49 |
| ota_in_min_mv | ff_hot, 5 MS/s | -5.41 | 19.96 |
| ota_in_min_mv | ff_hot, 1.25 MS/s | -19.80 | 13.44 |
| power_mw | tt, 5 MS/s | 0.657 | 0.629 |
| power_mw | tt, 1.25 MS/s | 0.210 | 0.196 |
| periods (start-up) | ss_cold, 5 MS/s | 5 | 5 |
| periods (start-up) | ss_cold, 1.25 MS/s | 4 | 4 |
| sfdr_dbc | ss_hot, 5 MS/s | 88.6 | 88.6 |

The ten mismatch seeds were not run on the schematic at these sizes, so output_cm_mismatch has its extracted figure only (8.7 mV at tt, seed 4, whole run of b44dea0), and hold_lead_ns is set by the phase generator's count and reads 12.5 ns on both.

ota_dm_phase_margin on the extracted core from signoff/ota.toml, with tgate, bias and load as the deck's own subcircuits, is 63.79 deg at ff_hot, 5 MS/s, the worst of the four corners and both ranges (`signoff sim -j 1 signoff/ota.toml loops --corner C --at slow=S`, commit bd29c7a). At every corner and range it lies within 0.03 deg of the sampler's extracted dm_pm_deg.

Every loops and noise run trimmed its frozen state to within 0.01 mV of the transient. Two schematic runs (function at ss_cold in the slow range, settle at ss_cold in the fast range) found their first operating point only through ngspice's transient op, which finished, and no extracted run needed it. No run was voided by an ngspice error.

The differential phase margin loses 1.2 to 1.8 deg after extraction and is 63.80 deg at worst (ff_hot, 5 MS/s). The CM2 loop gain reads 0.4 to 0.9 dB higher on the extracted core, as it did with the earlier sizes, and is 26.35 dB at worst (ff_hot, 5 MS/s). Settling is slower by 0.7 to 6.4 ns, with 50.9 ns and 150.7 ns at ss_hot as the worst of the two ranges. Noise reads about 2 uV lower. The extracted benches at commit 605ecd6, with CTRL2 at 37.8 fF, gave the CM2 loop gain up to 0.12 dB lower (26.24 dB at ff_hot, 5 MS/s), the differential and servo margins within 0.02 deg and the two CM loop margins within 0.3 deg.

With the earlier noise bench the noise figure at ss_cold had no value on the schematic or extracted, because its sampling-instant operating point left the bootstrapped switch without its boost (section "Cp lost its bottom plates with the bootstrapped switch"). With the bottom plates held at ac ground for that measurement, noise reads 1 to 2 uV lower extracted than on the schematic at every corner, and Cp 1 to 2 fF lower.

cm_track_mv and ota_in_min_mv are the two items of the design review that are still open. On the extracted core, cm_track_mv reaches 45.6 mV (ff_hot, 1.25 MS/s), and ota_in_min_mv is 13.4 mV at its lowest (ff_hot, 1.25 MS/s), where the review wants at most 20 mV and at least 50 mV.

### Earlier sizes

The first drawn core (M5 18u/0.5u, M7 45u/0.35u, MZ 10u, Cc 1.6 pF (32.66u square), a 4u single-finger stage-1 short, no output pair, the stage-1 network next to the NMOS block) was 69.0 um by 135.2 um. Its figures stay in the history of this section at commit 61946aa: CTRL2 43.3 fF and CTRL1 25.2 fF extracted, and on the extracted core a worst dm_pm_deg of 78.6 deg and a worst cm2_gain_db of 24.4 dB, both at ff_hot, 5 MS/s. They no longer describe the design.

### Planted faults

The stage-2 reference fault (XCM2 takes VCM1 as its reference) patches circuit/ota.spice and layout/ota.py alike and rebuilds the GDS, so LVS stays clean on the patched copy and its extracted core carries the slip, with VCM left as a bare stub. It was caught on output_cm with the earlier sizes (faults check of signoff/sampler.toml, commit 61946aa) and was regenerated against the new layout script at commit 36db59d, where both hunks apply cleanly (`git apply --check`). The sampler's faults check was not run on the new sizes. The layout fault names the last finger of the upper quad row XM2B instead of XM1B, which straps it to INN and x2. LVS finds XM1A at 18 um and XM2A at 30 um against 24 um each in the schematic (`signoff run -j 2 signoff/ota.toml --only faults`, commit bd29c7a, caught by lvs).

## Sampling switch and shorts

Each input now samples through a bootstrapped NMOS switch (circuit/bootswitch.spice) in place of the 60u transmission gate. While phi1 is low, the boost capacitor charges to VDD and the switch gate is held at VSS. When phi1 rises, the bottom plate of the boost capacitor is connected to the input and its top plate to the gate, so the gate rides a fixed step above the input and Ron hardly moves with the signal. The sampling instant is still the falling edge of phi1e at the top plates, and the input switch opens one master period later, as before.

| Device | Size | Reason |
|---|---|---|
| XMS, main switch | 20u/0.13u, four fingers, well on the bottom plate | flat Ron over the swing; 60u gave the same SFDR within 0.4 dB at bin 27 and three times the turn-off charge on the OTA inputs |
| XCB, boost capacitor | cap_cmim 25.75u square, 1 pF | several times the gate node, so the gate sits about one supply above the input |
| XMPC, precharge of the top plate | PMOS 4u, well on the top plate | recharges 1 pF in the 100 ns off phase; its well follows the top plate above VDD |
| XMNC, precharge of the bottom plate | NMOS 4u | the same |
| XMNP and XMNO, gate pull-down | XMNP 12u in two fingers, gate at VDD, well on pull, and XMNO 2u | split, so that neither carries the boosted gate alone, and sized so that XMNP and XMPX stay under 1.4 V drain to source (section "Voltage rating of the bootstrapped switch") |
| XMNB, bottom plate to the input | NMOS 10u, gate boosted, well on the bottom plate | carries the charge that lifts the bottom plate to the input at the start of track |
| XMPT, top plate to the gate | PMOS 10u, well on the top plate | drives the gate node at the start of track, wide since it carries the whole gate charge |
| XMPX, XMNX and XMNG, steering node of XMPT | 2u each, XMNG in the bottom-plate well | hold XMPT off in the off phase and at the bottom-plate level in track |

The Ron and the gate boost of the switch over the input range at three corners are in sweeps/ron_bootswitch.log, written by sweeps/ron_bootswitch.sp.

Note that the switch gate reaches VDD plus the input, about 2.0 V at the top of the swing, so the gate-to-bulk voltage of XMS and XMNB exceeds VDD while the channel is on. The other devices were meant to see no more than VDD. sweeps/stress_bootswitch.sp checks that at ff_hot (1.26 V) over a whole cycle with the input at 0.3 and 0.9 V, and its log shows one device beyond it. XMNP, whose gate sits at VDD, carries the boosted gate on its drain while XMNO holds its source near VDD - Vth, so it sees 1.41 V drain to source with the input at 0.9 V (0.86 V at 0.3 V). Its gate oxide never sees more than 1.27 V, and it conducts only while the gate is pulled down. XMPC, XMPT, XMNX and XMNG reach 1.28 to 1.29 V for a moment at the clock edges, where the boost overshoots. These figures are from before the isolated wells. The section "Voltage rating of the bootstrapped switch" below compares every device with the kit's rating. The nwells of XMPC and XMPT sit on the boost capacitor's top plate and must be drawn apart from every other well.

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

The output stage was resized for noise after this sweep (section "Noise and CM2 loop"), so the sweep was run again at tt and ss_cold on the schematic of commit 8c42ec1 (`make sfdr-sweep SFDR_FLAGS=--schematic`, now in sweeps/sfdr_sweep.log; its header reads dirty only because the log itself was being rewritten, which the target no longer does).

| Corner | bin 3 | bin 7 | bin 11 | bin 19 | bin 23 | bin 27 | bin 31 |
|---|---|---|---|---|---|---|---|
| tt | 99.8 | 92.9 | 91.7 | 88.5 | 85.2 | 87.0 | 89.8 |
| ss_cold | 85.7 | 88.6 | 86.3 | 82.1 | 81.3 | 83.0 | 85.6 |

The worst is now 81.3 dBc at ss_cold, bin 23. The lower output-stage noise bandwidth and the 1 um stage-2 NMOS gave the hold about 4 dB at ss_cold.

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

### Voltage rating of the bootstrapped switch

The rating is that of the SG13G2 ngspice model library, LV MOS parameters. Its header gives a maximum drain-source voltage of 1.5 V, and every LV model card bounds VGS, VGD, VGB, VDS, VDB and VSB to 1.6 V (its safe-operating-area check). sweeps/stress_bootswitch.sp runs the switch into its hold capacitor at tt, ss_cold, ss_hot and ff_hot, in all three ranges, at 0.25, 0.3, 0.9 and 0.95 V and with two full-scale sines, and takes the largest magnitude of every terminal pair of the ten devices.

The sweep of commit cff2a7b (its log regenerated at 182f8d9) failed three of its seven comparisons.

| Comparison | Figure | Where |
|---|---|---|
| drain-source of XMNP, against 1.5 V | 1.592 V | ss_cold, 1.25 MS/s, input 0.95 V |
| gate-bulk of XMS, XMNB and XMNG, against 1.6 V | 2.091 V | ff_hot, 5 MS/s, input 0.95 V |
| drain-bulk of XMNP, against 1.6 V | 2.091 V | ff_hot, 5 MS/s, input 0.95 V |

The last two have one cause. The boosted gate rides about one supply above the input, up to 2.09 V above VSS, and the bulk of every NMOS was the p-substrate. XMNP fails at the end of track instead. XMNO pulls the pull node to VSS before XMNP has emptied the gate node, so for a moment XMNP carries nearly the whole boosted gate from drain to source.

#### Isolated wells

XMS, XMNB and XMNG now share one isolated p-well on the bottom plate of the boost capacitor, and XMNP has its own on pull. The bottom plate is IN in track and VSS in hold, so the gate never sees more than the boost against its bulk, and in hold every source and drain junction of the three is reverse biased. Each well is the kit's isolbox, with its n-well ring on VDD and its substrate terminal on VSS.

| Well | Devices | isolbox | Inside the ring |
|---|---|---|---|
| bottom plate | XMS, XMNB, XMNG | w = 9 um, l = 8 um | 5.9 by 6.9 um |
| pull | XMNP | w = 9.5 um, l = 4.5 um | 2.4 by 7.4 um |

The isolbox w and l are the outer edge of the ring. The PCell's ring is 1.05 um wide, so the p-well inside is 2.1 um smaller each way. The bottom-plate well takes the three devices in one row, with XMS and XMNB sharing an IN strip, a p+ tap, and 0.31 um from every n+ source or drain to the ring (rule NW.d). The pull well takes XMNP's two 6u fingers with a tap butted to a source. It is kept narrow because its junction is charged from the gate at the start of track (see below).

We first tied XMS and XMNB to IN, their sources in the netlist. That forward biases the drain junction of XMNB in hold, where the bottom plate sits at VSS while IN does not: by 0.92 V, with 190 uA drawn on average from a 0.95 V input at tt, 5 MS/s (stress deck on an uncommitted copy with XMNP at 16u). XMS on IN would also forward bias its drain junction in hold whenever the held output sits a diode below the input, so both went to the bottom plate.

Note that ngspice does not find the operating point of the isolbox on its own when its well is driven through a resistance (1 kohm to 1 Mohm in a test, or XMNO in the switch). It starts each diode at its critical voltage, tens of volts for the kit's leakage diodes with n = 30 and n = 100, and settles in the breakdown of the well diode with currents that break KCL. In the switch this showed as the gate and pull at -0.5 V and 50 mA from VDD at ss_cold. The subcircuit therefore sets a nodeset of 0 V on both wells, which is the hold state. The sign-off runs below start from an operating point with it and show the same gmin stepping notes as before.

#### Sizes of XMNP and XMNO

A wider XMNP empties the gate faster at the end of track. It and its well are, however, charged from the gate at the start of track, before XMNB has lifted the bottom plate. That charge comes off the top plate, so the bottom plate and, through XMNX, the steering node dip below VSS, and XMPX sees VDD plus the dip (-0.27 V at tt with XMNP at 16u). A narrower XMNO lets pull fall more slowly at the end of track, which relieves XMNP without adding charge at the start.

| XMNP | XMNO | Pull well (w by l) | XMNP drain-source | XMPX drain-source | Run |
|---|---|---|---|---|---|
| 4u | 4u | substrate | 1.592 V | 1.422 V | sweep of cff2a7b |
| 4u | 4u | 5 by 8 um | 1.568 V | not read | every corner, inputs 0.25 and 0.95 V and both sines, uncommitted |
| 8u | 4u | 5 by 8 um | 1.466 V | not read | ss_cold, input 0.95 V, every range, uncommitted |
| 16u, four fingers | 4u | 8 by 6 um | 1.377 V | 1.434 V | sweep of 870399e |
| 14u, two fingers | 4u | 8 by 6 um | 1.377 V | 1.429 V | tt and ss_cold, inputs 0.25 and 0.95 V, uncommitted |
| 12u, two fingers | 4u | 8 by 6 um | 1.398 V | 1.417 V | the same |
| 12u, two fingers | 3u | 9.5 by 4.5 um | 1.388 V | 1.408 V | sweep of 968a874 (XMNP from the shorter sweep) |
| 12u, two fingers | 2u | 9.5 by 4.5 um | 1.394 V | 1.393 V | sweep of 45864e4 |

The last row is the design. With XMNO at 2u the gate falls through 0.3 V above IN about 70 ps later than with the 4u of fec41ba at ss_cold, which is negligible against the master period between phi1e and the opening of the switch.

#### Figures of the design

The sweep of 45864e4 (log committed in ff076d9) meets every bound in all 72 runs.

| Pair | Worst | Device | Where | Margin |
|---|---|---|---|---|
| gate-source | 1.416 V | XMNX | tt, 1.25 MS/s, input 0.25 V | 0.184 V to 1.6 V |
| gate-drain | 1.393 V | XMPX | tt, 1.25 MS/s, input 0.25 V | 0.207 V to 1.6 V |
| gate-bulk | 1.290 V | XMPC | ff_hot, 5 MS/s, input 0.95 V | 0.310 V to 1.6 V |
| drain-source | 1.394 V | XMNP | ss_cold, 1.25 MS/s, input 0.95 V | 0.206 V to 1.6 V, 0.106 V to 1.5 V |
| drain-bulk | 1.394 V | XMNP | ss_cold, 1.25 MS/s, input 0.95 V | 0.206 V to 1.6 V |
| source-bulk | 1.214 V | XMS | ss_cold, 10 MS/s, sine from 0.35 to 0.95 V | 0.386 V to 1.6 V |

The gate-bulk of XMS, XMNB and XMNG is now at most 1.125 V. The deck also reports two figures that are not MOS pairs. Sources and drains in the isolated wells are forward biased by at most 0.19 V (XMS at ss_cold, 5 MS/s, 0.95 V), at the first start of track, where the well reaches IN before OUT has followed from the operating point. The pull well floats through the long track and rises up to 62 mV above VDD at ff_hot in the 1.25 MS/s range, lifted by the subthreshold current of XMNP from the boosted gate. Neither draws a current that matters. The n-wells of XMPC and XMPT reach 2.058 V above the substrate, as before.

#### Effect on Ron and on the whole circuit

With XMS in a well on its input the body effect is gone. Ron at ss_cold reads 36 to 40 ohm over 0.3 to 0.9 V, against 46 to 56 ohm at fec41ba, and the gate boost at ss_cold 1.028 to 1.044 V against 1.048 to 1.062 V, since the wider XMNP and its well take a little charge from the gate (sweeps/ron_bootswitch.log, tree ff076d9, whose circuit is that of 45864e4).

The whole circuit was run on the schematic before (fec41ba) and after (45864e4) with `signoff sim signoff/sampler.toml B --schematic -j 1 --at slow=0`, for sfdr at tt and ss_cold, function at tt, ss_cold and ff_hot with `--samples 0`, and noise at ff_hot and tt.

| Figure | Limit | Corner | fec41ba | 45864e4 |
|---|---|---|---|---|
| sfdr_dbc | at least 68 dBc (design target) | tt | 87.7 | 89.8 |
| | | ss_cold | 86.0 | 85.3 |
| error_mv | at most 6 mV | tt | 2.44 | 2.38 |
| | | ss_cold | 2.44 | 2.39 |
| | | ff_hot | 2.85 | 2.85 |
| vocm_err_mv | within 20 mV | tt | 2.68 | 2.93 |
| | | ss_cold | 3.59 | 5.27 |
| | | ff_hot | 3.43 | 3.37 |
| cm_track_mv (DR9) | within 20 mV | tt | 18.1 | 16.9 |
| | | ss_cold | 25.1 | 14.3 |
| | | ff_hot | 31.9 | 31.9 |
| noise_uv | at most 270 uV (design target) | ff_hot | 261.18 | 261.18 |
| | | tt | 226.95 | 226.95 |

Every row that was met is still met. The output CM error at ss_cold grew by 1.7 mV, which we have not traced, and still leaves 14.7 mV of margin. The noise and its Cp (64.95 fF at ff_hot, 63.21 fF at tt) did not move, because the bench holds the bottom plates at ac ground while it reads Cp and no isolated well sits on the OTA inputs. cm_track_mv at ff_hot stays above 20 mV, as before. The intermediate design 968a874 gave the same figures within 1.3 dB and 0.3 mV. loops, settle, power, startup, ss_hot and the 1.25 MS/s range of sfdr were not run again.

#### Layout of the isolated NMOS

In this kit an isolated NMOS is drawn in the hole of an NWell (31/0) ring over nBuLay (32/0). The isolbox PCell draws the ring 1.05 um wide, nBuLay 0.4 um inside its outer edge, an n+ Activ ring in it, Recog.diode (99/31) over the ring and the text isolbox on TEXT (63/0). The KLayout LVS finds the box from these layers and takes the hole over nBuLay as the isolated p-well. The NMOS goes in the hole with no Recog.diode over it, since Recog.diode removes a transistor from extraction. Its well tie must be a plain p+ tap (Activ with pSD), because a ptap1 PCell adds the Substrate layer (40/0) and extracts as a ptap1 resistor that the schematic would have to carry. The DRC spacings to keep outside the box are 1.0 um from nBuLay to unrelated n+ Activ (NBL.e), 0.5 um to unrelated p+ Activ (NBL.f), and 1.8 um of p-well to the n-wells of XMPC and XMPT, which are on another net (NW.b1).

The LVS names the device isolbox, with prefix D, terminals S (isolated p-well), I (nBuLay tub) and Bn (substrate) in that order, and parameters a and p, the area and perimeter of the box (w times l and 2(w + l) from the schematic). The NMOS extracts as sg13_lv_nmos with its bulk on the well net. The schematic line it reads is `D1 <well> <tub> <substrate> isolbox w=... l=...`, so the LVS netlist needs the D and M prefixes where the simulation netlist has subcircuit calls.

Note that the kit's LVS deck installed here never names the tub. The n+ ring lies under Recog.diode, which the tap derivation subtracts, and nBuLay is joined to no other layer, so the I terminal always extracts as a net of its own. A test cell drawn from the kit's PCells (a 6 by 8 um isolbox holding one 4u NMOS, not kept in the repository) matched a schematic whose tub is a net of its own, and failed against one that puts the tub on a labelled net, both with the contacted ring and with an n-well tapped outside Recog.diode. Our schematic ties the ring to VDD, so LVS of this block will fail on that net until the deck joins the tub to its ring, or the LVS netlist gives each tub a net of its own. The kit's Magic files name isolbox only in a comment, so the Magic and netgen flow of the drawn OTA does not cover it.

## Noise and CM2 loop

This section covers the hold noise, the stage-2 common-mode loop gain and the device diagnostic. Every figure is on the schematic (`signoff sim ... --schematic`). A run named "on d6acb95" was made on that commit with the sizes of its row written into the working tree. The chosen sizes are commit 6197e0f, and the first sizes are those of commit 48bcac5. Commit e5623b2 merged the frozen hold that starts from rest in track, and every table of the chosen sizes was run on 6197e0f, after that merge.

### How the noise figure is made

The noise bench freezes the hold as the loops bench does and runs `.noise` from 1 kHz to 10 GHz on the differential output. The post script then treats three kinds of source apart from the rest.

- The charge keepers of the frozen hold are bench elements and carry `noisy=0`, so they add nothing.
- Gate and junction leakage into the OTA inputs gives a 1/f^2 output spectrum, because those nodes float in hold. Its `.noise` integral grows without bound as the lower frequency falls, while the real circuit resets the inputs every period. We read the leakage density at 10 kHz and 100 kHz, check that it falls as 1/f, turn it into a shot current I a side, and replace the band figure by the charge that I puts on the node over the floating time T. At the output that is sqrt(q I T)/CH for each side. T runs from the fall of phi1e to the fall of HOLD, 99.9 ns at 5 MS/s and 399.9 ns at 1.25 MS/s. Flicker noise keeps its 1 kHz bound.
- The kT/C term uses the OTA input capacitance Cp at the sampling instant. phi1e has just opened, phi1 is still high, and both shorts still hold the OTA, so the input pair's Cgd sees no Miller gain. The bench sets that state, injects a differential ac current at the OTA inputs at 1 MHz and takes the node capacitance minus CH, with CH read from a copy of the hold capacitor at the same corner. The hold-state figure (`cp_hold_ff`) is printed for the record only, since there Cgd follows the stage-1 gain.

The rest is split by block. Transistors of the OTA are placed by the net on their gate, which the extracted core keeps, and everything else by its instance path. The per-device split comes from the diagnostic bench below.

Leakage and Cp of the chosen sizes (noise, commit 6197e0f):

| Corner, range | Leakage a side | Leakage, band figure | Leakage, charge figure | Cp at sampling | Cp in hold (record) |
|---|---|---|---|---|---|
| tt, 5 MS/s | 10.9 pA | 26.2 uV | 1.2 uV | 69.1 fF | 219.1 fF |
| tt, 1.25 MS/s | 5.9 pA | 19.3 uV | 1.7 uV | 57.9 fF | 106.8 fF |
| ss_cold, 5 MS/s | 3.1 pA | 12.7 uV | 0.6 uV | 71.5 fF | 219.3 fF |
| ss_cold, 1.25 MS/s | 1.6 pA | 9.3 uV | 0.8 uV | 59.1 fF | 105.8 fF |
| ss_hot, 5 MS/s | 4.5 pA | 15.4 uV | 0.7 uV | 67.6 fF | 186.3 fF |
| ss_hot, 1.25 MS/s | 2.3 pA | 11.1 uV | 1.0 uV | 55.8 fF | 86.9 fF |
| ff_hot, 5 MS/s | 38.7 pA | 54.6 uV | 2.5 uV | 70.4 fF | 220.6 fF |
| ff_hot, 1.25 MS/s | 26.0 pA | 44.8 uV | 4.1 uV | 60.1 fF | 111.5 fF |

On the first sizes the same injection in the frozen hold reads 230.4 fF at ff_hot, which with the corner's CH of 450 fF would make the kT/C term 182.2 uV. The sampling-instant Cp there is 72.7 fF, for 159.7 uV (noise, ff_hot, 5 MS/s, commit 48bcac5).

### Where the noise came from

On the first sizes the noise read 288.4 uV at ff_hot in the fast range (noise, commit 48bcac5), against the 270 uV that we want before the core is drawn. The split by device put the stage-2 loads first, then Rz, the stage-2 NMOS and the input devices (diag_devices, ff_hot, 5 MS/s, commit d6acb95):

| Device, each of a pair | First sizes | Chosen sizes |
|---|---|---|
| M7, M8 (stage-2 loads) | 94.4 uV | 81.7 uV |
| MZ1, MZ2 (Rz) | 72.8 uV | 51.3 uV |
| M5, M6 (stage-2 NMOS) | 69.9 uV | 57.7 uV |
| M1A to M2B (input pair, four devices) | 54.3 uV | 53.3 uV |
| M3, M4 (stage-1 loads) | 44.7 uV | 43.8 uV |

Leakage kinds are left out of these device figures. The chosen sizes are from diag_devices, ff_hot, 5 MS/s, commit 6197e0f. About 42 uV of each stage-2 load's figure is induced gate noise.

The output spectrum shows where this sits. It comes from a copy of the noise deck of step 1 in the table below (ff_hot, 5 MS/s) that also writes each source's spectrum, run once with ngspice outside signoff. Stage 2 and Rz give almost nothing below the loop's UGF and most of their noise between 30 MHz and 1 GHz, where Cc closes stage 2 on itself and the output node alone sets the bandwidth. Their integral then goes as kT/C of the output node, times (gm5 + gm7)/gm5 for the devices and times Rz gm5 for Rz. The stage-1 noise sits below 100 MHz and falls with a larger Cc.

So we sized at those terms. gm5 went up against gm7, Rz came down to about 1/gm5, and the outputs got a differential capacitor, which loads the differential output node and leaves the common mode alone. Cc went up from 1.6 to 1.8 pF for the stage-1 part, which settling could pay for once the output capacitor had brought the phase margin down toward the design target.

### Why the CM2 loop gain was short

The CM2 loop gain is gm7/(gds5 + gds7) times the divider at CTRL2. On the first sizes at ff_hot, gds5 was 72 uS against 29 uS for gds7, and the divider was about -1.8 dB. The stage-2 NMOS limits the gain through DIBL. Its gm/gds stays near 25 whatever its current density (7.9 times 3.1 V at 227 uA, and 10.2 times 2.4 V at two thirds of the density), so only length helps it, and 1 um gave about 29. The stage-2 loads have a best length where their gate load on CTRL2 and gds7 balance, which is 0.3 um. Lower stage-2 current added 0.3 to 0.4 dB for 3 deg of differential phase margin. C2 must stay under a tenth of the load and C1 near five times C2, so we left the divider's capacitors alone.

### Sizes tried

Figures at ff_hot, 5 MS/s, from noise and loops. Steps 1 to 15 ran on d6acb95 and steps 17 and 18 on aae9f17, each with the sizes of its row written into the working tree, and the committed steps ran on their own commits. Every row keeps the bias block's replicas at the new sizes: the stage-2 half replica at half the width, and the VCM1 and Rz diodes at the stage-2 density and length.

| Step | Change from the row above | noise_uv | OTA part | cm2_gain_db | dm_pm_deg |
|---|---|---|---|---|---|
| first sizes | M5 18u/0.5u, M7 45u/0.35u, MZ 10u/0.5u, Cc 1.6 pF | 288.4 | 240.1 | 23.10 | 79.1 |
| 1 | M5 25.2u/0.7u, same density | 289.7 | 241.9 | 23.80 | 78.4 |
| 2 | back to 0.5u, M5 27u at two thirds of the density, MZ 15u | 279.5 | 229.6 | 22.22 | 76.3 |
| 3 | stage-2 current 0.75 times | 279.2 | 229.4 | 22.54 | 73.9 |
| 4 | 2 x 75 fF across the outputs | 263.8 | 210.2 | 22.54 | 71.8 |
| 5 | full stage-2 current again | 264.0 | 210.5 | 22.22 | 74.3 |
| 6 | M5 43.2u/0.8u | 265.6 | 212.6 | 23.36 | 71.7 |
| 7 | M5 48u/1u | 268.1 | 215.6 | 24.13 | 69.2 |
| 8 | 2 x 100 fF across the outputs | 264.2 | 210.8 | 24.13 | 68.6 |
| 9 | stage-2 current 0.75 times | 264.2 | 210.8 | 24.51 | 65.4 |
| 10 | step 8 with Cc 2.0 pF | 257.3 | 202.0 | 24.10 | 73.4 |
| 11 | step 8 with Cc 1.8 pF | 260.4 | 206.0 | 24.12 | 71.2 |
| 12 | step 11 with M7 57.9u/0.45u | 260.6 | 206.2 | 23.23 | 71.1 |
| 13 | step 11 with M7 38.6u/0.3u | 260.3 | 205.9 | 24.35 | 71.3 |
| 14 | step 11 with M7 32.15u/0.25u | 260.3 | 205.9 | 24.33 | 71.4 |
| 15 | step 11 with M7 30u/0.3u | 258.6 | 203.7 | 23.99 | 71.3 |
| 16 (commit aae9f17) | step 13 with the stage-2 current 0.8 times | 260.2 | 205.9 | 24.64 | 69.0 |
| 17 | step 16 with M5 24u/1u at twice the density, VCM1 diode 4u/1u at 20 uA | 266.6 | 213.6 | 25.88 | 62.7 |
| 18 | step 16 with M5 30u/1u at 1.6 times the density, MZ 11u | 264.5 | 211.0 | 25.55 | 67.7 |
| 19 (commit e290ad3) | 2 x 125 fF across the outputs | 260.8 | 206.4 | 25.55 | 67.0 |
| 20 (commit 6197e0f) | 0.91 times the density (VCM1 diode 5.5u/1u), frozen hold from rest in track | 260.6 | 206.2 | 25.67 | 65.4 |

Settling at ss_hot, 5 MS/s, read 35.7 ns at step 8, 51.6 ns at step 10 and 43.8 ns at step 11 (settle, on d6acb95), so Cc stayed at 1.8 pF.

Step 16 failed the 50 mV headroom rule. The longer and wider M5 runs at a lower density, so VCM1, which is the Vgs of a diode at that density, fell from 274 to 198 mV at ff_hot in the slow range. The stage-1 loads have their drains at VCM1 and kept only 34.6 mV (diag_devices, ff_hot, 1.25 MS/s, commit aae9f17). Raising the density puts VCM1 back up but takes headroom from the input pair, whose drains are also at VCM1, and the pair is tightest at ff_hot with VICM at 0.25 V and the input common mode at 0.65 V. Twice the density (step 17) left the pair 24.8 mV there. 1.6 times the density (step 18) leaves both sides over 50 mV, and its MZ of 11u puts Rz gm5 at 1.0 again (0.67 at step 17). Once the frozen hold started from rest in track (commit e5623b2) the pair kept only 50.3 mV there, against 72.8 mV for the stage-1 loads at ff_hot in the slow range (make diagnostics, commit e5623b2). Step 20 takes a tenth off the density, which leaves 62.6 mV to the pair and 64.7 mV to the loads (diag_devices at that crossing, on e5623b2 with the sizes of step 20).

| Device | Size | Reason |
|---|---|---|
| M5, M6 | 30u/1u, 6 fingers | gds5 sets the CM2 and differential gain; the density sets VCM1 for the headroom of the stage-1 loads and the input pair |
| M7, M8 | 38.6u/0.3u, 10 fingers | best CM2 gain between the gate load on CTRL2 and gds7 |
| MZ1, MZ2 | 11u/0.5u | Rz near 1/gm5, since a larger Rz adds noise and the phase margin has room |
| Cc | 1.8 pF a side | stage-1 noise bandwidth against settling |
| CDA, CDB | 125 fF each across the outputs, plates swapped | stage-2 noise bandwidth; the CM loop does not see them |
| XMV1, XMV2 | 20u/1u into 5.5u/1u | VCM1 at the stage-2 density, 109 uA a side by design |
| XMR2P, XMR2N | 19.3u/0.3u over 15u/1u | half replica of stage 2 |
| XMZP, XMZ2 | 10u/1u into 2.75u/1u | Rz gate at the stage-2 density |

The stage-2 current reads 139 uA a side at tt and 156 uA at ff_hot in the fast range, above the 109 uA of the design (diag_devices, commit 6197e0f).

### Figures of the chosen sizes

Noise and loops at every corner and both ranges (commit 6197e0f):

| Corner | Range | noise_uv | OTA part | ktc_uv | cm2_gain_db | dm_pm_deg | servo_pm_deg | ol_gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | 5 MS/s | 226.9 | 180.6 | 137.3 | 26.04 | 66.6 | 58.3 | 52.9 |
| tt | 1.25 MS/s | 221.4 | 174.7 | 136.0 | 26.57 | 68.5 | 53.1 | 54.2 |
| ss_cold | 5 MS/s | 198.8 | 162.2 | 115.1 | 27.18 | 67.7 | 56.9 | 53.7 |
| ss_cold | 1.25 MS/s | 190.7 | 153.0 | 113.9 | 27.48 | 68.1 | 53.0 | 55.6 |
| ss_hot | 5 MS/s | 240.6 | 194.1 | 142.1 | 26.49 | 66.5 | 62.7 | 51.9 |
| ss_hot | 1.25 MS/s | 234.3 | 187.3 | 140.8 | 26.32 | 67.7 | 56.9 | 52.7 |
| ff_hot | 5 MS/s | 260.6 | 206.2 | 159.3 | 25.67 | 65.4 | 59.4 | 51.8 |
| ff_hot | 1.25 MS/s | 254.5 | 199.7 | 157.7 | 26.25 | 68.6 | 51.8 | 53.1 |

Against the first sizes (loops, commit d6acb95) the CM2 loop gain rose from 23.10 to 25.67 dB at ff_hot, from 23.58 to 26.04 dB at tt and from 24.75 to 27.18 dB at ss_cold, all at 5 MS/s. The kT/C term is now larger than any one block of the OTA at every corner, and at ff_hot it is 159 uV because the fast passives give CH 450 fF. The servo phase margin fell from 63.5 to 51.8 deg at ff_hot in the slow range and keeps 6.8 deg over its 45 deg row. Its cause was not traced, but the stage-2 replica whose drain the servo senses is larger now. The differential phase margins of the two ranges lie within 3 deg of each other at tt (1.9), ss_cold (0.4) and ss_hot (1.2) but differ by 3.2 deg at ff_hot (65.4 and 68.6 deg).

Other rows after the change (commit 6197e0f):

| Bench | Corner, range | Figures |
|---|---|---|
| settle | ss_hot, 5 MS/s | 51.0 ns |
| settle | ss_cold, 5 MS/s | 51.8 ns |
| settle | ss_hot, 1.25 MS/s | 146.4 ns |
| settle | ss_cold, 1.25 MS/s | 139.5 ns |
| settle | tt and ff_hot, 5 MS/s | 39.6 and 35.2 ns |
| settle | tt and ff_hot, 1.25 MS/s | 116.4 and 105.0 ns |
| sfdr | tt, 5 MS/s | 82.1 dBc |
| sfdr | ss_cold, 5 MS/s | 64.5 dBc |
| sfdr | ff_hot, 5 MS/s | 88.0 dBc |
| function | tt, 5 MS/s | error 3.18 mV, output CM 3.48 mV |
| function | ss_cold, 5 MS/s | error 2.91 mV, output CM 5.57 mV |
| function | ff_hot, 5 MS/s | error 3.56 mV, output CM 4.11 mV |
| function | tt, 5 MS/s, ten seeds | error 3.59 to 5.86 mV, output CM 0.83 to 7.22 mV |
| startup | ss_cold and ff_hot, both ranges | 2 to 5 periods |
| power | tt, 5 MS/s and 1.25 MS/s | 0.654 mW and 0.209 mW |

The SFDR at ss_cold is set by the sampling switch, not by the OTA, and the change moved it by less than 0.2 dB.

### Device diagnostic

benches/diag_devices.sp freezes the hold and prints, for every OTA device, its current, gm, gm/Id, gds, Vds, Vdsat, the margin Vds - Vdsat and Cgg. It also prints the smallest margin and the device that sets it (Rz is in triode by design and is left out), the stage-2 gap, and the noise of each device. The gap is the stage-2 NMOS current against what the PMOS load would carry with its gate at VB2 instead of CTRL2, from the load's own gm, read in the frozen hold. Device parameters are read by instance name, so the bench runs only on the schematic, from sweeps/diagnostics.toml, which sits outside signoff/ because CI does not run it. `make diagnostics` runs it at the four corners in both ranges, then at ff_hot and ss_cold with VICM at 0.25 and 0.32 V and the input common mode at 0.55 and 0.65 V, in both ranges.

Smallest margin and the device that sets it (make diagnostics, commit 6197e0f). Every run keeps 50 mV.

| Corner | Range | VICM | Input CM | Margin | Set by | Stage-2 gap |
|---|---|---|---|---|---|---|
| ff_hot | 5 MS/s | 0.30 V | 0.60 V | 120.8 mV | stage-1 load | 0.60% |
| ff_hot | 1.25 MS/s | 0.30 V | 0.60 V | 64.6 mV | stage-1 load | 1.75% |
| ss_cold | 5 MS/s | 0.30 V | 0.60 V | 172.8 mV | tail | 3.51% |
| ss_cold | 1.25 MS/s | 0.30 V | 0.60 V | 260.6 mV | stage-1 load | 3.36% |
| ss_hot | 5 MS/s | 0.30 V | 0.60 V | 178.1 mV | tail | 1.64% |
| ss_hot | 1.25 MS/s | 0.30 V | 0.60 V | 145.0 mV | stage-1 load | 1.50% |
| tt | 5 MS/s | 0.30 V | 0.60 V | 206.0 mV | stage-1 load | 1.61% |
| tt | 1.25 MS/s | 0.30 V | 0.60 V | 159.3 mV | stage-1 load | 1.82% |
| ff_hot | 5 MS/s | 0.25 V | 0.55 V | 120.9 mV | stage-1 load | 0.53% |
| ff_hot | 5 MS/s | 0.25 V | 0.65 V | 62.6 mV | input pair | 0.11% |
| ff_hot | 5 MS/s | 0.32 V | 0.55 V | 120.7 mV | stage-1 load | 1.00% |
| ff_hot | 5 MS/s | 0.32 V | 0.65 V | 120.8 mV | stage-1 load | 0.50% |
| ff_hot | 1.25 MS/s | 0.25 V | 0.55 V | 64.7 mV | stage-1 load | 1.63% |
| ff_hot | 1.25 MS/s | 0.25 V | 0.65 V | 64.7 mV | stage-1 load | 1.41% |
| ff_hot | 1.25 MS/s | 0.32 V | 0.55 V | 64.5 mV | stage-1 load | 2.01% |
| ff_hot | 1.25 MS/s | 0.32 V | 0.65 V | 64.5 mV | stage-1 load | 1.74% |
| ss_cold | 5 MS/s | 0.25 V | 0.55 V | 174.8 mV | tail | 3.43% |
| ss_cold | 5 MS/s | 0.25 V | 0.65 V | 164.6 mV | input pair | 2.03% |
| ss_cold | 5 MS/s | 0.32 V | 0.55 V | 105.6 mV | tail | 4.92% |
| ss_cold | 5 MS/s | 0.32 V | 0.65 V | 200.3 mV | tail | 3.08% |
| ss_cold | 1.25 MS/s | 0.25 V | 0.55 V | 260.7 mV | stage-1 load | 3.30% |
| ss_cold | 1.25 MS/s | 0.25 V | 0.65 V | 202.4 mV | input pair | 2.12% |
| ss_cold | 1.25 MS/s | 0.32 V | 0.55 V | 206.8 mV | tail | 4.46% |
| ss_cold | 1.25 MS/s | 0.32 V | 0.65 V | 260.7 mV | stage-1 load | 3.00% |

On the first sizes the same runs read 7.3 mV at ff_hot, 5 MS/s, VICM 0.25 V and input common mode 0.65 V, set by the input pair, and 112 mV at ff_hot in the slow range, set by the stage-1 loads (make diagnostics, commit d6acb95). The stage-2 NMOS, the stage-2 loads and the tail keep over 100 mV in every run. These margins are at mid-swing, where the frozen hold rests. The stage-2 gap in the frozen hold stays under 5% in every run, and CTRL2 sits at most 3.9 mV from VB2. Before the frozen hold started from rest in track it read 6 to 9% in the slow range (make diagnostics, commit e290ad3), so the figure depends on the state that the trim starts from.

At the tightest of these crossings (ff_hot, VICM 0.25 V, input common mode 0.65 V) the loops bench reads an open-loop gain of 49.7 dB, a CM2 loop gain of 25.35 dB and a differential phase margin of 66.2 deg at 5 MS/s, and 52.4 dB, 26.13 dB and 68.9 deg at 1.25 MS/s (loops, commit 6197e0f).

## Mismatch

`make seeds` runs function with the ten mismatch seeds at tt, ss_cold and ff_hot, 5 MS/s, with the core extracted, and `python3 scripts/seeds_table.py` writes the tables below from its runs (commit d18ffff). The held-sample error of each seed is split by a straight-line fit of the eight held outputs on the sampled inputs: the offset is the fit's value at zero input, the gain error its slope less one, and the rest the largest residue.

The flip-around stage cancels no offset, so the input pair's offset reaches the output as it is. Its spread is the same at the three corners, 1.9 to 2.0 mV (one sigma) with the worst seed at -3.8 mV, and it is the whole of the spread of the error. The gain error (-0.33 to -0.44%) and the rest (0.5 to 1.1 mV) hardly move with the seed, since they come from the finite loop gain and the switches, which mismatch barely touches. Seed 7 takes the error to 6.25 mV at ff_hot and 6.07 mV at ss_cold, over the 6 mV that the error rows hold without mismatch, and the case is listed. The output common mode keeps within 10.8 mV (ss_cold, seed 4) of 0.6 V against the 20 mV row.

### Seeds at tt

| Seed | error (mV) | offset (mV) | gain error (%) | rest (mV) | output CM (mV) |
|---|---|---|---|---|---|
| 1 | 3.26 | 0.96 | -0.371 | 0.72 | 4.41 |
| 2 | 3.05 | -1.03 | -0.371 | 0.71 | 5.09 |
| 3 | 2.85 | -0.82 | -0.368 | 0.73 | 6.00 |
| 4 | 4.35 | 2.08 | -0.367 | 0.73 | 8.68 |
| 5 | 2.20 | -0.17 | -0.372 | 0.72 | 1.43 |
| 6 | 2.74 | 0.41 | -0.379 | 0.74 | 3.92 |
| 7 | 5.88 | -3.82 | -0.374 | 0.74 | 7.15 |
| 8 | 5.12 | 2.82 | -0.372 | 0.73 | 2.62 |
| 9 | 4.05 | 1.77 | -0.367 | 0.73 | 1.43 |
| 10 | 3.08 | -1.07 | -0.368 | 0.73 | 2.53 |
| mean | 3.66 | 0.11 | -0.371 | 0.73 | 4.33 |
| sigma | 1.16 | 1.94 | 0.004 | 0.01 | 2.44 |

### Seeds at ss_cold

| Seed | error (mV) | offset (mV) | gain error (%) | rest (mV) | output CM (mV) |
|---|---|---|---|---|---|
| 1 | 3.35 | 1.10 | -0.332 | 1.11 | 5.14 |
| 2 | 3.27 | -1.06 | -0.332 | 1.11 | 6.43 |
| 3 | 3.27 | -1.04 | -0.329 | 1.13 | 7.34 |
| 4 | 4.26 | 2.04 | -0.327 | 1.12 | 10.76 |
| 5 | 2.43 | -0.23 | -0.331 | 1.10 | 3.49 |
| 6 | 2.60 | 0.31 | -0.338 | 1.15 | 7.40 |
| 7 | 6.07 | -3.79 | -0.337 | 1.15 | 6.41 |
| 8 | 5.11 | 2.86 | -0.333 | 1.13 | 3.73 |
| 9 | 4.11 | 1.89 | -0.328 | 1.13 | 4.91 |
| 10 | 3.25 | -1.04 | -0.328 | 1.12 | 4.70 |
| mean | 3.77 | 0.10 | -0.332 | 1.12 | 6.03 |
| sigma | 1.13 | 1.97 | 0.004 | 0.02 | 2.16 |

### Seeds at ff_hot

| Seed | error (mV) | offset (mV) | gain error (%) | rest (mV) | output CM (mV) |
|---|---|---|---|---|---|
| 1 | 3.53 | 0.85 | -0.434 | 0.53 | 5.22 |
| 2 | 3.31 | -0.92 | -0.436 | 0.53 | 5.59 |
| 3 | 2.95 | -0.59 | -0.431 | 0.54 | 6.35 |
| 4 | 4.80 | 2.15 | -0.430 | 0.55 | 9.56 |
| 5 | 2.59 | -0.11 | -0.438 | 0.53 | 2.07 |
| 6 | 3.26 | 0.52 | -0.444 | 0.54 | 4.11 |
| 7 | 6.25 | -3.82 | -0.439 | 0.53 | 7.29 |
| 8 | 5.50 | 2.81 | -0.436 | 0.54 | 3.06 |
| 9 | 4.32 | 1.67 | -0.431 | 0.53 | 1.91 |
| 10 | 3.44 | -1.06 | -0.432 | 0.54 | 2.86 |
| mean | 3.99 | 0.15 | -0.435 | 0.54 | 4.80 |
| sigma | 1.19 | 1.92 | 0.004 | 0.01 | 2.48 |


## The 10 MS/s range

With FAST high the phase generator divides by 8 and hold starts at count 3, so the OTA has 50 ns of phi2 and 37.5 ns to the fall of HOLD, and settling must end within 32.5 ns. The track phase is 25 ns, which the bootstrapped switch and CH need only a small part of. The OTA and the bias block were sized for the range on the schematic before its rows were written, against two rules: settle with fast = 1 keeps at least 3 ns of margin at ss_hot and ss_cold, and every OTA device keeps 50 mV of Vds - Vdsat at the four corners and at the VICM (0.25, 0.32 V) and input common-mode (0.55, 0.65 V) ends at ff_hot and ss_cold.

### How the current is raised

Raising every current through the IBIAS legs also raises every density. The stage-1 outputs sit at VCM1, which is the Vgs of M5 at the stage-2 density, so twice the density puts VCM1 and the input pair's drains 70 to 80 mV higher, while the pair's source rises only by its own Vsg step. The tail's Vdsat grows with its density too. Both ends of the input window are lost that way (attempt 1 below).

The fast range therefore keeps BP, VCM1 and VRZ at their 5 MS/s levels and switches in extra width instead. XMTF, a tail part of 60u/1u, gets its gate from BP through a transmission gate, so the tail carries 2.2 times its 5 MS/s current at the same density. XM5F and XM6F repeat M5 and M6 with their gates switched to x1 and x2, so stage 2 carries twice the current at the same density and VCM1 stays where it is. XM3F and XM4F repeat the stage-1 loads with their gates switched to CTRL1, so the loads run at 1.1 times their density. The bias block adds the same parts to its replicas (XMR1F to the stage-1 load replica's PMOS, XMR1M to its NMOS, XMR2F to the stage-2 half replica's NMOS), so VB1 and VB2 follow. Each switched gate has a small pull device that holds it off (at VDD or VSS) in the other two ranges. FASTON and FASTONB come from a kit nor2b and inverter in the bias block, so SLOW overrides FAST there as it does in the phase generator. The PMOS loads M7 and M8 are not repeated, since CTRL2 would carry twice their gate load and the CM2 loop gain would fall by the divider.

In the other two ranges the parts are off and add only their drain junctions and overlaps to x1, x2, the tail and the outputs, which slows settling a little. On the schematic (`signoff sim signoff/sampler.toml settle --schematic --at slow=0,1`), settle reads 49.90 ns at ss_hot and 49.08 ns at ss_cold at 5 MS/s against 49.66 and 48.91 ns at commit c9a23bf, and 146.25 and 139.00 ns at 1.25 MS/s against 144.31 and 137.99 ns. Of the 1.9 ns at ss_hot in the slow range, the stage-2 halves take 1.1 ns, the tail part 0.5 ns and the load halves 0.25 ns (the same run with each group left out, in scratch copies of the tree). Transmission gates of 2u instead of 6u in front of XM5F and XM6F gave back only 0.3 ns in the slow range and cost 0.6 ns in the fast one, so they stay at 6u.

### A bench fault found on the way

The first runs gave slow settling with a creeping tail, and a long transient showed why: the CMFB levels of the fast range lie far from the 5 MS/s values that benches/designed.inc puts on CTRL1 and CTRL2 at time zero (CTRL2 0.48 to 0.70 V over the corners against 0.63 V), and a 25 ns refresh moves C1 only part of the way each sample. After the two lead samples of the 5 MS/s benches the output common mode was still 0.45 V at ss_hot when the measured hold began, and it settled only after the fifth sample. The benches now take the fast range's own designed levels (CTRL1 0.45 V, CTRL2 0.59 V, the tt values of the chosen sizes) and four lead samples (nlead), and the loops, noise and diagnostic benches stop in the hold after them. The first four attempts below ran before this fix, so their settling figures read slow.

### Attempts

Figures from `signoff sim signoff/sampler.toml settle --schematic --at slow=0 --at fast=1` and `signoff sim sweeps/diagnostics.toml diag_devices --schematic` with the same params, each on the working tree of its row on top of commit 182f8d9 (attempts 1 to 4) or fec41ba (the rest). Headroom is the least Vds - Vdsat of any OTA device over the corners and the eight crossings.

| # | Sizes | settle ss_hot, ss_cold (ns) | least headroom (mV) | Result |
|---|---|---|---|---|
| 1 | every current doubled by four more IBIAS legs, no other change | 28.0, 24.5 (two lead samples) | 12.6 (input pair, ff_hot, VICM 0.25 V, input CM 0.65 V) and 26.0 (tail, ss_cold, VICM 0.32 V, input CM 0.55 V) | fails headroom; SFDR 73.5 dBc at ss_hot |
| 2 | BP at its 5 MS/s level, switched tail part of 50u (2 times the tail), stage-2 halves of 30u | 34.3, 28.5 (two lead samples) | 118.9 at ss_hot | dm_pm_deg 78.4, UGF 39.7 MHz at ss_hot: overdamped |
| 3 | as 2 with a tail part of 100u (3 times) | 41.8, 25.0 (two lead samples) | | the CM1 loop gain rose to 59 dB with a pole under 10 kHz, so loops gave no margin |
| 4 | as 2 with a tail part of 75u (2.5 times) | 34.4, 26.0 (two lead samples) | | UGF 45.1 MHz, dm_pm_deg 77.2 |
| 5 | as 4, after the bench fix | 23.8, 21.1 | 36.1 (stage-1 loads at 2.5 times their density, ff_hot) and 40.6 (tail, ss_cold crossing) | fails headroom |
| 6 | as 2, after the bench fix | 29.8, 24.7 | 57.8 (tail, ss_cold crossing) | settle margin 2.7 ns, under 3 |
| 7 | as 6 with stage-2 halves of 15u | 31.9, 32.3 | | the lower second pole slows the tail |
| 8 | as 5 with stage-1 load halves of 6u | 25.1, 20.7 (CTRL1 level of attempt 5) | 43.9 (tail, ss_cold crossing) | fails headroom; the pair at 2.5 times its current takes 62 mV more Vsg |
| 9 (chosen) | tail part 60u (2.2 times), stage-1 load halves 6u, stage-2 halves 30u | 28.2, 23.3 | 54.1 (tail, ss_cold, VICM 0.32 V, input CM 0.55 V) | both rules met |

The tail sets both ends. Every extra part of tail current speeds the slew and the loop's UGF, but the input pair then runs at a higher density and its Vsg rises by about ln(ratio)/(gm/Id), 62 mV for 2.5 times at ss_cold, which comes straight off the tail's Vds at the high end of VICM. Attempt 9 keeps 4 mV over the rule there and 4.3 ns of settling margin at ss_hot.

### Figures of the chosen sizes

On the schematic, `signoff sim signoff/sampler.toml BENCH --schematic --corner tt,ss_cold,ss_hot,ff_hot --at slow=0 --at fast=1` on the tree of commit fec41ba with benches of 65b4bc3 (power at tt only):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settle_ns | 22.3 | 23.3 | 28.2 | 20.5 |
| dm_pm_deg | 76.8 | 77.5 | 77.4 | 75.5 |
| dm_ugf_mhz | 53.5 | 51.5 | 42.1 | 57.0 |
| cm2_gain_db | 24.9 | 27.5 | 26.2 | 24.1 |
| servo_pm_deg | 61.4 | 61.1 | 63.0 | 64.4 |
| sfdr_dbc | 81.3 | 81.1 | 74.2 | 80.9 |
| error_mv | 2.94 | 3.23 | 3.65 | 3.24 |
| vocm_err_mv | 3.77 | 4.45 | 4.47 | 1.81 |
| noise_uv | 218.2 | | | 270.0 |
| startup periods | 6 | 9 | 8 | 4 |
| power_mw | 1.206 | | | |

The differential loop keeps over 75 deg in the fast range, so it is overdamped and its settling follows the UGF more than the second pole. A larger tail would settle faster but costs the tail's headroom, as above. Noise reads higher than at 5 MS/s because the larger input-pair and stage-2 currents widen the noise bandwidth with the same Cc.

`make diagnostics` (schematic, commit fec41ba with the benches of 65b4bc3) gives the least headroom of each range: 125.1 mV at 5 MS/s over the corners (stage-1 loads, ff_hot) and 64.6 mV over the crossings (input pair, ff_hot, VICM 0.25 V, input CM 0.65 V), 69.2 mV at 1.25 MS/s (stage-1 loads, ff_hot), and 113.8 mV at 10 MS/s over the corners and 54.1 mV over the crossings. The stage-2 gap of the fast range reaches 8.22% at the ss_cold crossing with VICM 0.32 V and input CM 0.55 V (6.05% at VICM 0.25 V), where the tail sits nearest its edge, and 5.53% at ss_cold itself.

### Replica parts and the servo margins

The first whole run with the fast-range parts (commit 46b6c0a, clean clone) met every row, but the bias servos had lost margin in the other two ranges: servo 2 read 46.9 deg at ff_hot and 48.0 deg at ss_cold in the slow range, and servo 1 48.8 deg at ss_cold at 5 MS/s, against 51.9 deg at worst before. The switched replica parts hung their drains on the servos' sense nodes, XMR2F (15u) on d2 and XMR1F (15u) with XMR1M (3u) on d1, and those nodes set each servo's second pole. The stage-1 replica now takes a 1.25u PMOS part alone, since its NMOS load at 3u needs only a tenth more current once the OTA's loads double. The stage-2 replica keeps d2 as it was by splitting XMR2P into two 9.65u halves and turning one off in the fast range. With that half's gate behind a transmission gate the slow range at ss_cold read 38.6 deg (1u gate), 47.8 deg (4u) and 50.7 deg (10u), because the gate's resistance sits in the servo loop. With the gate on VB2 and a 20u PMOS switch in the half's source instead, servo 2 reads 52.8 deg at ss_cold and 51.6 deg at ff_hot in the slow range, against 53.1 and 51.9 deg at commit c9a23bf, and servo 1 56.3 deg at ss_cold at 5 MS/s against 57.1 deg (`signoff sim signoff/sampler.toml loops`, extracted core, working tree on 46b6c0a). The output common mode at ss_cold reads 4.97 mV at 5 MS/s and 5.51 mV at 10 MS/s with the new replica (function, same tree). The stage-2 gap of the frozen hold moved the other way: `make diagnostics` at commit bc14da9 reads -5.56% at ff_hot at 5 MS/s and -8.93% at ff_hot at 1.25 MS/s, against -3.23% and -4.67% at fec41ba, while at ss_cold it reads 3.59% (3.27% before). Each half of the split PMOS has fingers of 1.93 um against the 3.86 um of M7 and of the whole XMR2P before, and the 20u switch drops a few millivolts in the half's source, but which of the two moves the gap was not tried. The function bench's output common mode at ff_hot reads 1.07 mV at 5 MS/s, and the least headroom is unchanged within 1.3 mV (55.4 mV at the ss_cold crossing at 10 MS/s, 69.2 mV at ff_hot at 1.25 MS/s). The case stays listed with these figures.

### Crossings of the fast range

`make crossings` ran loops and function with fast = 1 at every crossing on the extracted core (commit 16a81c7, the fast-range runs only, into build/crossings; doc/crossings.md). Every row holds at the eight ff_hot crossings and at four of the seven ss_cold ones. At ss_cold_high_cm (VICM 0.32 V, input CM 0.55 V), ss_cold_vicm032 (0.32 V, 0.60 V) and ss_cold_vincm055 (0.30 V, 0.55 V) loops gives no figure, because the stage-1 CM loop's return ratio is not positive at 10 kHz: its gain there is 53 dB with two poles under 10 kHz. The CM1 loop gain at 10 kHz grows as the OTA input common mode in hold (VICM + 0.88 (0.6 V - input CM)) rises, from 40 dB at 0.27 V to 48.5 dB at 0.29 V and over 60 dB at 0.32 V (`signoff sim sweeps/crossings.toml loops --corner ss_cold --at vicm=0.25,0.28 --at vincm=0.55,0.58`, same commit), and the runs at 0.32 V and above fail. The tail then sits within about 60 mV of its edge, and its output conductance, which rises fast there, lets the output common mode reach stage 1 through CH, the input pair and the tail, which opposes the stage-1 loads' own conductance. On the schematic the tail part at 40u and 50u (1.8 and 2.0 times the tail) failed at ss_cold_high_cm the same way, so the fast range's VICM is limited in the datasheet instead (at most 0.30 V, and 0.25 V where the input common mode falls below 0.58 V). The function runs at the same crossings hold every row (held error at most 3.23 mV, output common mode at most 10.0 mV), and the case is listed.

At ss_cold the fast range also leaves 19.3 to 22.5 mV of output difference at the end of track at every crossing (track_vod_mv, a row of the 5 MS/s range only), where the shorts are on for the 50 ns of counts 7 to 2 against 112.5 ns at 5 MS/s, with twice the stage-2 current behind the residue. The cause was not split further.

## Phase generator flow

flow/run.sh takes rtl/phase_gen.sv through the kit's stock OpenROAD flow (platform ihp-sg13g2) to detailed routing, then times the routed block at the slow and the fast corner. The flow's own folders (logs, objects, reports, results) go to the run folder, which is $SIGNOFF_DIR when signoff runs the flow bench and build/flow otherwise (`make flow`), and every run starts them afresh. The script prints three figures:

| Figure | Where it comes from |
|---|---|
| violations | the detailed router's count after its last iteration, from its log (5_2_route.log) |
| setup_slack_ns | the worst setup slack (recovery included) of the two corners |
| hold_slack_ns | the worst hold slack (removal included) of the two corners |

Each corner is timed in its own OpenROAD session (flow/slack.tcl) with only that corner's Liberty loaded, on the routed database with parasitics extracted by OpenRCX from the platform's rules, and with a derate of 0.95 early and 1.05 late. The session stops if any output port or cell input that ends a path is left untimed, since such an endpoint reads as infinite slack, and if any net breaks a Liberty slew, load or fanout limit. The script exits non-zero, and prints no figure, when the flow stops, when the router's log or its count is missing, or when a corner gives no slack.

### Constraints

The clock is the 80 MHz master clock (12.5 ns). rst_n and slow are taken to come from the chip's own logic on clk through a small kit buffer (sg13g2_buf_2), with a fifth of the period (2.5 ns) for its clock-to-output and wiring. The outputs get the same 2.5 ns budget for the kit buffers after them. Their loads are the buffers' inputs plus a few fF of wire: 20 fF on phi1, phi1_b, phi2 and phi2_b (sg13g2_buf_16, 17 fF) and 6 fF on phi1e, phi1e_b and hold (sg13g2_buf_4, 3.7 fF). The SDC carries the same 5% derate, so the flow repairs against the margin that the slack is judged with.

### Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast (SLOW_LIB_FILES, FAST_LIB_FILES of the platform) | repair sees the slow setup and the fast hold |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow times both corners in one session, the figure one corner at a time |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | a 94.4 um square die with the platform's 17.5 um core margin for the supply ring |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree as well |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl) | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 (flow/fastroute.tcl) | with the tracks above, routing ran in a fifth of the time (see below) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 1 | the machine is shared |

Synthesis keeps 13 registers (the six count bits and the seven outputs, each complement its own flop), 41 logic cells and two buffers, which the flow removes again. The flow adds an sg13g2_buf_1 on each port (two inputs, seven outputs) and four buffers against fanout, and the clock tree reaches its 13 sinks through two buffer levels. The repair after the clock tree found no hold violation.

### Results

From `signoff sim signoff/sampler.toml flow --corner tt -j 1` at commit 37730db (the tt corner only names the run, since the flow times the kit's own libraries). `make flow` at the same commit gave the same figures.

| Figure | Slow corner | Fast corner | Worst | Row |
|---|---|---|---|---|
| Detailed routing violations | | | 0 | at most 0, met |
| Setup slack | 9.169 ns | 9.647 ns | 9.169 ns | at least 0, met |
| Hold slack | 0.430 ns | 0.179 ns | 0.179 ns | at least 0, met |

The worst setup path at both corners is phi2_b from its flop through the port buffer to the output, and the worst hold path is the count's lowest bit through its own inverter. The recovery and removal checks of rst_n have at least 9.3 ns and 2.56 ns of slack. The router's first iteration left 80 violations, and the next one cleared them.

The whole script took 52 s (0.9 min) on one core in that run, of which detailed routing was 12 s, global routing 5 s and the clock tree 5 s.

### Settings tried

With the platform's own tracks and layer adjustment (MAKE_TRACKS and FASTROUTE_TCL left at the stock values, everything else the same), the figures came out equal within 0.02 ns (setup 9.190 ns, hold 0.177 ns, no violation), but after its first iteration the router spent 18 more on one or two violations before clearing them. Detailed routing took 63 s, global routing 24 s and the whole script 2.2 min, so the cell-grid tracks are kept. That run was made from flow/ and rtl/ of commit 37730db, copied outside the worktree, with the two settings removed.

Two failures were provoked on such copies, to see that the script stops. With the output delay taken off hold (commit 37730db), the slow corner's session stopped on the untimed endpoint (hold slack_max, hold slack_min), and the script exited with 1 and printed no figure. With FLOW_HOME unset, the script stopped before the flow started, with exit code 1. No failure was met with the settings above.

## Phase generator testbench

The phase generator is checked in Icarus by two testbenches that tb/run.sh compiles and runs as the logic bench (`make logic` writes to build/logic). tb/phase_gen_tb.sv drives rtl/phase_gen.sv from a 12.5 ns clock and feeds its phases to the real-number model of the sample-and-hold, which samples a differential sine of 1.2 Vpp at 437 kHz on a 0.6 V common mode. It prints `failures` and `checks`. tb/reset_tb.sv powers the generator up with rst_n low and prints `unknowns`, the number of clock edges at which any output is X or Z, and `edges`, the number of edges read.

### What is checked

Every check that fails adds one to the failure count and prints a line with its time and range. Both ranges run, and slow changes only while rst_n is low. The bench runs 8, 2 and 2 periods at 5 MS/s, then 3, 2 and 2 periods in the slow range, then 2, 2 and 2 periods at 5 MS/s again, with a reset between each run.

| Check | How |
|---|---|
| Phase table | each phase against a count kept by the bench itself, 1 ps and 1 ns after every rising clock edge, 1 ps after every falling edge and 0.1 ns before every rising edge |
| Complements | the same four times in each period, and 1 ps after every change of a phase or its complement, with X or Z failing |
| Lengths and periods | each high time against the table and each rise and fall exactly N master periods after the last one |
| Order | phi1e falls one period before phi1, phi2 rises one period after phi1 falls, HOLD falls one period before phi2, and phi1 rises one period after phi2 falls |
| Edge counts | exactly one rise and one fall of each phase, and one held sample, in every period of a run |
| Reset in mid-count | once in hold and once between the falls of phi1e and phi1, 3.3 ns after a clock edge, the track state must be there 1 ps later, and the first fall of phi1 and rise of phi2 after release come N/2-1 and N/2 clock edges after it |
| Held samples | the model's output difference at the falling edge of HOLD against the input difference at the falling edge of phi1e, within 10 mV |
| Unknowns | every clock edge from power-up, in reset and after release, at least four periods in each range, plus the instant of each reset |

The 10 mV tolerance covers the model's finite-gain error of up to 1/(1 + A beta) of 0.6 V (3.7 mV with A = 200 and beta = 0.8), its kT/C and OTA noise draws (about 0.25 mV rms) and its tracking lag, and is still half of the 20 mV that a sample taken one master period off shows near a zero crossing. Every wait in either testbench is bounded by a number of clock periods. A bench that stops, or a model that stops with a missing parameter, leaves out its figure line, and tb/run.sh then exits non-zero. The reset test counts any edge it did not read as unknown.

### Figures

The bench reads model/tt.params, the parameters that the model bench wrote in its tt run of commit 4ccde74. With them it gives the figures below (tb/run.sh, commit 26ad768). The first runs, on provisional design values before that file existed, gave the same counts and a worst held sample of 2.52 mV (commit 4316033).

| Figure | Value |
|---|---|
| failures | 0 |
| checks | 24754 |
| held samples, worst error | 25, 1.98 mV |
| unknowns | 0 |
| edges read | 790 |

No fault was found in rtl/phase_gen.sv.

### Sensitivity

To see that each part of the bench can fail, slips were put by hand into scratch copies of the RTL, outside the repository, and both testbenches were run on them with the provisional parameters (commit c8d1b51). The planted fault phi1e_with_phi1 is the first row, applied to a copy of the tree with `patch -p1`, and it gives the same 177 failures with model/tt.params (commit 26ad768).

| Slip | failures | unknowns |
|---|---|---|
| phi1e ends with phi1 (the planted fault) | 177 | 0 |
| HOLD ends with phi2 | 150 | 0 |
| phi1_b loaded from phi1, one period late | 258 | 0 |
| slow ignored in the phase decode | 2789 | 0 |
| reset synchronous to the clock | 36 | 0 |
| phi2_b left out of the reset | 60 | 6 |
| count left out of the reset | 31593 | 772 |

A parameter file with the open-loop gain cut to 20 gave 22 held-sample failures of 25, the worst 52 mV off.

### Tool and model notes

Icarus 13 returns 1 for $isunknown of a concatenation even when every bit is known, which made the first reset test count 782 unknowns on a sound design. The reset test takes the parity of the outputs instead, which is X for any X or Z bit.

The model reads a single parameter set and has no slow input, so the held samples of the slow range are judged on the 5 MS/s parameters with a four times longer hold. A step_ns under the model's 1 ps time precision rounds to a zero delay, and its integration loop then stalled the simulation at time zero (seen with 0.1 ps). The model now stops with an error on such a step, and on tables that are not in rising order.

### Three ranges

With fast high the generator divides by 8 and hold starts at count 3, so phi1 lasts 25 ns, phi1e 12.5 ns, phi2 50 ns and HOLD 37.5 ns. The testbench writes the count table out for each of the three ranges instead of deriving it from N and K. It runs 8 periods at 5 MS/s, 8 at 10 MS/s, 3 at 1.25 MS/s, 2 with slow and fast both high (slow wins, so N = 64), 2 at 10 MS/s and 2 at 5 MS/s, each run followed by the two resets in mid-count. Every range change is made inside a reset that was asserted in hold. The held samples are judged against the input at 5 and 1.25 MS/s only, because the model is fitted to those two ranges, and the 18 samples taken at 10 MS/s are counted but not judged. The reset test powers up at 5 MS/s and then runs four periods each at 10 MS/s, 1.25 MS/s, both pins high, 10 MS/s and 5 MS/s.

The fast port has the same input delay (2.5 ns) and driving cell (sg13g2_buf_2) as slow. flow/slack.tcl now also stops when an input other than the clock starts no timed path at either corner. With the input delay of fast taken out of a copy of the SDC, the session on the routed database stopped on "fast max, fast min".

The logic figures are from `make logic` and the flow figures from `make flow`, both on the uncommitted tree on top of commit f418dd4. `signoff sim signoff/sampler.toml logic` and `signoff sim signoff/sampler.toml flow --corner tt -j 1` on the same tree gave the same figures. The fault count comes from tb/run.sh on a copy of rtl, tb and model with tests/faults/phi1e_with_phi1.patch applied by `patch -p1`, not from the sign-off's faults check.

| Figure | Value |
|---|---|
| checks | 45647 (5680 at 10 MS/s, 10253 at 5 MS/s, 29714 at 1.25 MS/s including both pins high) |
| failures | 0 |
| held samples judged, worst error | 31, 2.07 mV |
| edges read, unknowns | 1454, 0 |
| failures with phi1e_with_phi1 | 378 (138 at 10 MS/s, 132 at 5 MS/s, 108 at 1.25 MS/s) |
| routing violations | 0 |
| setup slack | 8.743 ns at the slow corner, 9.489 ns at the fast corner |
| hold slack | 0.613 ns at the slow corner, 0.255 ns at the fast corner |

The worst setup path now runs from the slow input through the range decode to the phi1e flop, and the worst hold path is count bit 4 back into its own flop. Three slips in scratch copies of the RTL were caught as well: fast overriding slow gave 3615 failures, fast ignored 1582 and hold starting at count 4 at 10 MS/s gave 450, all with no unknown.

## Datasheet plots

scripts/plots.py draws the datasheet's plots from the run folder of each bench, which may be a single run (`make plot-runs`) or a corner of a whole sign-off run. It reads the corner, the range and whether the core was extracted from the run's own deck and cells, and prints them with the run's name into each figure. Every figure that a plot shows beside its curve (settling time, SFDR, the three phase margins) is computed again from the bench's data files with the project's measurement code and must agree with what the bench's post printed for that run within 1e-4, so a plot can't drift from the signed-off figure. A missing file, an unparsed line of the sweep log or a disagreement fails the script.

The committed plots were first drawn from `make plot-runs` at tt, 5 MS/s, with the core extracted, on commit 767f7f0 (settle_ns 39.73, sfdr_dbc 89.51, dm_pm_deg 65.18 at 31.6 MHz, cm2_gain_db 26.76). They are now drawn from the tt folders of the whole run of commit ef82afd, which read the same, with the model bench's run at tt for the model's step (PLOTS_MODEL):

```
make plots PLOTS_SETTLE=$S/settle/tt_slow_0 PLOTS_SFDR=$S/sfdr/tt_slow_0 PLOTS_LOOPS=$S/loops/tt_slow_0 \
    PLOTS_MODEL=$S/model/tt_slow_0 PLOTS_RUN="whole run of commit ef82afd"
```

with S the run's build/signoff/sampler/spec. The SFDR plot against input frequency is drawn from sweeps/sfdr_sweep.log, the schematic run of commit 8c42ec1 at tt and ss_cold.

## Model

model/sampler_model.sv is integrated on a fixed 0.1 ns step. Its parameters come from block runs that the model bench (python/richold/model_bench.py) makes at the corner on the extracted core, through the netlist and header that the sign-off command gives it:

| Parameter | Block run | How it is read |
|---|---|---|
| A0 | loops | open-loop gain at 10 kHz in the frozen hold |
| GBW, second pole | loops | two poles fitted to the error transfer 1/(1 + T) of the differential loop, from a decade below its unity-gain frequency to three times above, with the dc loop gain held at A0 beta |
| Cp, beta | noise | Cp at the sampling instant for kT/C, Cp in hold (with the input pair's Miller part) for beta = CH/(CH + Cp) |
| SR | settle | steepest slope of the transistors' full-scale step over 1 ns |
| CM loop gains and UGFs | loops | return ratios of both networks; the gap is the frozen hold's common-mode error times one plus the loop gain |
| Ron table | ron.sp | the bootstrapped switch alone in track at 0.3 to 0.9 V, with 50 uA drawn through it |
| gain table | swing.sp | held output and OTA input over a staircase of seven dc inputs, -0.6 to +0.6 V; static gain less the offset |
| OTA noise | noise | the .noise estimate of the frozen hold, drawn once a hold |

### Settling agreement

Three versions of the hold dynamics were tried against the transistors' step of the settle bench. The figures are the settling time to 0.05% from the model bench.

| Attempt | Commit | Hold dynamics | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 4fbac37 | second pole after a slew-clamped integrator, poles matched to the unity-gain frequency and the phase margin (p2 67.8 MHz at tt), input held over each 0.05 ns step | 16.8% | not run | not run | not run |
| 2 | 4fbac37 + | second pole ahead of the integrator, so slewing limits the output; poles fitted to T over a decade around crossover (84 MHz at tt); 0.1 ns step, input taken as a ramp over each step | 7.8% | 16.7% | 9.7% | 7.2% |
| 3 | 44df638 | the input pair's tanh in place of the hard clamp, poles fitted to 1/(1 + T) | 1.3% | 12.3% | 2.9% | 0.3% |

In attempt 1 the output lagged the slewing state by SR over the second pole's rate (70 mV at tt), so the model kept going once slewing ended and overshot by 1.45% against the transistors' 0.36%. The phase-matched second pole also put the loop's magnitude above crossover well under the measured one. Attempt 2 fixed the order but switched from slewing to linear settling abruptly, which the transistors' input pair does not do.

Attempt 3 is the design. The model reads faster than the transistors at every corner. At ss_cold the two slopes agree within 1 V/us over the whole slew (24.1 V/us), and the gap comes from the tail. The transistors' overshoot of 0.23% decays with about 5 ns, the model's with about 2.7 ns. The measured loop gain has a doublet that two poles cannot follow (0.73 of the fitted magnitude near 300 kHz and 6 deg of lead at 1 to 2 MHz, ss_cold), and the flip adds a 4.7% jump in the first nanosecond that the model lacks. The ss_cold figure keeps 2.7 points of margin on the 15% row.

| Corner | A0 | loop UGF, PM | GBW, p2 | SR | beta | model, transistors | error |
|---|---|---|---|---|---|---|---|
| tt | 52.9 dB | 31.6 MHz, 65.2 deg | 45.6, 80.9 MHz | 29.7 V/us | 0.721 | 39.2, 39.7 ns | 1.3% |
| ss_cold | 53.7 dB | 31.2 MHz, 67.1 deg | 43.6, 84.7 MHz | 24.1 V/us | 0.740 | 43.5, 49.6 ns | 12.3% |
| ss_hot | 51.9 dB | 24.5 MHz, 65.2 deg | 33.2, 63.0 MHz | 25.0 V/us | 0.770 | 49.4, 50.9 ns | 2.9% |
| ff_hot | 51.9 dB | 33.0 MHz, 63.8 deg | 49.1, 79.5 MHz | 36.0 V/us | 0.698 | 35.3, 35.1 ns | 0.3% |

The tt row is from the model bench at commit 4ccde74 and the others at 44df638 (`signoff sim signoff/sampler.toml model --corner C`, 5 MS/s, core extracted). The whole run of commit ef82afd on a clean clone gave the same figures at every corner.

### Spectrum and SNDR

On the 64-point record at 11/64 fs, with both noise draws off because the transistors' transient is noiseless, the model reads 86.2, 84.8, 80.9 and 85.8 dBc at tt, ss_cold, ss_hot and ff_hot, against the transistors' 89.5, 85.2, 88.6 and 89.2 dBc. The model's distortion is the gain table's (the gain falls by 0.4 to 0.8 dB from mid-swing to the ends) and the switch table's (37 to 56 ohm over the range), and it reads 0.3 to 7.7 dB below the transistors, so it does not flatter the spectrum. The row model_sfdr_excess holds the model to at most 3 dB above the transistors.

Over 4096 points at bin 703 the model's SNDR reads 65.6, 66.7, 65.0 and 64.4 dB. The noise sets it at every corner (64.4 dB at ff_hot, where the OTA's 205 uV and kT/C's 158 uV add to 259 uV, as on the noise row), and the harmonics alone would allow 81.5 to 86.2 dB.

### Failures of the bench and their fixes

- The first runs stopped with "unknown subckt: sampler_core". The netlist that the sign-off command gives a command bench holds only its cell, the extracted ota, so the block-run decks now include the project's other circuit files themselves and the kit's standard cells, and drop only the files of the cells that the netlist defines.
- benches/ron.sp instantiated the bootstrapped switch without including its file, which the deck benches get through core.inc. It now includes circuit/bootswitch.spice.
- The 4096-point record took 4.5 minutes in Icarus at a 0.05 ns step. Two table look-ups a step with a search loop and $exp took a third of it. The tables are now resampled once onto uniform 64-point grids that hold the switch's time constant and its decay over one step, and the step is 0.1 ns, which moves the settling time by under 0.2 ns (0.025 to 0.2 ns tried at tt). The record now takes about 1.8 minutes.
- With the bias fault applied, the transistors settled in 85 ns, longer than the settle bench's record allows, and the whole command failed, so model_settling was not measured. The runs with no range named now take only the slew rate from the transistors' step, and the model's own step runs two sample periods past the clock stop, so the model's settling time is measured however slow it is.

### Planted fault

The bias fault draws the PMOS bias diode at twice its width, so every mirror of BP carries half its current. At ss_hot the slew rate falls to 19.2 V/us and the GBW to 19.6 MHz, the model settles in 73.1 ns and model_settling fails. The transistors then need 85 ns, longer than the settle bench's record, so the agreement row cannot be judged on the faulty circuit. Run on a patched copy of commit 44df638 with `signoff sim ... model --corner ss_hot`. In the faults check of the whole run of ef82afd the fault reads 57.4 to 73.1 ns over the corners and fails the row at ss_hot only, so it is caught with 3.1 ns to spare.

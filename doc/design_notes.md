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

# richold_sampler datasheet

richold_sampler is a fully differential flip-around sample-and-hold for IHP SG13G2 at 1.2 V. It samples a 1.2 Vpp differential input and hands the held value to the ADC of a mixed-signal chip at 5 MS/s, at 1.25 MS/s with a quarter of the OTA current when SLOW is high, or at 10 MS/s when FAST is high. The ADC samples OUTP and OUTN on the falling edge of HOLD, which the IP drives. Its main figure is SFDR at full scale.

Each input is sampled through a bootstrapped NMOS switch onto a 0.5 pF hold capacitor, whose OTA side sits at VICM during track. In hold the capacitor is flipped across a two-stage Miller OTA, which drives the next stage (0.5 pF a side) to the sampled value. Both OTA stages have their own switched-capacitor common-mode feedback. The second-stage network drives the whole PMOS load pair, so that loop has real gain where the usual two-stage design leaves it about 4 dB. A synchronous phase generator on sg13g2_stdcell divides the 80 MHz master clock into the switch phases and HOLD, and a bias block makes every OTA bias from IBIAS and VCM. In the 10 MS/s range the bias levels stay those of 5 MS/s, and switched halves of the tail, the stage-1 loads and stage 2 raise the OTA's currents (2.2 times the tail, twice stage 2) at the same densities, so the OTA keeps its 5 MS/s headroom.

Every figure below says whether it comes from the schematic, from the extracted core or from the model, and names the run that made it. "Extracted" means that the OTA with both SC-CMFB networks was simulated as extracted from its layout (capacitance only), while the switches, the bias block, the loads and the phase generator were simulated as schematics.

## Block diagram

```
 SLOW FAST  RST_N  CLK 80 MHz
   |    |     |     |
   |    |   +-------------+  phi1 phi1e phi2 HOLD (+ inverted)   +-------------+
   +----+-->| phase_gen   |------------------------------------->| kit buffers |--> switch gates, HOLD
   |    |   +-------------+                                      +-------------+
   |    |   +-------------+  BP VB1 VCM1 VB2 VRZ FASTON
   +----+-->| bias        |<-- IBIAS 10 uA, VCM 0.6 V
            +-------------+       |
 INP --boot phi1--+--||CH--+---+--- NMOS phi1e --- VICM
                  |        |
                  |      +-----------------------------+
                  |      | ota (drawn): PMOS pair ->   |--+-- OUTP -- load 0.5 pF
                  |      | NMOS CS, Miller Cc, triode  |  |
                  |      | Rz, sccmfb x2               |  +-- OUTN -- load 0.5 pF
                  |      +-----------------------------+  |
                  +---------- TG phi2 (flip) -------------+     (INN side is the mirror image)
```

## Pins

| Pin | Direction | Description | Level |
|---|---|---|---|
| VDD, VSS | supply | analog and logic supply | 1.14 to 1.26 V |
| INP, INN | in | differential input | 0.3 to 0.9 V a side, 1.2 Vpp differential at full scale, common mode 0.55 to 0.65 V |
| OUTP, OUTN | out | held sample for the next stage | 0.3 to 0.9 V a side, common mode 0.6 V |
| HOLD | out | ADC strobe, the ADC samples OUTP and OUTN on its falling edge | CMOS, 0 V and VDD |
| VCM | in | output common-mode reference | 0.6 V |
| VICM | in | level of the OTA side of the hold capacitors in track, which sets the OTA input common mode | 0.30 V (0.25 to 0.32 V) |
| IBIAS | in | bias current, sunk by the IP | 10 uA |
| SLOW | in | range select, high for 1.25 MS/s, static | CMOS, changed only while RST_N is low |
| FAST | in | range select, high for 10 MS/s unless SLOW is high, static | CMOS, changed only while RST_N is low |
| CLK | in | master clock | CMOS, 80 MHz |
| RST_N | in | active-low reset of the phase generator | CMOS |

## Operating conditions

| Quantity | Value | Tested with |
|---|---|---|
| Supply | 1.14 to 1.26 V | corners below |
| Temperature | -40 to 85 C | corners below |
| VCM | 0.6 V | 1 kohm source, 10 pF decoupling on chip |
| VICM | 0.30 V, 0.25 to 0.32 V | 1 kohm source, 10 pF decoupling on chip |
| VICM at 10 MS/s | 0.25 V, up to 0.30 V while the input common mode is 0.58 V or more | as above |
| Input common mode | 0.6 V, 0.55 to 0.65 V | 50 ohm source on each input |
| IBIAS | 10 uA | current source with 10 Mohm |
| CLK | 80 MHz (12.5 ns) | 50 ohm source, 100 ps edges |
| SLOW, FAST | both low for 5 MS/s, SLOW high for 1.25 MS/s, FAST high and SLOW low for 10 MS/s | |
| Load | 0.5 pF a side to VSS (cap_cmim) | the next stage |

The sign-off runs its rows at four corners, with the kit's worst-case passives at the slow corners and best-case passives at the fast one:

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.14 V | -40 C | worst case |
| ss_hot | slow | 1.14 V | 85 C | worst case |
| ff_hot | fast | 1.26 V | 85 C | best case |

The ends of the VICM and input common-mode ranges and the crossings of process, supply, temperature and passives were run once outside CI on loops and function, and every row of the sign-off configuration held there (Crossings, section "Core as drawn and extracted", commit d18ffff). At 10 MS/s the OTA input common mode in hold, which is VICM plus 0.88 times the amount by which the input common mode lies below 0.6 V, must stay at or below 0.30 V. Above about 0.31 V the tail of the OTA comes within 60 mV of its edge at ss_cold, and the frozen-hold analysis of the stage-1 common-mode loop gives no phase margin (Crossings, section "10 MS/s range", commit 16a81c7). VICM at 0.25 V allows the whole input common-mode range in every range.

## Timing

The phase generator counts master periods (T = 12.5 ns) from 0 to N-1, with N = 16 at 5 MS/s, N = 64 when SLOW is high and N = 8 when FAST is high, and hold starts at count K = 8, 32 and 3. The 10 MS/s split is uneven because track needs far less time than hold. Each output and each complement comes from its own register, so both gates of a switch move on the same clock edge.

| Phase | High on counts | 5 MS/s | 1.25 MS/s | 10 MS/s | Drives |
|---|---|---|---|---|---|
| phi1 (track) | 0 to K-2 | 87.5 ns | 387.5 ns | 25 ns | input switches, C1 refresh in both SC-CMFB |
| phi1e (early) | 0 to K-3 | 75 ns | 375 ns | 12.5 ns | top-plate switches to VICM, whose falling edge is the sampling instant |
| gap | K-1 | 12.5 ns | 12.5 ns | 12.5 ns | nothing |
| phi2 (hold) | K to N-2 | 87.5 ns | 387.5 ns | 50 ns | flip switches, C1 across in both SC-CMFB |
| HOLD | K to N-3 | 75 ns | 375 ns | 37.5 ns | the ADC, on its falling edge |
| gap | N-1 | 12.5 ns | 12.5 ns | 12.5 ns | nothing |

The output short and the stage-1 short are on whenever phi2 is low, so every hold starts from the same state. Hold starts on the clock edge that raises phi2, and HOLD falls one master period before phi2 does, so the flip switches are still closed when the ADC samples. The output therefore has 75 ns (375 ns, 37.5 ns) to settle, and the specification asks for 0.05% within 70 ns (300 ns). The 10 MS/s range is held to 32.5 ns. In that range the SC-CMFB refresh has only 25 ns, so C1 moves part of the way each sample. That slows the convergence of the common-mode loops after start-up, not their settled level.

In reset the generator holds the track state (phi1 and phi1e high) and counts from 0 once RST_N rises. The held samples are good within 5 periods of the reset release at the worst corner (see the results). SLOW and FAST must only change while RST_N is low.

## Results

The limits are the specification's, and the rows of the 10 MS/s range are the project's own. Each figure is the worst over tt, ss_cold, ss_hot and ff_hot (and the ranges that the row has) from the whole sign-off run of commit bc14da9 on a clean clone, with the OTA core extracted, which ended SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the whole IP, whose only failing row (the model's agreement at 1.25 MS/s) is listed. The rows marked "project" are the project's own rows, kept as margin on the specification's, as checks of the model, or for the 10 MS/s range. The model rows take the model's parameters from block runs on the extracted core at the same corner.

| Row | Limit | Worst | Where | Figure from |
|---|---|---|---|---|
| Differential loop phase margin in hold | at least 55 deg | 64.4 deg | ff_hot, 5 MS/s | extracted, bc14da9 |
| The same, on the drawn core's own configuration | at least 55 deg | 64.4 deg | ff_hot, 5 MS/s | extracted, bc14da9 |
| Stage-1 CM loop phase margin | at least 45 deg | 92.5 deg | ss_cold, 5 MS/s | extracted, bc14da9 |
| Stage-2 CM loop phase margin | at least 45 deg | 117.1 deg | ss_cold, 5 MS/s | extracted, bc14da9 |
| Bias servo phase margin | at least 45 deg | 51.6 deg | ff_hot, 1.25 MS/s | extracted, bc14da9 |
| Stage-2 CM loop gain at dc, zero held sample | at least 20 dB | 26.3 dB | ff_hot, 5 MS/s | extracted, bc14da9 |
| Settling to 0.05%, 5 MS/s | at most 70 ns | 51.1 ns | ss_hot | extracted, bc14da9 |
| Settling to 0.05%, 1.25 MS/s | at most 300 ns | 152.1 ns | ss_hot | extracted, bc14da9 |
| SFDR, 64 points, 11/64 fs, full scale | at least 62 dBc | 85.1 dBc | ss_cold | extracted, 0.5 ns step, bc14da9 |
| Output common mode, corners | within 20 mV | 5.0 mV | ss_cold | extracted, bc14da9 |
| Output common mode, ten mismatch seeds | within 20 mV | 10.6 mV | tt, seed 1 | extracted, bc14da9 |
| Output noise in hold (.noise estimate plus kT/C) | at most 300 uV | 258.8 uV | ff_hot | extracted, bc14da9 |
| Supply power at 5 MS/s, logic included | at most 1.4 mW | 0.63 mW | tt | extracted, bc14da9 |
| Held-sample error, both ranges | at most 6 mV | 2.3 mV | tt, 5 MS/s | extracted, bc14da9 |
| Held-sample error, corners | at most 6 mV | 2.7 mV | ff_hot | extracted, bc14da9 |
| Start-up | at most 20 periods | 5 periods | ss_cold, 5 MS/s | extracted, bc14da9 |
| Supply power at 1.25 MS/s (stretch) | below 0.4 mW | 0.19 mW | tt | extracted, bc14da9 |
| Model 0.05% settling time against the extracted transistors | within 15% | 11.9% at 5 MS/s (ss_cold); 43.1% at 1.25 MS/s (ss_cold, 81.1 against 142.5 ns), missed | ss_cold | model and extracted, bc14da9 |
| SNDR over a 4096-point record (stretch) | at least 62 dB | 64.4 dB | ff_hot, 5 MS/s | model, bc14da9 |
| Phase generator testbench failures | 0 | 0 of 45647 checks | three ranges | RTL and model in Icarus, bc14da9 |
| Unknown outputs after reset | 0 | 0 of 1454 clock edges | three ranges | RTL in Icarus, bc14da9 |
| Routing violations of the phase generator | 0 | 0 | | OpenROAD flow, bc14da9 |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 8.74 ns | | OpenROAD flow, bc14da9 |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.26 ns | | OpenROAD flow, bc14da9 |
| HOLD falls ahead of phi2 (project) | at least 10 ns | 12.5 ns | tt, three ranges | extracted, bc14da9 |
| SFDR design target (project) | at least 68 dBc | 85.1 dBc | ss_cold | extracted, 0.5 ns step, bc14da9 |
| Noise design target (project) | at most 270 uV | 258.8 uV | ff_hot | extracted, bc14da9 |
| CM2 loop gain design target, zero held sample (project) | at least 23 dB | 26.3 dB | ff_hot, 5 MS/s | extracted, bc14da9 |
| Output and stage-1 differences at the end of track (project) | within 20 mV | 4.6 and 4.3 mV | ss_cold | extracted, bc14da9 |
| Model settling time (project) | at most 70 ns | 49.7 ns | ss_hot, 5 MS/s | model, bc14da9 |
| Model SFDR at 11/64 fs over the transistors' (project) | at most 3 dB | -0.1 dB | ss_cold, 5 MS/s | model and extracted, 0.5 ns step, bc14da9 |
| Differential loop phase margin, 10 MS/s (project) | at least 55 deg | 73.3 deg | ff_hot | extracted, bc14da9 |
| CM1, CM2 and servo phase margins, 10 MS/s (project) | at least 45 deg | 86.1, 105.4 and 57.1 deg | ss_cold | extracted, bc14da9 |
| CM2 loop gain at dc, zero held sample, 10 MS/s (project) | at least 20 dB | 25.3 dB | ff_hot | extracted, bc14da9 |
| Settling to 0.05%, 10 MS/s (project) | at most 32.5 ns | 26.4 ns | ss_hot | extracted, bc14da9 |
| SFDR at 11/64 fs, 10 MS/s (project) | at least 62 dBc, target 68 | 75.2 dBc | ss_hot | extracted, 0.5 ns step, bc14da9 |
| Output common mode, 10 MS/s (project) | within 20 mV | 5.5 mV | ss_cold | extracted, bc14da9 |
| Output noise in hold, 10 MS/s (project) | at most 300 uV | 266.1 uV | ff_hot | extracted, bc14da9 |
| Held-sample error, 10 MS/s (project) | at most 6 mV | 3.6 mV | ss_hot | extracted, bc14da9 |
| Start-up, 10 MS/s (project) | at most 20 periods | 9 periods | ss_cold | extracted, bc14da9 |
| Supply power at 10 MS/s, logic included (project) | at most 1.4 mW | 1.05 mW | tt | extracted, bc14da9 |

The loops bench runs the frozen hold with a zero held sample, so the stage-2 CM loop gain figures above hold at a zero held sample. Toward the ends of the swing the stage-2 NMOS on the low output and the PMOS load on the high output lose output resistance, so the common-mode output resistance and the loop gain fall. With a full-scale held sample at ss_hot (+0.6 V differential, VICM 0.25 V, input common mode 0.65 V, the loop broken as described under Plots) the 23 dB design target is missed at 5 MS/s and the 20 dB row of the 10 MS/s range is missed. The specification's 20 dB row holds there in the 5 and 1.25 MS/s ranges. Neither loops nor CI runs a full-scale held sample, and both misses are listed below.

The SFDR figures of this datasheet come from the sfdr bench's transient with a 0.5 ns maximum time step, which is too coarse for a spur near -80 dBc. A finer step reads lower, and at 5 MS/s lowest at ss_hot rather than at ss_cold, so these figures overstate the SFDR. The rows are judged on the figures as printed. The transistors' record of the model comparison uses the same step, and that comparison was not run with a finer one.

The drawn core has no DRC error in the kit's deck and matches its schematic in LVS. The four planted faults of the sign-off (a quad finger on the wrong input, the stage-2 network's reference, the bias diode at twice its width and phi1e ending with phi1) are each caught (whole run of bc14da9). The design notes (section "Schematic against extracted") give each row's schematic figure beside the extracted one. Extraction costs the differential loop 1.2 to 1.8 deg of phase margin and slows settling by up to 6.4 ns.

### Offset and mismatch

The flip-around stage cancels no offset, so the input pair's offset reaches the output unchanged. Over ten fixed mismatch seeds its spread is 1.9 to 2.0 mV (one sigma) at tt, ss_cold and ff_hot, and the worst seed reads -3.8 mV. The gain error is -0.33 to -0.44% and hardly moves with the seed. The output common mode stays within 10.8 mV of 0.6 V over the seeds at the three corners (ss_cold, seed 4). These figures are from `make seeds` on commit d18ffff, with the core extracted and 5 MS/s (design notes, section "Mismatch").

With the offset included the held-sample error reaches 6.25 mV at ff_hot and 6.07 mV at ss_cold (seed 7), over the 6 mV that the error rows hold without mismatch. An application that needs an offset well under 4 mV must calibrate it. At 10 MS/s and tt the same ten seeds give a spread of 1.6 mV (one sigma), at most 5.18 mV of held-sample error and at most 12.8 mV of output common mode (`make seeds`, commit 16a81c7). The seeds at 5 MS/s were not run again after the fast-range parts and the isolated wells of the input switch were added.

### Power

| Range | Schematic | Extracted |
|---|---|---|
| 5 MS/s | 0.657 mW | 0.635 mW |
| 1.25 MS/s | 0.210 mW | 0.193 mW |
| 10 MS/s | 1.206 mW | 1.050 mW |

Each is the mean supply power at tt over whole sample periods after start-up, with the phase generator simulated as its synthesised gates on sg13g2_stdcell. The extracted figures are from the whole run of bc14da9. The schematic ones are from the power bench on commit b44dea0 for the two ranges of the specification and on commit fec41ba for 10 MS/s, whose stage-2 replica then drew more current than the one of bc14da9. Power was not run at the other corners.

### SFDR across the Nyquist zone

With the OTA core extracted and a 0.5 ns maximum time step, SFDR stays above 83.1 dBc at 5 MS/s and above 80.0 dBc at 10 MS/s across the first Nyquist zone at tt and ss_cold, with a full-scale input at bins 3 to 31 of the 64-point record (0.23 to 2.42 MHz at 5 MS/s, twice that at 10 MS/s).

| Corner, range | bin 3 | bin 7 | bin 11 | bin 19 | bin 23 | bin 27 | bin 31 |
|---|---|---|---|---|---|---|---|
| tt, 5 MS/s | 88.9 | 90.8 | 90.6 | 87.6 | 85.0 | 85.8 | 88.9 |
| ss_cold, 5 MS/s | 84.8 | 86.1 | 85.1 | 84.0 | 83.1 | 83.8 | 86.9 |
| tt, 10 MS/s | 82.3 | 82.3 | 82.0 | 81.1 | 83.1 | 80.8 | 85.7 |
| ss_cold, 10 MS/s | 81.8 | 81.7 | 81.6 | 80.8 | 82.6 | 80.1 | 84.3 |

These figures are in dBc from `make sfdr-sweep` on commit 16a81c7 (sweeps/sfdr_sweep.log), whose circuit differs from that of bc14da9 only in the bias block's replica parts. ss_hot and ff_hot were not swept, and neither was a finer time step, which reads lower.

### Noise

The output noise in hold is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench freezes the hold state, runs .noise on the differential output, integrates it from 1 kHz to 10 GHz and adds the sampled kT/C term 2kT(CH + Cp)/CH^2, with Cp the OTA input capacitance at the sampling instant. Gate and junction leakage into the floating OTA inputs gives a 1/f^2 spectrum in a hold that never ends, and below 1 kHz it dominates the integral. The bench therefore counts that leakage as the charge that it moves onto each input over the floating time, sqrt(q I T)/CH a side, and leaves it out of the band. The worst figure is 259.2 uV rms at ff_hot (extracted, ef82afd), where the fast passives make CH the smallest. On the schematic at ff_hot the kT/C term is 159.3 uV and the OTA in hold gives 206.2 uV (noise, commit 6197e0f). Against a full-scale sine (424 mV rms) the worst estimate corresponds to an SNR of about 64 dB.

### Unmet rows and open cases

The model's settling agreement at 1.25 MS/s misses the specification's 15%, and the model does not cover the 10 MS/s range yet. Every other row is met as its bench runs it. With a full-scale held sample at ss_hot the stage-2 CM loop gain misses the 23 dB design target at 5 MS/s and the 20 dB row of the 10 MS/s range, which the loops bench cannot see, since it holds a zero sample. The other cases below come from the design review or from the design itself, no row judges them, and they stand as open items of the sign-off. Each is given with its best figure so far.

| Item | Wanted | Best figure | Run |
|---|---|---|---|
| Model 0.05% settling time against the extracted transistors at 1.25 MS/s | within 15% | 26.2 to 43.1% (81.1 against 142.5 ns at ss_cold) | model bench at slow = 1, 16a81c7 |
| Stage-2 CM loop gain at dc with a full-scale held sample, ss_hot, 5 MS/s | 23 dB (design target) | missed, no figure from a bench of the project | none, loops holds a zero sample |
| Stage-2 CM loop gain at dc with a full-scale held sample, ss_hot, 10 MS/s | 20 dB (10 MS/s row) | missed, no figure from a bench of the project | none, loops holds a zero sample |
| Stage-2 NMOS current against the PMOS load at VB2, frozen hold | within 3% | 5.56% (ff_hot, 5 MS/s), 8.93% (ff_hot, 1.25 MS/s), 7.01% (ss_cold, VICM 0.32 V, input CM 0.55 V, 10 MS/s) | `make diagnostics`, schematic, bc14da9 |
| Stage-1 CM loop at 10 MS/s with the OTA input common mode above 0.31 V | a phase margin | none (ss_cold, VICM 0.32 V or input CM 0.55 V) | `make crossings`, extracted, 16a81c7 |
| Output common mode at the end of track | within 20 mV | 25.6 mV (ff_hot, ten seeds) | `make seeds`, extracted, d18ffff |
| Lowest OTA input in the first 10 ns of hold | above 50 mV | -71.9 mV (ss_cold, VICM 0.25 V, input CM 0.65 V) | `make crossings`, extracted, d18ffff |
| Open-loop gain at mid-swing | 60 dB | 49.8 to 55.9 dB over corners and crossings | `make crossings`, extracted, d18ffff |
| Phase margins of the two ranges within 3 deg | 3 deg | 4.1 deg apart at ff_hot (64.4 and 68.6 deg) | whole run of bc14da9, extracted |
| Held-sample error with mismatch | 6 mV | 6.25 mV (ff_hot, seed 7) | `make seeds`, extracted, d18ffff |

### Voltage stress of the input switch

The gate of each bootstrapped input switch rides about 1.1 V above its input, so every transistor of the switch is checked against the rating in the SG13G2 ngspice model library, LV MOS parameters: at most 1.5 V drain to source (the header) and 1.6 V on every terminal pair (the safe-operating-area bounds of each model card). The devices that carry the boosted gate sit in isolated p-wells (the kit's isolbox), the main switch and its boost devices on the bottom plate and the gate pull-down on its own source, so their gate-bulk voltage is their gate-source voltage. Over the four corners, the three ranges and inputs from 0.25 to 0.95 V (a side reaches 0.95 V at an input common mode of 0.65 V), the worst figures are 1.394 V drain to source on the pull-down XMNP and 1.416 V on any other pair (stress sweep of the switch on the schematic, log of commit ff076d9).

## Model

model/sampler_model.sv is a real-number SystemVerilog model of the whole IP for system simulation in Icarus. In track each bottom plate follows its input through the switch's resistance, taken from a table over 0.3 to 0.9 V. When phi1e falls it keeps the sample with a seeded kT/C draw of sqrt(2kT(CH + Cp))/CH. In hold a two-stage Miller OTA with beta = CH/(CH + Cp) slews through its input pair's tanh at SR and then settles with its GBW, second pole and dc gain, the gain being a table over the output swing. Each hold adds a seeded draw of the OTA's own noise from .noise. Both common-mode loops are first order. Its parameters come from block runs on the extracted core at each corner (the model bench), and model/tt.params holds those of the tt run.

At 5 MS/s the model settles within 0.3 to 11.9% of the transistors over the corners. At 1.25 MS/s it settles 26 to 43% fast, against the 15% of the specification, and it does not cover the 10 MS/s range yet. Its SFDR at 11/64 fs reads 0.1 to 5.5 dB below the transistors', whose record takes a 0.5 ns maximum step, and its SNDR over 4096 points is 64.4 dB at worst (ff_hot), set by noise, with 64.4 dB of SNR and 85.6 dB of SDR there (whole run of bc14da9).

### What the model leaves out

- The charge shared at the flip, which moves the output by about 5% of the step in the first nanosecond of hold, and the flip switches' own turn-on.
- Every pole and zero of the loop beyond the two fitted ones, among them a doublet below 3 MHz, which gives the transistors a slower tail after the overshoot. This is why the model settles faster, most of all at ss_cold.
- Charge injection and clock feedthrough of the switches, the bootstrap's own dynamics, and the top-plate switch's resistance in track.
- Offset and mismatch. The model's held sample has no offset, while the circuit's spread is 2 mV (one sigma).
- Any coupling between the common-mode loops and the differential output. The loops only set the output and stage-1 common modes.
- Correlation of the noise from one sample to the next. Each hold draws its noise afresh, so flicker noise appears as white.
- Leakage, supply and temperature other than through the parameters of the corner.

## Plots

Each plot is made by `make plots` (scripts/plots.py) from the run folders named in its title, and is committed with that script.

![Settling of the 1.2 V step at tt](plot_settle.png)

The settle bench steps the input between -0.6 and +0.6 V differential and stops the clock in a hold. The upper panel shows OUTP - OUTN from the start of hold, the lower one its error to the final value with the 0.05% band. The outputs are shorted in track, so the held value starts from zero. The dashed trace is the model on the same step, from the model bench's run at the same corner. At tt the transistors settle in 39.7 ns and the model in 39.2 ns, and at the worst corner, ss_hot, the transistors take 50.9 ns (whole run of ef82afd).

![Spectrum of the held output at 11/64 fs](plot_spectrum.png)

The 64 held samples of the sfdr bench, read at the falling edges of HOLD, in dB against a full-scale sine. The largest spur is the third harmonic, which folds to bin 31, and the SFDR at tt is 89.5 dBc (sfdr, tt, 5 MS/s, core extracted, 0.5 ns maximum time step, whole run of ef82afd). A finer step reads lower.

![SFDR against input frequency](plot_sfdr_sweep.png)

SFDR against input frequency at tt and ss_cold in the 5 and 10 MS/s ranges, with the core extracted and a 0.5 ns maximum time step (`make sfdr-sweep`, commit 16a81c7), with the specification's 62 dBc.

![Loop gains in hold](plot_loops.png)

Return ratio of the differential loop and both common-mode loops in the frozen hold with a zero held sample. At tt the differential loop has 65.2 deg of phase margin at 31.6 MHz and the stage-2 CM loop 26.8 dB of gain at dc (loops, tt, 5 MS/s, core extracted, whole run of ef82afd). The stage-2 CM loop gain is the return ratio with CTRL2 forced as one node (the network's output and the PMOS load gates together) in the frozen hold, read at 10 kHz. A probe in the wire between the network and the load gates leaves the gates' Cgd on the gate side, where the stage-2 gain multiplies it, and reads lower.

![Drawn OTA core](ota_layout.png)

The OTA core with both SC-CMFB networks as drawn by layout/ota.py, 73.0 um by 154.8 um (`make picture`).

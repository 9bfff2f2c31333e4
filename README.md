# richold_sampler

richold_sampler is a fully differential flip-around sample-and-hold for IHP SG13G2 at 1.2 V. It takes a 1.2 Vpp differential input and hands a settled sample to the ADC of a mixed-signal chip at 5 MS/s, at 1.25 MS/s with a quarter of the OTA current when SLOW is high, or at 10 MS/s when FAST is high. In the 10 MS/s range switched halves of the tail, the stage-1 loads and stage 2 double the OTA's widths at their 5 MS/s densities, so the bias levels and the headroom stay those of 5 MS/s. The ADC samples the output on the falling edge of HOLD. Each input is sampled through a bootstrapped NMOS switch, so its on-resistance hardly moves with the signal. Both OTA stages have their own switched-capacitor common-mode feedback, and the second-stage network drives the whole PMOS load pair, so that loop has real gain where the usual two-stage design leaves it about 4 dB. The OTA with both networks is drawn (layout/ota.py) and every whole-circuit bench simulates it as extracted from its layout.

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

## Results

The limits are the specification's, in signoff/sampler.limits.toml and signoff/ota.limits.toml, and the rows of the 10 MS/s range are the project's own, in signoff/sampler.toml. signoff/pending lists every case that is still open. Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_hot (and the ranges that the row has) from the whole run of commit bc14da9 on a clean clone (`.ci/run`, 32.9 minutes on 8 cores, which is over the 30 minutes that CI aims at). It ended SIGNOFF PASS for signoff/ota.toml and SIGNOFF OPEN for signoff/sampler.toml, whose only failing row is the model's settling agreement at 1.25 MS/s, which is listed. "Extracted" means that the OTA core with both SC-CMFB networks was simulated as extracted from its layout (capacitance only), while the switches, the bias block, the loads and the phase generator are their schematics. The sign-off command calls such a row "met on the schematic", because some cells are not drawn. "Model" rows are judged on the real-number model, with its parameters from block runs on the extracted core at the same corner.

| Row | Limit | Worst | Where | Figure from |
|---|---|---|---|---|
| Differential loop phase margin in hold | at least 55 deg | 64.4 deg | ff_hot, 5 MS/s | extracted |
| The same, on signoff/ota.toml | at least 55 deg | 64.4 deg | ff_hot, 5 MS/s | extracted |
| Stage-1 CM loop phase margin | at least 45 deg | 92.5 deg | ss_cold, 5 MS/s | extracted |
| Stage-2 CM loop phase margin | at least 45 deg | 117.1 deg | ss_cold, 5 MS/s | extracted |
| Bias servo phase margin | at least 45 deg | 51.6 deg | ff_hot, 1.25 MS/s | extracted |
| Stage-2 CM loop gain at dc, zero held sample | at least 20 dB | 26.3 dB | ff_hot, 5 MS/s | extracted |
| Settling to 0.05%, 5 MS/s | at most 70 ns | 51.1 ns | ss_hot | extracted |
| Settling to 0.05%, 1.25 MS/s | at most 300 ns | 152.1 ns | ss_hot | extracted |
| SFDR, 64 points, 11/64 fs, full scale | at least 62 dBc | 85.1 dBc | ss_cold | extracted, 0.5 ns step |
| Output common mode, corners | within 20 mV | 5.0 mV | ss_cold | extracted |
| Output common mode, ten mismatch seeds | within 20 mV | 10.6 mV | tt, seed 1 | extracted |
| Output noise in hold (.noise estimate plus kT/C) | at most 300 uV | 258.8 uV | ff_hot | extracted |
| Supply power at 5 MS/s, logic included | at most 1.4 mW | 0.63 mW | tt | extracted |
| Held-sample error, both ranges | at most 6 mV | 2.3 mV | tt, 5 MS/s | extracted |
| Held-sample error, corners | at most 6 mV | 2.7 mV | ff_hot | extracted |
| Start-up | at most 20 periods | 5 periods | ss_cold, 5 MS/s | extracted |
| Supply power at 1.25 MS/s (stretch) | below 0.4 mW | 0.19 mW | tt | extracted |
| Model 0.05% settling time against the transistors | within 15% | 11.9% at 5 MS/s; 43.1% at 1.25 MS/s, missed and listed | ss_cold | model and extracted |
| SNDR over 4096 points (stretch) | at least 62 dB | 64.4 dB | ff_hot | model |
| Phase generator testbench failures | 0 | 0 | three ranges | RTL and model, Icarus |
| Unknown outputs after reset | 0 | 0 | three ranges | RTL, Icarus |
| Routing violations of the phase generator | 0 | 0 | | OpenROAD flow |
| Worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 8.74 and 0.26 ns | | OpenROAD flow |
| HOLD falls ahead of phi2 (project) | at least 10 ns | 12.5 ns | tt, three ranges | extracted |
| SFDR design target (project) | at least 68 dBc | 85.1 dBc | ss_cold | extracted, 0.5 ns step |
| Noise design target (project) | at most 270 uV | 258.8 uV | ff_hot | extracted |
| CM2 loop gain design target, zero held sample (project) | at least 23 dB | 26.3 dB | ff_hot, 5 MS/s | extracted |
| Output and stage-1 differences at the end of track (project) | within 20 mV | 4.6 and 4.3 mV | ss_cold | extracted |
| Model settling time (project) | at most 70 ns | 49.7 ns | ss_hot | model |
| Model SFDR at 11/64 fs over the transistors' (project) | at most 3 dB | -0.1 dB | ss_cold | model and extracted, 0.5 ns step |
| Differential loop phase margin, 10 MS/s (project) | at least 55 deg | 73.3 deg | ff_hot | extracted |
| CM1, CM2 and servo phase margins, 10 MS/s (project) | at least 45 deg | 86.1, 105.4 and 57.1 deg | ss_cold | extracted |
| CM2 loop gain at dc, zero held sample, 10 MS/s (project) | at least 20 dB | 25.3 dB | ff_hot | extracted |
| Settling to 0.05%, 10 MS/s (project) | at most 32.5 ns | 26.4 ns | ss_hot | extracted |
| SFDR at 11/64 fs, 10 MS/s (project) | at least 62 dBc, target 68 | 75.2 dBc | ss_hot | extracted, 0.5 ns step |
| Output common mode, 10 MS/s (project) | within 20 mV | 5.5 mV | ss_cold | extracted |
| Output noise in hold, 10 MS/s (project) | at most 300 uV | 266.1 uV | ff_hot | extracted |
| Held-sample error, 10 MS/s (project) | at most 6 mV | 3.6 mV | ss_hot | extracted |
| Start-up, 10 MS/s (project) | at most 20 periods | 9 periods | ss_cold | extracted |
| Supply power at 10 MS/s, logic included (project) | at most 1.4 mW | 1.05 mW | tt | extracted |

The loops bench runs the frozen hold with a zero held sample, and every stage-2 CM loop gain figure holds there. Toward the ends of the swing the stage-2 NMOS on the low output and the PMOS load on the high output lose output resistance, so the loop gain falls. With a full-scale held sample at ss_hot (VICM 0.25 V, input common mode 0.65 V, the loop broken as loops breaks it) the 23 dB design target is missed at 5 MS/s and the 20 dB row of the 10 MS/s range is missed, while the specification's 20 dB row holds in its two ranges. Neither loops nor CI runs that case, and both misses are listed in signoff/pending.

Every SFDR figure here comes from the sfdr bench's transient with a 0.5 ns maximum time step, which is too coarse for a spur near -80 dBc. A finer step reads lower, and at 5 MS/s lowest at ss_hot rather than at ss_cold, so these figures overstate the SFDR. The rows are judged on the figures as printed. The transistors' record of the model comparison uses the same step, and that comparison was not run with a finer one.

The drawn core passes the kit's DRC with no error and LVS matches (signoff/ota.toml), and the rule script finds no LU.b or wide-line spacing violation. Four planted faults are caught: a quad finger strapped to the wrong input by LVS, the stage-2 network taking VCM1 as its reference by output_cm (144.4 to 248.8 mV), the bias diode drawn at twice its width by the model's settling time (76.3 ns at ss_hot), and phi1e ending with phi1 by the logic testbench (378 failures). The model covers the 5 and 1.25 MS/s ranges, and its agreement at 1.25 MS/s and its row for the 10 MS/s range are open. Noise is a .noise estimate of the frozen hold plus the sampled kT/C term, since ngspice has no periodic noise analysis. The design notes (sections "Schematic against extracted" and "The 10 MS/s range") give the schematic figures.

In the 10 MS/s range VICM must stay at or below 0.30 V, and at 0.25 V where the input common mode falls below 0.58 V, because at higher OTA input common modes the frozen-hold analysis of the stage-1 common-mode loop gives no margin at ss_cold (`make crossings`, doc/crossings.md). The bootstrapped input switches keep every transistor within the kit's LV MOS rating, with their boosted devices in isolated p-wells (sweeps/stress_bootswitch.log).

The flip-around stage cancels no offset, so the input pair's offset reaches the output. Over the ten mismatch seeds its spread was 1.9 to 2.0 mV (one sigma) at tt, ss_cold and ff_hot, and the worst seed read -3.8 mV (`make seeds`, commit d18ffff, before the fast-range parts). With it the held-sample error reaches 6.25 mV at ff_hot, over the 6 mV that the error rows hold without mismatch, which is listed. At 10 MS/s and tt the ten seeds give at most 5.18 mV of held-sample error and 12.8 mV of output common mode (`make seeds`, commit 16a81c7). Across the first Nyquist zone the SFDR stays above 83.1 dBc at 5 MS/s and 80.0 dBc at 10 MS/s at tt and ss_cold (`make sfdr-sweep`, extracted, 0.5 ns step, commit 16a81c7).

![Drawn OTA core](doc/ota_layout.png)

## Using it

| Port | Direction | Meaning |
|---|---|---|
| INP, INN | in | differential input, common mode 0.55 to 0.65 V, 50 ohm source |
| OUTP, OUTN | out | held sample, common mode 0.6 V, for 0.5 pF a side |
| HOLD | out | the ADC samples OUTP and OUTN on its falling edge |
| VCM | in | 0.6 V output common-mode reference |
| VICM | in | 0.25 to 0.32 V OTA input common mode in hold |
| IBIAS | in | 10 uA into the IP |
| SLOW | in | static; high selects 1.25 MS/s, changed only in reset |
| FAST | in | static; high selects 10 MS/s unless SLOW is high, changed only in reset |
| CLK, RST_N | in | 80 MHz master clock and active-low reset of the phase generator |

The phase generator divides CLK by N = 16, 64 with SLOW or 8 with FAST, and hold starts at count K = 8, 32 or 3. phi1 tracks on counts 0 to K-2, phi1e opens the top plates one period earlier, phi2 holds on counts K to N-2, and HOLD falls one master period before phi2, at 75 ns (375 ns, 37.5 ns) into hold.

## Building and testing

The project needs ngspice 45 with Icarus co-simulation, Icarus Verilog, Yosys, KLayout with its Python module, Magic and Netgen, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit in $PDK_ROOT, Python 3 with numpy, scipy and matplotlib, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

| Command | What it does |
|---|---|
| `make build` | compiles rtl/phase_gen.sv for co-simulation, synthesises it onto sg13g2_stdcell as a transistor netlist, and draws the OTA core into build/gds/ota.gds |
| `make test` | the build, the Python tests, the rule script on the drawn core, then `signoff run` whole on signoff/ota.toml and signoff/sampler.toml, and prints signoff/pending |
| `make layout` | draws the OTA core from layout/ota.py |
| `make rules` | measures LU.b and the wide-line spacing on the drawn core |
| `make picture` | draws doc/ota_layout.png from the GDS |
| `make sim` | the whole circuit at tt, printing the held-sample error against the input |
| `make logic` | the phase generator's testbench around the model and its reset test in Icarus, into build/logic |
| `make flow` | the phase generator through the stock OpenROAD flow to detailed routing, into build/flow, printing violations and the worst slack at the slow and fast corners |
| `make plot-runs` | settle, sfdr and loops at one corner (PLOTS_CORNER, default tt), 5 MS/s, for the datasheet's plots |
| `make plots` | the datasheet's PNGs under doc/ from those runs (or a whole run's folders) and the SFDR sweep log |
| `make sfdr-sweep` | SFDR at input bins 3 to 31 at tt and ss_cold, 5 and 10 MS/s, into sweeps/sfdr_sweep.log (SFDR_FLAGS=--schematic for the schematic) |
| `make crossings` | loops and function at the crossings of sweeps/crossings.toml in every range (doc/crossings.md) |
| `make seeds` | function with the ten mismatch seeds at tt, ss_cold and ff_hot, and at tt in the 10 MS/s range |
| `make diagnostics` | every OTA device's headroom, the stage-2 gap and the noise by device in each range, on the schematic (sweeps/diagnostics.toml) |
| `make sweeps` | the switch sweeps under sweeps/ |

CI runs only `make test`. The sweeps, the crossings, the seeds at ss_cold and ff_hot and the diagnostics are run by hand and recorded with the run that made them, because they would take CI well past its 30 minutes.

`.ci/run` installs what the tests use and runs `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuit/ | one SPICE block a file: ota, sccmfb, bias, tgate, bootswitch, load, and sampler_core on top |
| layout/ | the drawing of the OTA core (ota.py) and the rule script (rules.py) |
| rtl/ | the phase generator |
| tb/ | the phase generator's testbench around the model, its reset test and their runner |
| model/ | the real-number model (sampler_model.sv), its step and record testbenches, and tt.params, the parameters of a tt run |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for the phase generator |
| benches/ | plain ngspice decks, one a bench, the model's block runs (ron.sp, swing.sp), and their shared includes |
| python/richold/ | measurement code (SFDR, settling, kT/C and noise split, held samples, loop gain) and the model bench with its parameter extraction |
| scripts/ | synthesis, the layout picture, the datasheet's plots and the tables of the records |
| signoff/ | the configurations that CI runs, the locked limits and the open items |
| tests/ | tests of the measurement code and the rule script, and planted faults under tests/faults/ |
| sweeps/ | switch sweeps with their logs, and the crossings and diagnostics configurations |
| doc/ | the datasheet with its plots, design notes, crossings, the design review table and the layout picture |

## CPU time

Run times per bench, one thread each, from the whole run of commit bc14da9 on a clean clone (`.ci/run`), tabulated by scripts/cpu_table.py. The run took 32.9 minutes on 8 cores, over the 30 minutes that CI aims at: 0.9 minutes for signoff/ota.toml, 25.2 minutes for the spec check of signoff/sampler.toml and 6.5 minutes for its three planted faults, whose runs are not in the table. The model bench makes its own block runs and the transistors' step (and at 5 MS/s their record) inside each of its runs.

| Configuration | Bench | Runs | Total CPU | Longest run |
|---|---|---|---|---|
| ota | loops | 8 | 5.8 min | 0.8 min |
| sampler | flow | 1 | 1.1 min | 1.1 min |
| sampler | function | 19 | 16.7 min | 1.8 min |
| sampler | logic | 1 | 0.1 min | 0.1 min |
| sampler | loops | 12 | 4.9 min | 0.6 min |
| sampler | model | 12 | 53.9 min | 7.2 min |
| sampler | noise | 8 | 2.8 min | 0.4 min |
| sampler | power | 3 | 18.2 min | 10.7 min |
| sampler | settle | 12 | 5.0 min | 0.6 min |
| sampler | sfdr | 8 | 37.6 min | 5.1 min |
| sampler | startup | 12 | 31.1 min | 4.2 min |
| all | | 96 | 177.1 min | |

The run times are the spans from each run's netlist (or a command's header) to its last file, so they include the post scripts, and they stretch where runs share the cores. The 1.25 MS/s power run, which serves only the stretch row, is the longest single run even with one measured period.

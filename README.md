# richold_sampler

richold_sampler is a fully differential flip-around sample-and-hold for IHP SG13G2 at 1.2 V. It takes a 1.2 Vpp differential input and hands a settled sample to the ADC of a mixed-signal chip at 5 MS/s, at 1.25 MS/s with a quarter of the OTA current when SLOW is high, or at 10 MS/s when FAST is high. In the 10 MS/s range switched halves of the tail, the stage-1 loads and stage 2 double the OTA's widths at their 5 MS/s densities, so the bias levels and the headroom stay those of 5 MS/s. The ADC samples the output on the falling edge of HOLD. Each input is sampled through a bootstrapped NMOS switch, so its on-resistance hardly moves with the signal. Both OTA stages have their own switched-capacitor common-mode feedback, and the second-stage network drives the whole PMOS load pair, so that loop has real gain (26 dB or more) where the usual two-stage design leaves it about 4 dB. The OTA with both networks is drawn (layout/ota.py) and every whole-circuit bench simulates it as extracted from its layout.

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

The limits are the specification's, in signoff/sampler.limits.toml and signoff/ota.limits.toml, and signoff/pending lists every case that is still open. Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_hot (and both ranges where the row has them), from the whole run of commit ef82afd on a clean clone (`.ci/run`, 26.5 minutes on 8 cores, SIGNOFF PASS for signoff/ota.toml and for signoff/sampler.toml). The whole run of commit bb27583, which only reorganised the measurement code, read the same figure on every row and fault (24.0 minutes, SIGNOFF PASS for both). "Extracted" means that the OTA core with both SC-CMFB networks was simulated as extracted from its layout (capacitance only), while the switches, the bias block, the loads and the phase generator are their schematics. The sign-off command calls such a row "met on the schematic", because some cells are not drawn. "Model" rows are judged on the real-number model, with its parameters from block runs on the extracted core at the same corner.

| Row | Limit | Worst | Where | Figure from |
|---|---|---|---|---|
| Differential loop phase margin in hold | at least 55 deg | 63.8 deg | ff_hot, 5 MS/s | extracted |
| The same, on signoff/ota.toml | at least 55 deg | 63.8 deg | ff_hot, 5 MS/s | extracted |
| Stage-1 CM loop phase margin | at least 45 deg | 92.5 deg | ss_cold, 5 MS/s | extracted |
| Stage-2 CM loop phase margin | at least 45 deg | 116.8 deg | ss_cold, 5 MS/s | extracted |
| Bias servo phase margin | at least 45 deg | 51.9 deg | ff_hot, 1.25 MS/s | extracted |
| Stage-2 CM loop gain at dc | at least 20 dB | 26.3 dB | ff_hot, 5 MS/s | extracted |
| Settling to 0.05%, 5 MS/s | at most 70 ns | 50.9 ns | ss_hot | extracted |
| Settling to 0.05%, 1.25 MS/s | at most 300 ns | 150.7 ns | ss_hot | extracted |
| SFDR, 64 points, 11/64 fs, full scale | at least 62 dBc | 85.2 dBc | ss_cold | extracted |
| Output common mode, corners | within 20 mV | 5.7 mV | ss_cold | extracted |
| Output common mode, ten mismatch seeds | within 20 mV | 8.7 mV | tt, seed 4 | extracted |
| Output noise in hold (.noise estimate plus kT/C) | at most 300 uV | 259.2 uV | ff_hot | extracted |
| Supply power at 5 MS/s, logic included | at most 1.4 mW | 0.63 mW | tt | extracted |
| Held-sample error, both ranges | at most 6 mV | 2.4 mV | tt, 5 MS/s | extracted |
| Held-sample error, corners | at most 6 mV | 2.7 mV | ff_hot | extracted |
| Start-up | at most 20 periods | 5 periods | ss_cold, 5 MS/s | extracted |
| Supply power at 1.25 MS/s (stretch) | below 0.4 mW | 0.20 mW | tt | extracted |
| HOLD falls ahead of phi2 (a row of the project's configuration) | at least 10 ns | 12.5 ns | tt, both ranges | extracted |
| SFDR design target (project) | at least 68 dBc | 85.2 dBc | ss_cold | extracted |
| Noise design target (project) | at most 270 uV | 259.2 uV | ff_hot | extracted |
| CM2 loop gain design target (project) | at least 23 dB | 26.3 dB | ff_hot, 5 MS/s | extracted |
| Output and stage-1 differences at the end of track (project) | within 20 mV | 4.1 and 3.9 mV | ss_cold | extracted |
| Model 0.05% settling time against the transistors | within 15% | 12.3% | ss_cold, 5 MS/s | model and extracted |
| SNDR over 4096 points (stretch) | at least 62 dB | 64.4 dB | ff_hot | model |
| Model settling time (project) | at most 70 ns | 49.4 ns | ss_hot | model |
| Model SFDR at 11/64 fs over the transistors' (project) | at most 3 dB | -0.3 dB | ss_cold | model and extracted |
| Phase generator testbench failures | 0 | 0 | | RTL and model, Icarus |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus |
| Routing violations of the phase generator | 0 | 0 | | OpenROAD flow |
| Worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 9.17 and 0.18 ns | | OpenROAD flow |

The drawn core passes the kit's DRC with no error and LVS matches (signoff/ota.toml), and the rule script finds no LU.b or wide-line spacing violation. Four planted faults are caught: a quad finger strapped to the wrong input by LVS, the stage-2 network taking VCM1 as its reference by output_cm, the bias diode drawn at twice its width by the model's settling time, and phi1e ending with phi1 by the logic testbench. The model, its block runs and its agreement with the transistors are in doc/datasheet.md and in the design notes (section "Model"). Noise is a .noise estimate of the frozen hold plus the sampled kT/C term, since ngspice has no periodic noise analysis. doc/design_notes.md gives each row's schematic figure beside the extracted one, except the mismatch seeds, which were run extracted only.

The flip-around stage cancels no offset, so the input pair's offset reaches the output. Over the ten mismatch seeds its spread is 1.9 to 2.0 mV (one sigma) at tt, ss_cold and ff_hot, and the worst seed reads -3.8 mV (`make seeds`, commit d18ffff). With it the held-sample error reaches 6.25 mV at ff_hot, over the 6 mV that the error rows hold without mismatch, which is listed. Across the first Nyquist zone the SFDR stays above 81 dBc at tt and ss_cold on the schematic (`make sfdr-sweep`, sweeps/sfdr_sweep.log), and the crossings of the ranges are in doc/crossings.md.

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

Run times per bench, one thread each, from the whole run of commit ef82afd on a clean clone (`.ci/run`), tabulated by scripts/cpu_table.py. The run took 26.5 minutes on 8 cores: 1.1 minutes for signoff/ota.toml, 19.4 minutes for the spec check of signoff/sampler.toml and 5.7 minutes for its three planted faults, whose runs are not in the table. The model bench makes its own block runs and the transistors' step and record inside each of its runs.

| Configuration | Bench | Runs | Total CPU | Longest run |
|---|---|---|---|---|
| ota | loops | 8 | 5.5 min | 0.9 min |
| sampler | flow | 1 | 0.8 min | 0.8 min |
| sampler | function | 15 | 10.0 min | 1.4 min |
| sampler | logic | 1 | 0.0 min | 0.0 min |
| sampler | loops | 8 | 2.5 min | 0.4 min |
| sampler | model | 8 | 34.5 min | 5.7 min |
| sampler | noise | 4 | 0.9 min | 0.2 min |
| sampler | power | 2 | 11.6 min | 9.1 min |
| sampler | settle | 8 | 2.8 min | 0.5 min |
| sampler | sfdr | 4 | 15.4 min | 4.0 min |
| sampler | startup | 8 | 19.8 min | 3.5 min |
| all | | 67 | 103.8 min | |

The run times are the spans from each run's netlist (or a command's header) to its last file, so they include the post scripts, and they stretch where runs share the cores.

Design review
=============

The architecture was reviewed before design, and a second reading of it added case S1.
Each row gives the failing case, its severity, the fix, and the test or run that covers it.
"CI" means the whole ``signoff run`` of signoff/sampler.toml and signoff/ota.toml. The figures quoted are from its run of commit b44dea0 on a clean clone, with the OTA core extracted, unless a row names another run. The run of commit ef82afd, which added the model, logic and flow rows, reads the same figures on every row that both runs hold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The second pole was budgeted without the CMFB capacitors, CH with Cp and the switch junctions on the OTA nodes, which cost the differential loop its margin.
     - high
     - The node budget counts them. Cc is 1.8 pF, up from the 1.2 pF of the budget to cut the noise bandwidth, and the stage-2 NMOS is 30u/1u (see R2).
     - loops ``dm_pm_deg`` at four corners and both ranges, with the sized switches and both networks (CI).
   * - DR2
     - A fixed Rz leaves a right-half-plane zero at a quarter of the current.
     - high
     - Rz is a triode NMOS whose gate VRZ comes from a diode stack at the Rz and stage-2 densities.
     - loops at ``slow`` = 0 and 1 at every corner (CI). In the whole run of bc14da9 the two ranges lie within 3 deg of each other at tt (2.3), ss_cold (0.3) and ss_hot (1.4) but not at ff_hot (64.4 and 68.6 deg, 4.1 apart), which is listed; every margin is above 64 deg. settle_slow at ss_hot reads 152.1 ns.
   * - DR3
     - A diode replica sets VCM1 at the wrong drain voltage, so the output common mode moves with the gap.
     - high
     - A half replica of stage 2 has its drain held at VCM by a servo that drives VB2; the stage-1 load replica is held at VCM1 the same way.
     - ``make diagnostics`` (schematic, outside CI, since the extracted core renumbers devices) prints the stage-2 gap in the frozen hold: 5.56% at ff_hot at 5 MS/s, 8.93% at ff_hot at 1.25 MS/s and 7.01% at the ss_cold crossing at 10 MS/s (commit bc14da9), so the 3% of the case is missed and listed. function prints ``vocm_err_mv`` and loops ``servo_pm_deg`` (CI), and the output common-mode rows are met.
   * - DR4
     - The stage-2 CM loop gain falls under 20 dB with long PMOS loads.
     - medium
     - PMOS loads at 0.35 um, C2 48 fF, C1 240 fF, and the CMFB drives the whole load pair.
     - loops ``cm2_gain_db`` at every corner and both ranges (CI): 26.3 dB worst, with a zero held sample. The load lengths tried are in the design notes (section "Noise and CM2 loop").
   * - DR5
     - The sampling TG is near threshold at ss_cold.
     - medium
     - The sampling TG was first sized from a Ron sweep (sweeps/ron_tgate.sp), and is now a bootstrapped NMOS switch (see R1).
     - sweeps/ron_bootswitch.sp at ss_cold, tt and ff_hot (run once, recorded): 37 to 56 ohm over the swing; sfdr at every corner (CI).
   * - DR6
     - The open-loop gain falls at the swing peaks.
     - medium
     - Budget of 60 dB at mid-swing.
     - loops prints ``ol_gain_db`` (CI): 51.9 to 55.5 dB, and 49.8 dB at the ff_hot_low_cm crossing, under the budget and listed. The dc sweep over the swing is not run yet. SFDR is met at every corner (85.2 dBc worst, 0.5 ns maximum step).
   * - DR7
     - Stage-1 loads leave saturation at ff_hot in the slow range.
     - medium
     - Every OTA device keeps 50 mV of Vds minus Vdsat.
     - ``make diagnostics`` prints every OTA device's Vds minus Vdsat and names the device that sets the least (schematic, outside CI): 64.6 mV worst at the four corners, on the stage-1 loads at ff_hot in the slow range (commit 6197e0f).
   * - DR8
     - A high VICM puts the PMOS tail in triode at ss_cold.
     - medium
     - VICM is 0.25 to 0.32 V and the input common mode 0.55 to 0.65 V.
     - ``make diagnostics`` at VICM 0.25 and 0.32 V and input common mode 0.55 and 0.65 V at ff_hot and ss_cold: the tail keeps over 100 mV, and the least margin of any device is 62.6 mV (input pair, ff_hot, VICM 0.25 V, input common mode 0.65 V). ``make crossings`` runs loops and function at those ends (doc/crossings.md).
   * - DR9
     - An offset unbalances stage 2 in track while the outputs are tied.
     - medium
     - The first-stage outputs are shorted as well as the OTA outputs, and both shorts now stay on until phi2 rises, so the open-loop OTA cannot drift through the gap.
     - function prints ``cm_track_mv`` and ``ota_in_min_mv`` (CI at every corner and the ten seeds, and ``make crossings``). Both still miss the case (25.6 mV over the seeds at ff_hot, -71.9 mV at the ss_cold_low_cm crossing) and are listed.
   * - DR10
     - The CPU budget was undercounted.
     - medium
     - settle, sfdr, function and power start from designed initial values, loops and noise from the circuit at rest in track, the function record is eight samples, and faults aim at 5 MS/s benches.
     - The CPU table in the README, from the whole CI run: 79.0 CPU minutes of spans, 17.5 minutes on 8 cores.
   * - DR11
     - The kT/C term left out the input node capacitance.
     - medium
     - noise adds 2kT(CH + Cp)/CH^2 with Cp read from the frozen hold.
     - tests/test_noise.py: 0.5 pF and 88 fF at 300 K give 139.6 uV; noise prints ``cp_ff``, measured at the sampling instant (59.8 to 63.4 fF), and ``ktc_uv`` (CI).
   * - S1
     - HOLD fell with phi2, so the ADC had no safe edge: the flip switches open as it samples.
     - high
     - HOLD has its own register, high on counts N/2 to N-3, and its own port; its falling edge is the sampling instant.
     - sfdr and function read the output at the falling edge of HOLD, and the row hold_before_flip_opens of the configuration holds HOLD at least 10 ns ahead of phi2 (CI: 12.5 ns at tt in both ranges).

Review of the first whole circuit
---------------------------------

The first whole circuit (commit 20b3273) was read again as netlists and waveforms, and run at cases it was not tuned on. The figures below are from the whole run of commit b44dea0 on a clean clone, with the OTA core extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - SFDR fell toward Nyquist at ss_cold (56.9 dBc at bin 27, 64.6 dBc at bin 11), because the sampling TG sat near threshold at mid-scale and its Ron moved with the signal.
     - high
     - Each input samples through a bootstrapped NMOS switch (20u, 1 pF boost capacitor), whose gate rides about 1.1 V above the input, so Ron stays between 37 and 56 ohm over the swing at every corner. phi1e is still the sampling instant.
     - ``make sfdr-sweep`` (outside CI) at bins 3 to 31: on the schematic of commit 8c42ec1 the worst is 85.2 dBc at tt and 81.3 dBc at ss_cold, both at bin 23, and before the output stage was resized (commit 50e8515) 75.9 dBc at ss_hot was the worst of the four corners. CI holds sfdr at 11/64 fs to the design target of 68 dBc (row sfdr_design_target): 85.2 dBc worst, at ss_cold. Every figure here is from a 0.5 ns maximum step, and a finer step reads lower. The switch's terminal voltages are compared with the kit's LV MOS rating in sweeps/stress_bootswitch.log (every pair within it since the boosted devices sit in isolated p-wells, commit ff076d9).
   * - R2
     - The noise figure counted the charge keepers and integrated the input pair's gate-current noise from 1 kHz on nodes that are reset every period, and its real content was stage 2.
     - high
     - The keepers are noiseless. Leakage into the floating OTA inputs counts as the charge it puts there over the floating time, sqrt(q I T)/CH a side, with flicker still bounded at 1 kHz. kT/C takes Cp at the sampling instant, measured by ac injection with both shorts on. The output stage was resized (M5 30u/1u, M7 38.6u/0.3u, Rz near 1/gm5, Cc 1.8 pF, 125 fF across the outputs).
     - noise prints its split by block, grouped by gate net so that it works on the extracted core, and noise_uv at every corner, held to 270 uV by the row noise_design_target (CI): 259.2 uV worst, at ff_hot. tests/test_noise.py checks the leakage treatment and the split on a renumbered core.
   * - R3
     - The output and stage-1 shorts did not reset the OTA at ss_cold, so a hold started from part of the last sample (73.9 mV output difference at the end of track).
     - medium
     - XS1 is a 20u TG and XSO a 30u TG, both on whenever phi2 is low.
     - function prints ``track_vod_mv`` and ``track_vx_mv`` 0.5 ns before phi2 rises, held to 20 mV at every corner by the rows track_output_difference and track_stage1_difference (CI): 4.1 and 3.9 mV worst, at ss_cold.
   * - R4
     - At ff_hot with VICM at 0.25 V and the input common mode at 0.65 V the OTA kept 6 mV of Vds - Vdsat against the 50 mV rule.
     - medium
     - The stage-2 density was raised and VCM1 set so that the input pair and the stage-1 loads share the headroom at ff_hot.
     - ``make diagnostics`` (outside CI, schematic, commit 6197e0f) at the four corners in both ranges and at the VICM and input common-mode ends at ff_hot and ss_cold: every run keeps 50 mV, the least being 62.6 mV on the input pair at ff_hot, VICM 0.25 V and input common mode 0.65 V. The crossings are in doc/crossings.md.
   * - R5
     - The frozen hold missed the transient by 17.9 mV at ff_hot in the slow range, and its operating point needed ngspice's transient fallback at ss_cold.
     - medium
     - The trim repeats an operating point, at most 40 times, until every sensed voltage lies within 10 uV of the transient. The forcing elements act only in the ac analysis, and loops and noise start from the circuit at rest in track, with no .ic.
     - loops and noise refuse a run whose ``frozen_vod_mv`` or ``frozen_voc_mv`` misses by more than 1 mV (tests/test_post.py), at every corner and range (CI): the largest miss is 0.009 mV, and no run log holds ngspice's transient fallback.
   * - R6
     - The CM2 loop gain had 3 dB of margin before extraction, and the drawn CTRL2 would lower it.
     - medium
     - M5 is 1 um long and M7 0.3 um, which raises the stage-2 output resistance against the load on CTRL2, and CTRL2 was shortened by moving the stage-2 network to the lower MIM row, nearer the stage-2 loads (40.1 fF extracted before, 34.7 fF after).
     - loops ``cm2_gain_db`` on the extracted core at every corner and both ranges, held to 23 dB by the row cm2_dc_gain_design_target (CI): 26.3 dB worst, at ff_hot at 5 MS/s, with a zero held sample.
   * - R7
     - The CM2 loop gain was stated for every held sample, though loops holds a zero one, and SFDR from a 0.5 ns step reads high.
     - medium
     - The documents name both conditions.
     - signoff/pending lists the full-scale CM2 misses.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - A circuit fault that patches circuit/ota.spice alone is never simulated once ota has its layout key.
     - high
     - cmfb2_reference patches circuit/ota.spice and layout/ota.py alike and rebuilds the GDS (``build = "make layout"``), so LVS stays clean and the extracted core carries the slip. The model's fault, bias_reference_wide, sits in the bias block, which stays a schematic.
     - The faults check of the whole run on signoff/sampler.toml: cmfb2_reference is caught on output_cm with the extracted core, at 144.6 to 245.7 mV against the 20 mV row, and bias_reference_wide on model_settling at ss_hot, 73.1 ns against 70 ns (whole run of ef82afd).
   * - X2
     - Device probes inside the core fail on the extracted netlist, which renumbers devices.
     - high
     - CI benches probe nets only, and the frozen hold's keepers reach the core by its net names. Device figures come from benches/diag_devices.sp on the schematic, outside CI.
     - loops, function and noise run on the extracted core at every corner with no ngspice error (CI). The device figures stand in the design notes with ``make diagnostics``.
   * - X3
     - The core's own configuration would fail its only row if tgate, bias or load were listed as cells with no layout.
     - medium
     - signoff/ota.toml lists ota alone, with circuit/ota.spice, circuit/sccmfb.spice and circuit/tgate.spice as its schematic.
     - The whole run of signoff/ota.toml: SIGNOFF PASS, with ota_dm_phase_margin 63.8 deg at worst (ff_hot, 5 MS/s), DRC clean, LVS matched, and the layout fault quad_finger_input caught by LVS.
   * - X4
     - A crossings configuration in signoff/ would be run whole by CI, far over the CPU budget.
     - medium
     - The crossings are corners of sweeps/crossings.toml, run by ``make crossings``, which CI does not run.
     - doc/crossings.md, with the run that made each table.
   * - X5
     - A model with only kT/C noise, a constant Ron and a constant A0 would read an SNDR 6 to 8 dB above what the transistors point to, and settling agreement cannot see it.
     - medium
     - The model takes the OTA's hold noise from .noise as a draw each hold beside the kT/C draw, the switch's Ron as a table over 0.3 to 0.9 V and the open-loop gain as a table over the swing, each from a block run at the corner. The model bench prints the model's SFDR at 11/64 fs on the 64-point record beside the transistors', and the row model_sfdr_excess holds the model to at most 3 dB above them.
     - The model bench at every corner (CI, whole run of ef82afd). The model's SFDR reads 0.3 to 7.7 dB below the transistors', whose record takes a 0.5 ns maximum step, and its SNDR (64.4 dB at worst, ff_hot) is set by its noise part, which adds to the 259 uV of the noise row, while the harmonics alone allow over 81 dB.

Review of the plan for the 10 MS/s range
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - Doubling the OTA current through the bias legs raises VCM1 with the stage-2 density and takes the input pair's headroom at ff_hot (VICM 0.25 V, input common mode 0.65 V), and the tail's at ss_cold (VICM 0.32 V, input common mode 0.55 V).
     - high
     - The bias levels stay those of 5 MS/s in the fast range. Switched parts add width instead: a tail part at 1.2 times the tail, stage-1 load halves and stage-2 halves, with the same parts in the bias block's replicas, so every density except the input pair's stays where it is. Doubling every current through four more legs first left 12.6 mV to the pair and 26.0 mV to the tail, confirming the case.
     - ``make diagnostics`` with fast = 1 (schematic, commit bc14da9): every OTA device keeps at least 55.4 mV at the four corners and the eight crossings, the least on the tail at ss_cold with VICM 0.32 V and input common mode 0.55 V. At that end the stage-1 CM loop of the frozen hold gives no margin at ss_cold, so the datasheet limits VICM in the fast range and the case is listed (fast_crossing_cm1). ``make crossings`` runs loops and function at every crossing in the fast range (doc/crossings.md), and the fast-range rows run at every corner in CI. The sizes tried are in the design notes (section "The 10 MS/s range").
   * - Y2
     - The fast hold's settling had no margin, because the tail follows the second pole while every current only doubles.
     - medium
     - The stage-2 halves double gm5 at the same density, so the second pole rises with the tail. The loop then has 75 to 78 deg of margin and its tail follows the UGF, which the 2.2 times larger tail sets. The fast range also has its own CMFB starting levels and four lead samples in every bench, without which the output common mode was still 0.45 V when the measured hold began.
     - settle with fast = 1 on the schematic (commit fec41ba with the benches of 65b4bc3): 28.2 ns at ss_hot and 23.3 ns at ss_cold, 4.3 ns under the 32.5 ns row. The row fast_settle at every corner on the extracted core (CI).
   * - Y3
     - The CI budget left out the drawn blocks and the measured parallel efficiency.
     - medium
     - Only runs that serve no row were cut: the model bench takes the transistors' 64-point record only at 5 MS/s, and the 1.25 MS/s power run measures one period instead of two. No row was dropped or eased.
     - The README's CPU table, from the whole run of commit bc14da9 on a clean clone: 177.1 CPU minutes of spans and 32.9 minutes on 8 cores against 26.5 minutes before the third range, so the run exceeds the 30-minute aim, and the README says so.
